OTA differential DC gain at the output common mode set by the CMFB, test mux off and on

* The OTA sits in its phase-1 resonator with the DC anchors of ota_stability. The gain is
* differential output over differential input, both read at the OTA pins at 0.1 Hz, where
* the anchors and capacitors are open and only the resistive loads act. The clock phase
* changes only capacitors, so phase 1 stands for both.
.subckt gaincfg vdd vcmref mux=0
rcm vcmref vcm 200
ibias 0 ibias dc 1u
vp1 p1s 0 {vdd}
vp1b p1bs 0 0
vp2 p2s 0 0
vp2b p2bs 0 {vdd}
rp1 p1s p1 200
rp1b p1bs p1b 200
rp2 p2s p2 200
rp2b p2bs p2b 200
xdut inp inn outp outn vcm ibias p1 p1b p2 p2b vdd 0 ota

* INPUT DRIVE
vdp inn gp dc 0 ac 0.5
vdn inp gn dc 0 ac 0.5 180

* DC ANCHORS
* The inductors are shorts at DC and carry only leakage at the solution. lfb sets the
* differential DC point with the summing nodes at vcm. lcm holds the switched-capacitor
* CMFB node ctrl where the CMFB settles, ctrl = v(ibias) + vout_cm - vcm.
bfbp dcp 0 v = v(vcm) + 0.5*(v(outp) - v(outn))
bfbn dcn 0 v = v(vcm) - 0.5*(v(outp) - v(outn))
rfbp dcp dcpl 1meg
rfbn dcn dcnl 1meg
lfbp dcpl gp 1e12
lfbn dcnl gn 1e12
bcm ctrlset 0 v = v(ibias) + 0.5*(v(outp) + v(outn)) - v(vcm)
rcmset ctrlset ctrlsetl 1meg
lcm ctrlsetl xdut.ctrl 1e12

* INTEGRATING CAPACITORS
xcip gp outp cap_cmim w=44.72u l=44.72u
xcin gn outn cap_cmim w=44.72u l=44.72u

* TEST MUX AND PAD
vten tens 0 {vdd*mux}
vtsel tsels 0 {vdd}
rten tens ten 200
rtsel tsels tsel 200
xmux outp outn ten tsel atest vdd 0 testmux
cpad atest 0 2p
rpad atest 0 10meg
.ends gaincfg

vdd vdd 0 {vdd}
vcm vcmref 0 0.6
x1 vdd vcmref gaincfg mux=0
x2 vdd vcmref gaincfg mux=1
.nodeset v(x1.outp)=0.6 v(x1.outn)=0.6 v(x1.gp)=0.6 v(x1.gn)=0.6 v(x1.xdut.ctrl)=0.4 v(x1.xdut.xa)={vdd-0.5} v(x1.xdut.xb)={vdd-0.5} v(x1.xdut.cmx)={vdd-0.5} v(x1.xdut.tail)=0.3
.nodeset v(x2.outp)=0.6 v(x2.outn)=0.6 v(x2.gp)=0.6 v(x2.gn)=0.6 v(x2.xdut.ctrl)=0.4 v(x2.xdut.xa)={vdd-0.5} v(x2.xdut.xb)={vdd-0.5} v(x2.xdut.cmx)={vdd-0.5} v(x2.xdut.tail)=0.3

.control
set num_threads=1
op
let vocm1 = 0.5*(v(x1.outp) + v(x1.outn))
let vocm2 = 0.5*(v(x2.outp) + v(x2.outn))
echo "vout_cm_mux_off_v = $&vocm1"
echo "vout_cm_mux_on_v = $&vocm2"

ac lin 1 0.1 0.1
let g1 = db((v(x1.outp) - v(x1.outn))/(v(x1.inp) - v(x1.inn)))
let g2 = db((v(x2.outp) - v(x2.outn))/(v(x2.inp) - v(x2.inn)))

* WORST STATE
* A copy off its DC point (output common mode away from vcm) reports 0 dB.
let ok1 = abs(op1.vocm1 - 0.6) lt 0.1
let ok2 = abs(op1.vocm2 - 0.6) lt 0.1
let g1 = g1*ok1
let g2 = g2*ok2
let worst = g1
if g2 lt g1
  let worst = g2
end
echo "dc_gain_mux_off_db = $&g1"
echo "dc_gain_mux_on_db = $&g2"
echo "dc_gain_db = $&worst"
.endc
.end

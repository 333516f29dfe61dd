OTA differential DC gain in its resonator, test mux off and on

* The OTA is loaded by every other cell of the modulator at static phase 1, so a drawn
* and extracted capacitor bank and the switch resistances are what it sees. The gain is
* differential output over differential input, both read at the OTA pins at 0.1 Hz,
* where the capacitors and the anchors are open.
.include $ROOT/cells/whasel.spice

.subckt gaincfg vdd vcmref vrefpref vrefnref mux=0
rcm vcmref vcm 50
rrp vrefpref vrefp 50
rrn vrefnref vrefn 50
ibias vdd ibias dc 1u
xota inp_ota inn_ota outp outn vcm ibias p1 p1b p2 p2b vdd 0 ota

* STATIC PHASE 1
vph1 ph1s 0 {vdd}
vph2 ph2s 0 0
vlo los 0 0
vhi his 0 {vdd}
rphi1 ph1s phi1 200
rphi1e ph1s phi1e 200
rphi2 ph2s phi2 200
rphi2e ph2s phi2e 200
rlatch los latch 200
rdec los dec 200
reven his even 200
rrst his rst_n 200
rsel0 his sel0 200
rsel1 los sel1 200
rsel2 los sel2 200
rseld0 his seld0 200
rseld1 los seld1 200
rseld2 los seld2 200
rfirst los first 200
rten tens test_en 200
vten tens 0 {vdd*mux}
rtsel his test_sel 200
vin vin 0 0.6
rinp vin inp 200
rinn vin inn 200

xload gp gn outp outn vcm ibias p1 p1b p2 p2b inp inn vrefp vrefn
+ phi1 phi1e phi2 phi2e latch dec even rst_n sel0 sel1 sel2 seld0 seld1 seld2 first
+ test_en test_sel atest therm0 therm1 therm2 dwa_clk dwa_dec vdd 0 whasel_network
cpad atest 0 2p
rpad atest 0 10meg

* INPUT DRIVE
vdp inn_ota gp dc 0 ac 0.5
vdn inp_ota gn dc 0 ac 0.5 180

* DC ANCHORS
* The inductors are shorts at DC and carry only leakage at the solution. lfb holds the
* summing nodes at vcm with the differential point that closes the loop. lcm holds the
* switched-capacitor CMFB node where the CMFB settles, ctrl = v(ibias) + vout_cm - vcm.
bfbp dcp 0 v = v(vcm) + 0.5*(v(outp) - v(outn))
bfbn dcn 0 v = v(vcm) - 0.5*(v(outp) - v(outn))
rfbp dcp dcpl 1meg
rfbn dcn dcnl 1meg
lfbp dcpl gp 1e12
lfbn dcnl gn 1e12
bcm ctrlset 0 v = v(ibias) + 0.5*(v(outp) + v(outn)) - v(vcm)
rcmset ctrlset ctrlsetl 1meg
lcm ctrlsetl xota.ctrl 1e12
* The summing nodes of the quantizer float while phi2e is low; without these anchors
* the comparators in reset leave the DC solution undecided in some mismatch samples.
lsump xload.sump vcm 1e12
lsumn xload.sumn vcm 1e12
.ends gaincfg

* Plates behind open switches have no DC path, and with 1 Tohm a plate is held only by
* switch leakage, which left some mismatch samples without a DC solution. rshunt gives
* every node 10 Gohm to ground, under 0.12 nA at 1.2 V.
.option rshunt=1e10

vdd vdd 0 {vdd}
vcm vcmref 0 0.6
vrp vrefpref 0 1.05
vrn vrefnref 0 0.15
x1 vdd vcmref vrefpref vrefnref gaincfg mux=0
x2 vdd vcmref vrefpref vrefnref gaincfg mux=1
.nodeset v(x1.outp)=0.6 v(x1.outn)=0.6 v(x1.gp)=0.6 v(x1.gn)=0.6 v(x1.xota.ctrl)=0.4 v(x1.xota.xa)={vdd-0.5} v(x1.xota.xb)={vdd-0.5} v(x1.xota.cmx)={vdd-0.5} v(x1.xota.tail)=0.3
.nodeset v(x2.outp)=0.6 v(x2.outn)=0.6 v(x2.gp)=0.6 v(x2.gn)=0.6 v(x2.xota.ctrl)=0.4 v(x2.xota.xa)={vdd-0.5} v(x2.xota.xb)={vdd-0.5} v(x2.xota.cmx)={vdd-0.5} v(x2.xota.tail)=0.3

.control
set num_threads=1
op
let vocm1 = 0.5*(v(x1.outp) + v(x1.outn))
let vocm2 = 0.5*(v(x2.outp) + v(x2.outn))
echo "vout_cm_mux_off_v = $&vocm1"
echo "vout_cm_mux_on_v = $&vocm2"

ac lin 1 0.1 0.1
let g1 = db((v(x1.outp) - v(x1.outn))/(v(x1.inp_ota) - v(x1.inn_ota)))
let g2 = db((v(x2.outp) - v(x2.outn))/(v(x2.inp_ota) - v(x2.inn_ota)))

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

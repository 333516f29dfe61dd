OTA phase-2 output noise in the modulator network, test mux off, and rppd thermal noise
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/whasel.spice

* The modulator sits at static phase 2 with the real OTA and the DC anchors of the
* stability bench. When phi2 opens, the summing nodes keep the charge on CI, so the noise
* that phase 2 leaves in the loop is that of the voltage across CI, (outp - gp) - (outn -
* gn), not of w itself. w carries the OTA's input noise once more, 1/beta against the
* (1 - beta)/beta across CI, and that part leaves with the phase.
* The sweep starts at 1 kHz. Below about 10 kHz the density rises as 1/f, because the
* noise current of the top-plate switches on the summing nodes integrates on CI and the
* OTA flicker adds to it. At tt the decade from 1 kHz adds 1 % to the variance, the
* decade below would add 5 %, and the integral keeps growing toward DC, where only
* rshunt bounds it. That part is low-frequency noise of the modulator, not noise that
* one phase samples. The sweep stops at 1 GHz; the switch resistances add another 3 %
* at tt between 1 and 10 GHz.
* KLU breaks .noise in this ngspice, so the sparse solver is named.
.option sparse

rcm vcmref vcm 50
rrp vrefpref vrefp 50
rrn vrefnref vrefn 50
ibias vdd ibias dc 1u
xota gn gp outp outn vcm ibias p1 p1b p2 p2b vdd 0 ota

* STATIC PHASE 2
vph1 ph1s 0 0
vph2 ph2s 0 {vdd}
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
rten los test_en 200
rtsel his test_sel 200
vin vin 0 dc 0.6 ac 1                             ; noise input reference
rinp vin inp 200
rinn vin inn 200

xload gp gn outp outn vcm ibias p1 p1b p2 p2b inp inn vrefp vrefn
+ phi1 phi1e phi2 phi2e latch dec even rst_n sel0 sel1 sel2 seld0 seld1 seld2 first
+ test_en test_sel atest therm0 therm1 therm2 dwa_clk dwa_dec vdd 0 whasel_network
cpad atest 0 2p
rpad atest 0 10meg

* DC ANCHORS
* As in the stability bench. The inductors are over 6e15 ohm at 1 kHz, so neither they
* nor the 1 Mohm resistors in series reach the output noise.
bfbp dcp 0 v = v(vcm) + 0.5*(v(outp) - v(outn))
bfbn dcn 0 v = v(vcm) - 0.5*(v(outp) - v(outn))
rfbp dcp dcpl 1meg
rfbn dcn dcnl 1meg
lfbp dcpl gp 1e12
lfbn dcnl gn 1e12
bcm ctrlset 0 v = v(ibias) + 0.5*(v(outp) + v(outn)) - v(vcm)
rcmset ctrlset ctrlsetl 1meg
lcm ctrlsetl xota.ctrl 1e12
lsump xload.sump vcm 1e12
lsumn xload.sumn vcm 1e12
lcxa xota.mxa xota.ma 1e12
lcxb xota.mxb xota.mb 1e12

* CHARGE ON CI
* A behavioural sum is linear in .noise, so its node carries the correlated difference.
bci ci_voltage 0 v = v(outp) - v(gp) - v(outn) + v(gn)

* RPPD THERMAL NOISE
* One ladder segment from a node to ground, fed by about the ladder current.
* The noise source needs an AC value. Without one, ngspice reports no convergence and
* skips the analysis.
irchk 0 rchk dc 4.5u ac 1
xrchk rchk 0 0 rppd w=0.5u l=18u b=1
btemp tcelsius 0 v = temper

.option rshunt=1e10

vdd vdd 0 {vdd}
vcm vcmref 0 0.6
vrp vrefpref 0 1.05
vrn vrefnref 0 0.15
.nodeset v(outp)=0.6 v(outn)=0.6 v(gp)=0.6 v(gn)=0.6 v(xota.ctrl)=0.4 v(xota.xa)={vdd-0.5} v(xota.xb)={vdd-0.5}

.control
op
let vocm = 0.5*(v(outp) + v(outn))
let dcok = abs(vocm - 0.6) lt 0.1
let rppd = v(rchk)/4.5u
let kelvin = v(tcelsius) + 273.15

* RPPD DENSITY
* 1 MHz is on the flat part, above the resistor's flicker and below its own RC corner.
* Each result is read in the plot that its own analysis leaves current, so a failed
* analysis leaves its figure empty instead of reading another analysis.
noise v(rchk) irchk dec 1 1meg 10meg
setplot previous
let ratio = onoise_spectrum[0]^2/(4*1.380649e-23*op1.kelvin*op1.rppd)
set rppd_ratio = "$&ratio"

* PHASE-2 NOISE ACROSS CI AND AT THE OUTPUT
noise v(outp, outn) vin dec 20 1k 1g
let output_uv = onoise_total*1e6
set output_noise = "$&output_uv"
noise v(ci_voltage) vin dec 20 1k 1g
let total_v2 = onoise_total^2
let total_uv = onoise_total*1e6

* OFF THE DC POINT
* A network whose output common mode is not near vcm prints no noise figure.
if op1.dcok eq 0
  echo "output common mode off vcm, no phase-2 noise figure"
else
  echo "phase2_noise_v2 = $&total_v2"
  echo "phase2_noise_uv = $&total_uv"
  echo "phase2_output_noise_uv = $output_noise"
end
echo "rppd_ohm = $&op1.rppd"
echo "rppd_noise_ratio = $rppd_ratio"
.endc
.end

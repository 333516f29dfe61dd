OTA phase-2 settling of one DAC charge step, test mux off
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/whasel.spice

* The modulator sits at static phase 2 with the real OTA and the DC anchors of the
* stability bench. After the operating point, sel0 falls at 20 ns, so the Cs1[0] levels
* swap (1.8 V differential) and the loop moves a charge of 1.8 V x Cs1[0] onto CI.
* The static step leaves out what phi2 brings when it closes: the switch edges with
* their charge injection, the Cs1, Cs2 and Cf1 top plates joining the summing node with
* their phase-1 charge, and the outputs leaving the phase-1 load and Ccx.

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
rsel1 los sel1 200
rsel2 los sel2 200
rseld0 his seld0 200
rseld1 los seld1 200
rseld2 los seld2 200
rfirst los first 200
rten los test_en 200
rtsel his test_sel 200
vin vin 0 0.6
rinp vin inp 200
rinn vin inn 200

* DAC STEP
vsel0 sel0s 0 pwl(0 {vdd} 20n {vdd} 22n 0)
rsel0 sel0s sel0 200

xload gp gn outp outn vcm ibias p1 p1b p2 p2b inp inn vrefp vrefn
+ phi1 phi1e phi2 phi2e latch dec even rst_n sel0 sel1 sel2 seld0 seld1 seld2 first
+ test_en test_sel atest therm0 therm1 therm2 dwa_clk dwa_dec vdd 0 whasel_network
cpad atest 0 2p
rpad atest 0 10meg

* DC ANCHORS
* The nodes that the stability bench holds with inductors are held here by anchor, a
* conductance that opens when the transient starts, in parallel with a current source
* set to its operating-point current. With the 1e12 H inductors, and still with 1e6 H,
* ngspice left the operating point in the first transient step. With 1e3 H it ran, but
* the inductor currents ramped and moved w by 3e-4 of the step in 0.5 us. The held
* nodes keep their leakage current, so they do not drift.
.subckt anchor node held
vsense node mid 0
bopen mid held i = time > 0 ? 0 : v(mid, held)
ihold node held dc 0
.ends anchor
bfbp dcp 0 v = v(vcm) + 0.5*(v(outp) - v(outn))
bfbn dcn 0 v = v(vcm) - 0.5*(v(outp) - v(outn))
rfbp dcp dcpl 1meg
rfbn dcn dcnl 1meg
xafbp dcpl gp anchor
xafbn dcnl gn anchor
bcm ctrlset 0 v = v(ibias) + 0.5*(v(outp) + v(outn)) - v(vcm)
rcmset ctrlset ctrlsetl 1meg
xacm ctrlsetl xota.ctrl anchor
xasump vcm xload.sump anchor
xasumn vcm xload.sumn anchor
xacxa xota.ma xota.mxa anchor
xacxb xota.mb xota.mxb anchor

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
foreach a xafbp xafbn xacm xasump xasumn xacxa xacxb
  let ia = i(v.{$a}.vsense)
  alter @i.{$a}.ihold[dc] = $&ia
end

* STEP RESPONSE
* w keeps creeping after it has settled, by about 5 uV/us at tt, because ctrl, which
* only C1 holds in phase 2, drifts on its leakage and takes the output common mode with
* it. The final value is read 1.5 us after the step, and the change to 2 us is logged.
tran 5n 2.02u
let w = v(outp) - v(outn)

* READINGS
* The wave is put on the 5 ns grid and read by index at 15 ns, 760 ns (740 ns after the
* edge), 1.52 us and 2.02 us. meas is not used because it prints its results as figures.
linearize w
let w_start = w[3]
let w_phase = w[152]
let w_final = w[304]
let w_late = w[404]
let step = w_final - w_start
let err = abs(w - w_final)/abs(step)
let settle_error = abs(w_phase - w_final)/abs(step)
let creep = (w_late - w_final)/step
echo "final value check: w(2.02 us) - w(1.52 us) is $&creep of the step"

* SETTLING TIME
* Last sample outside 0.1 % of the step, then linear interpolation to the crossing.
let k = length(err) - 1
while (k gt 4) & (err[k] le 1e-3)
  let k = k - 1
end
let fraction = (err[k] - 1e-3)/(err[k] - err[k+1])
let settle_ns = (k + fraction)*5 - 20

* OFF THE DC POINT
* A network whose output common mode is not near vcm reports full error.
if op1.dcok eq 0
  let step = 0
  let settle_error = 1
  let settle_ns = 2000
end
echo "step_v = $&step"
echo "settling_error = $&settle_error"
echo "settling_time_ns = $&settle_ns"
.endc
.end

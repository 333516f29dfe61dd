Resonator switches, capacitor bank and clock buffer check

* CORNER
* tt as written. ss_cold takes mos_ss, cap_wcs, res_wcs, vdd = 1.08 and -20 C.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.param vdd=1.2
.temp 27

.include ../cells/clkbuf.spice
.include ../cells/switches.spice
.include ../cells/capbank.spice

.param tc=1562.5e-9 vcm=0.6 d=0.2
* The idle plates float between switches that are off, which leaves the DC matrix
* singular. rshunt gives them a path that moves under 1 aC in a window.
.option method=gear reltol=1e-4 rshunt=1e12

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vrefp vrefp_src 0 1.05
vrefn vrefn_src 0 0.15
vcm vcm_src 0 {vcm}
rrefp vrefp_src vrefp 200
rrefn vrefn_src vrefn 200
rcm vcm_src vcm 200

* CLOCKS
vphi1 phi1_src 0 dc 0 pulse(0 {vdd} 0 2n 2n 757n {tc})
vphi1e phi1e_src 0 dc 0 pulse(0 {vdd} 0 2n 2n 747n {tc})
vphi2 phi2_src 0 dc 0 pulse(0 {vdd} 789n 2n 2n 748n {tc})
vphi2e phi2e_src 0 dc 0 pulse(0 {vdd} 789n 2n 2n 738n {tc})
vlatch latch_src 0 dc 0 pulse(0 {vdd} 754n 2n 2n 743n {tc})
veven even_src 0 dc {vdd} pulse({vdd} 0 1549n 2n 2n {tc-2n} {2*tc})
vrstn rst_n_src 0 dc 0 pwl(0 0 1549n 0 1551n {vdd})
rphi1 phi1_src phi1 200
rphi1e phi1e_src phi1e 200
rphi2 phi2_src phi2 200
rphi2e phi2e_src phi2e 200
rlatch latch_src latch 200
reven even_src even 200
rrstn rst_n_src rst_n 200

* DAC SELECTS
* Levels change 5 ns after phi1 rises, as the DWA registers do. Cs1 element k is flipped
* in cycle 13+k, Cs2 element k in cycles 16+2k (path B) and 17+2k (path A).
vfirst first_src 0 dc {vdd} pwl(0 {vdd} {2*tc+5n} {vdd} {2*tc+7n} 0)
vsel0 sel0_src 0 dc 0 pwl(0 0 {13*tc+5n} 0 {13*tc+7n} {vdd} {14*tc+5n} {vdd} {14*tc+7n} 0)
vsel1 sel1_src 0 dc 0 pwl(0 0 {14*tc+5n} 0 {14*tc+7n} {vdd} {15*tc+5n} {vdd} {15*tc+7n} 0)
vsel2 sel2_src 0 dc 0 pwl(0 0 {15*tc+5n} 0 {15*tc+7n} {vdd} {16*tc+5n} {vdd} {16*tc+7n} 0)
vseld0 seld0_src 0 dc 0 pwl(0 0 {16*tc+5n} 0 {16*tc+7n} {vdd} {18*tc+5n} {vdd} {18*tc+7n} 0)
vseld1 seld1_src 0 dc 0 pwl(0 0 {18*tc+5n} 0 {18*tc+7n} {vdd} {20*tc+5n} {vdd} {20*tc+7n} 0)
vseld2 seld2_src 0 dc 0 pwl(0 0 {20*tc+5n} 0 {20*tc+7n} {vdd} {22*tc+5n} {vdd} {22*tc+7n} 0)
rfirst first_src first 200
rsel0 sel0_src sel0 200
rsel1 sel1_src sel1 200
rsel2 sel2_src sel2 200
rseld0 seld0_src seld0 200
rseld1 seld1_src seld1 200
rseld2 seld2_src seld2 200

* OTA OUTPUTS AND INPUT
* Outputs step by +-d for cycles 4 and 9, the input for cycles 6 and 11, in the gap
* after phi2, so that each path carries the charge of one step in exactly one cycle.
voutp outp_src 0 pwl(0 {vcm} {4*tc-13.5n} {vcm} {4*tc-11.5n} {vcm+d} {5*tc-13.5n} {vcm+d}
+ {5*tc-11.5n} {vcm} {9*tc-13.5n} {vcm} {9*tc-11.5n} {vcm+d} {10*tc-13.5n} {vcm+d} {10*tc-11.5n} {vcm})
voutn outn_src 0 pwl(0 {vcm} {4*tc-13.5n} {vcm} {4*tc-11.5n} {vcm-d} {5*tc-13.5n} {vcm-d}
+ {5*tc-11.5n} {vcm} {9*tc-13.5n} {vcm} {9*tc-11.5n} {vcm-d} {10*tc-13.5n} {vcm-d} {10*tc-11.5n} {vcm})
vinp inp_src 0 pwl(0 {vcm} {6*tc-13.5n} {vcm} {6*tc-11.5n} {vcm+d} {7*tc-13.5n} {vcm+d}
+ {7*tc-11.5n} {vcm} {11*tc-13.5n} {vcm} {11*tc-11.5n} {vcm+d} {12*tc-13.5n} {vcm+d} {12*tc-11.5n} {vcm})
vinn inn_src 0 pwl(0 {vcm} {6*tc-13.5n} {vcm} {6*tc-11.5n} {vcm-d} {7*tc-13.5n} {vcm-d}
+ {7*tc-11.5n} {vcm} {11*tc-13.5n} {vcm} {11*tc-11.5n} {vcm-d} {12*tc-13.5n} {vcm-d} {12*tc-11.5n} {vcm})
routp outp_src outp 200
routn outn_src outn 200
rinp inp_src inp 200
rinn inn_src inn 200

* SUMMING NODES
* gp and gn are held at vcm, and the current of each holding source is integrated on a
* 100 pF bench capacitor, so 10 mV on qp is 1 pC delivered into gp. The 1 Gohm across it
* is needed for the operating point and droops a window by under 0.1 fC.
vgp gp 0 {vcm}
vgn gn 0 {vcm}
fqp 0 qp vgp 1
fqn 0 qn vgn 1
cqp qp 0 100p
cqn qn 0 100p
rqp qp 0 1e9
rqn qn 0 1e9

* DEVICES UNDER TEST
xclk phi1 phi1e phi2 phi2e latch even rst_n
+ p1 p1b p1e p1eb p2 p2b p2e p2eb a1 a1b a1e a1eb a2 a2b a2e a2eb
+ b1 b1b b1e b1eb b2 b2b b2e b2eb rst rstb lat dwa_clk vdd 0 clkbuf
xsw gp gn outp outn t1p t1n tap tan tbp tbn bf1p bf1n bf2ap bf2an bf2bp bf2bn
+ bs1p0 bs1p1 bs1p2 bs1n0 bs1n1 bs1n2 bs2ap0 bs2ap1 bs2ap2 bs2an0 bs2an1 bs2an2
+ bs2bp0 bs2bp1 bs2bp2 bs2bn0 bs2bn1 bs2bn2 inp inn vrefp vrefn vcm
+ p1 p1b p1e p1eb p2 p2b p2e p2eb a1 a1b a1e a1eb a2 a2b a2e a2eb
+ b1 b1b b1e b1eb b2 b2b b2e b2eb rst rstb sel0 sel1 sel2 seld0 seld1 seld2 first vdd 0 switches
xcap gp gn outp outn t1p t1n tap tan tbp tbn bf1p bf1n bf2ap bf2an bf2bp bf2bn
+ bs1p0 bs1p1 bs1p2 bs1n0 bs1n1 bs1n2 bs2ap0 bs2ap1 bs2ap2 bs2an0 bs2an1 bs2an2
+ bs2bp0 bs2bp1 bs2bp2 bs2bn0 bs2bn1 bs2bn2 0 capbank

* CLOCK LOADS OUTSIDE THE RESONATOR
* OTA and summer phase inputs, 250 fF each, three comparator clocks and one bridge.
xlp1 p1 0 cparasitic c=500f
xlp1b p1b 0 cparasitic c=500f
xlp2 p2 0 cparasitic c=500f
xlp2b p2b 0 cparasitic c=500f
xlp2e p2e 0 cparasitic c=250f
xlp2eb p2eb 0 cparasitic c=250f
xllat lat 0 cparasitic c=90f
xldwa dwa_clk 0 cparasitic c=5f

* ON-RESISTANCE PROBES
* Zero during the transient. The operating points at the end drive 1 uA into one plate
* of each kind, with the phases held static.
itop1 0 t1p dc 0
itopa 0 tap dc 0
ibf1 0 bf1p dc 0
ibf2a 0 bf2ap dc 0
ibs1 0 bs1p0 dc 0
ibs2a 0 bs2ap0 dc 0

.control
set num_threads=1
save v(qp) v(qn) i(vdd) v(vdd) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb)
+ v(a1) v(a1b) v(a1e) v(a1eb) v(a2) v(a2b) v(a2e) v(a2eb)
+ v(b1) v(b1b) v(b1e) v(b1eb) v(b2) v(b2b) v(b2e) v(b2eb) v(lat)
tran 0.5n 37.5u 0 5n

* PHASES
* Complement skew at 50 %, and the gaps at the gates: a phase is off once its true
* side is below 10 % and its complement above 90 % of vdd.
let tc = 1562.5e-9
let supply = v(vdd)[0]
let vhi = 0.9*supply
let vmid = 0.5*supply
let vlo = 0.1*supply
set tnames = ( p1 p1e p2 p2e a1 a1e a2 a2e b1 b1e b2 b2e )
set cnames = ( p1b p1eb p2b p2eb a1b a1eb a2b a2eb b1b b1eb b2b b2eb )
compose cycles values 4 4 4 4 4 4 5 5 5 5 4 4
let skew_max = 0
let i = 1
while i <= 12
  set t = $tnames[$&i]
  set c = $cnames[$&i]
  let tstart = cycles[i-1]*tc - 5e-9
  meas tran rise_true when v($t)=$&vmid rise=1 td=$&tstart
  meas tran fall_comp when v($c)=$&vmid fall=1 td=$&tstart
  meas tran fall_true when v($t)=$&vmid fall=1 td=$&tstart
  meas tran rise_comp when v($c)=$&vmid rise=1 td=$&tstart
  let skew_max = max(skew_max, max(abs(fall_comp - rise_true), abs(rise_comp - fall_true)))
  let i = i + 1
end
let skew_max_ps = skew_max*1e12

let t3 = 3*tc
let t4 = 4*tc
let t5 = 5*tc
meas tran p1_off when v(p1)=$&vlo fall=1 td=$&t4
meas tran p1b_off when v(p1b)=$&vhi rise=1 td=$&t4
meas tran p2_on when v(p2)=$&vlo rise=1 td=$&t4
meas tran p2b_on when v(p2b)=$&vhi fall=1 td=$&t4
meas tran p2_off when v(p2)=$&vlo fall=1 td=$&t4
meas tran p2b_off when v(p2b)=$&vhi rise=1 td=$&t4
meas tran p1_on when v(p1)=$&vlo rise=1 td=$&t5
meas tran p1b_on when v(p1b)=$&vhi fall=1 td=$&t5
meas tran a2_off when v(a2)=$&vlo fall=1 td=$&t3
meas tran a2b_off when v(a2b)=$&vhi rise=1 td=$&t3
meas tran a1_on when v(a1)=$&vlo rise=1 td=$&t4
meas tran a1b_on when v(a1b)=$&vhi fall=1 td=$&t4
meas tran p1e_mid when v(p1e)=$&vmid fall=1 td=$&t4
meas tran p1_mid when v(p1)=$&vmid fall=1 td=$&t4
meas tran p2e_mid when v(p2e)=$&vmid fall=1 td=$&t4
meas tran p2_mid when v(p2)=$&vmid fall=1 td=$&t4
meas tran p2_start when v(p2)=$&vmid rise=1 td=$&t4
let gap_p1_p2_ns = (min(p2_on, p2b_on) - max(p1_off, p1b_off))*1e9
let gap_p2_p1_ns = (min(p1_on, p1b_on) - max(p2_off, p2b_off))*1e9
let gap_a2_a1_ns = (min(a1_on, a1b_on) - max(a2_off, a2b_off))*1e9
let lead_p1e_ns = (p1_mid - p1e_mid)*1e9
let lead_p2e_ns = (p2_mid - p2e_mid)*1e9
meas tran lat_mid when v(lat)=$&vmid rise=1 td=$&t4
let lat_rise_ns = (lat_mid - t4)*1e9
let p1_fall_ns = (p1_mid - t4)*1e9
let p2_rise_ns = (p2_start - t4)*1e9
let p2_fall_ns = (p2_mid - t4)*1e9

* Clock buffer and switch drivers, cycles 4 to 23
meas tran ivdd avg i(vdd) from=$&t4 to=37.5u
let power_uw = -ivdd*supply*1e6

set vsup = "$&supply"
echo
echo "skew_max_ps = $&skew_max_ps"
echo "p1_fall_ns = $&p1_fall_ns"
echo "p2_rise_ns = $&p2_rise_ns"
echo "p2_fall_ns = $&p2_fall_ns"
echo "gap_p1_p2_ns = $&gap_p1_p2_ns"
echo "gap_p2_p1_ns = $&gap_p2_p1_ns"
echo "gap_a2_a1_ns = $&gap_a2_a1_ns"
echo "lead_p1e_ns = $&lead_p1e_ns"
echo "lead_p2e_ns = $&lead_p2e_ns"
echo "lat_rise_ns = $&lat_rise_ns"
echo "power_uw = $&power_uw"

* CHARGE PER WINDOW
* Window 1 runs from 17.5 ns before cycle k to 775 ns into it and holds the output
* steps, which reach gp through CI alone. Window 2 runs from 775 to 1545 ns and holds
* the transfer of every other path.
linearize v(qp) v(qn)
let tc = 1562.5e-9
let dt = 0.5e-9
define w1p(k) 100e-12*(v(qp)[(k*tc + 775e-9)/dt] - v(qp)[(k*tc - 17.5e-9)/dt])
define w2p(k) 100e-12*(v(qp)[(k*tc + 1545e-9)/dt] - v(qp)[(k*tc + 775e-9)/dt])
define w1n(k) 100e-12*(v(qn)[(k*tc + 775e-9)/dt] - v(qn)[(k*tc - 17.5e-9)/dt])
define w2n(k) 100e-12*(v(qn)[(k*tc + 1545e-9)/dt] - v(qn)[(k*tc + 775e-9)/dt])

* Cycles 2, 8 and 22 (even) and 3 and 23 (odd) carry no step and give the baseline.
let b1ep = (w1p(2) + w1p(8) + w1p(22))/3
let b1op = (w1p(3) + w1p(23))/2
let b2ep = (w2p(2) + w2p(8) + w2p(22))/3
let b2op = (w2p(3) + w2p(23))/2
let b1en = (w1n(2) + w1n(8) + w1n(22))/3
let b1on = (w1n(3) + w1n(23))/2
let b2en = (w2n(2) + w2n(8) + w2n(22))/3
let b2on = (w2n(3) + w2n(23))/2
let spread = max(abs(w2p(2) - w2p(8)), abs(w2p(2) - w2p(22)))
let spread = max(spread, abs(w2p(3) - w2p(23)))
let spread = max(spread, max(abs(w2n(2) - w2n(8)), abs(w2n(2) - w2n(22))))
let spread = max(spread, abs(w2n(3) - w2n(23)))
let baseline_spread_fc = spread*1e15

* RATIOS
* Signs follow the resonator equation, so every ratio is positive when the wiring and
* the crossing are right.
* Output and input step (d) and vrefp - vrefn of the bench
let dv = 0.2
let dref = 0.9
let cip = ((w1p(4) - b1ep) - (w1p(5) - b1op))/(2*dv)
let cin = -((w1n(4) - b1en) - (w1n(5) - b1on))/(2*dv)
let ci_p_pf = cip*1e12
let ci_n_pf = cin*1e12
let cf1_p = -((w2p(4) - b2ep) + (w2p(9) - b2op))/(2*dv*cip)
let cf1_n = ((w2n(4) - b2en) + (w2n(9) - b2on))/(2*dv*cin)
let cf2a_p = (w2p(5) - b2op)/(dv*cip)
let cf2a_n = -(w2n(5) - b2on)/(dv*cin)
let cf2b_p = (w2p(10) - b2ep)/(dv*cip)
let cf2b_n = -(w2n(10) - b2en)/(dv*cin)
let cs1_p = -((w2p(6) - b2ep) + (w2p(11) - b2op))/(2*dv*cip)
let cs1_n = ((w2n(6) - b2en) + (w2n(11) - b2on))/(2*dv*cin)
let cs2a_p = (w2p(7) - b2op)/(dv*cip)
let cs2a_n = -(w2n(7) - b2on)/(dv*cin)
let cs2b_p = (w2p(12) - b2ep)/(dv*cip)
let cs2b_n = -(w2n(12) - b2en)/(dv*cin)

* The first path A transfer after reset leaves out the Cs2A charge of a normal odd
* cycle, which with both inputs at vcm and seld low is 0.45 V on Cs2A.
let first_cs2a_p = (b2op - w2p(1))/(0.45*cip)
let first_cs2a_n = (w2n(1) - b2on)/(0.45*cin)

* DAC elements through the reference switches
let dac1_p = ((w2p(13) - b2op) + (w2p(14) - b2ep) + (w2p(15) - b2op))/(dref*cip)
let dac1_n = -((w2n(13) - b2on) + (w2n(14) - b2en) + (w2n(15) - b2on))/(dref*cin)
let dac2b_p = -((w2p(16) - b2ep) + (w2p(18) - b2ep) + (w2p(20) - b2ep))/(dref*cip)
let dac2a_p = -((w2p(17) - b2op) + (w2p(19) - b2op) + (w2p(21) - b2op))/(dref*cip)
let dac2b_n = ((w2n(16) - b2en) + (w2n(18) - b2en) + (w2n(20) - b2en))/(dref*cin)
let dac2a_n = ((w2n(17) - b2on) + (w2n(19) - b2on) + (w2n(21) - b2on))/(dref*cin)
let element_err = 0
let k = 0
while k < 3
  let e1 = max(abs((w2p(13 + k) - b2op)/(dref*cip)/0.20957 - 1), abs((w2n(13 + k) - b2on)/(dref*cin)/0.20957 + 1))
  let e2 = max(abs((w2p(16 + 2*k) - b2ep)/(dref*cip)/0.1049 + 1), abs((w2n(16 + 2*k) - b2en)/(dref*cin)/0.1049 - 1))
  let e3 = max(abs((w2p(17 + 2*k) - b2op)/(dref*cip)/0.1049 + 1), abs((w2n(17 + 2*k) - b2on)/(dref*cin)/0.1049 - 1))
  let element_err = max(element_err, max(e1, max(e2, e3)))
  let k = k + 1
end
let dac_element_err_pct = 100*element_err

* Worst path ratio against the plan
let err = max(abs(cf1_p/0.9983 - 1), abs(cf1_n/0.9983 - 1))
let err = max(err, max(abs(cf2a_p - 1), abs(cf2a_n - 1)))
let err = max(err, max(abs(cf2b_p - 1), abs(cf2b_n - 1)))
let err = max(err, max(abs(cs1_p/0.6287 - 1), abs(cs1_n/0.6287 - 1)))
let err = max(err, max(abs(cs2a_p/0.3147 - 1), abs(cs2a_n/0.3147 - 1)))
let err = max(err, max(abs(cs2b_p/0.3147 - 1), abs(cs2b_n/0.3147 - 1)))
let err = max(err, max(abs(dac1_p/0.6287 - 1), abs(dac1_n/0.6287 - 1)))
let err = max(err, max(abs(dac2a_p/0.3147 - 1), abs(dac2a_n/0.3147 - 1)))
let err = max(err, max(abs(dac2b_p/0.3147 - 1), abs(dac2b_n/0.3147 - 1)))
let ratio_err_max_pct = 100*err

echo "baseline_spread_fc = $&baseline_spread_fc"
echo "ci_p_pf = $&ci_p_pf"
echo "ci_n_pf = $&ci_n_pf"
echo "cf1_p = $&cf1_p"
echo "cf1_n = $&cf1_n"
echo "cf2a_p = $&cf2a_p"
echo "cf2a_n = $&cf2a_n"
echo "cf2b_p = $&cf2b_p"
echo "cf2b_n = $&cf2b_n"
echo "cs1_p = $&cs1_p"
echo "cs1_n = $&cs1_n"
echo "cs2a_p = $&cs2a_p"
echo "cs2a_n = $&cs2a_n"
echo "cs2b_p = $&cs2b_p"
echo "cs2b_n = $&cs2b_n"
echo "dac1_p = $&dac1_p"
echo "dac1_n = $&dac1_n"
echo "dac2a_p = $&dac2a_p"
echo "dac2a_n = $&dac2a_n"
echo "dac2b_p = $&dac2b_p"
echo "dac2b_n = $&dac2b_n"
echo "dac_element_err_pct = $&dac_element_err_pct"
echo "ratio_err_max_pct = $&ratio_err_max_pct"
echo "first_cs2a_p = $&first_cs2a_p"
echo "first_cs2a_n = $&first_cs2a_n"

* ON-RESISTANCE
* The charge integrators are switched off first, since their gain keeps the
* operating point from converging.
delete all
alter fqp gain = 0
alter fqn gain = 0

* Phase 1 of an even cycle: every plate to its sampling source.
alter itop1 dc = 1u
alter itopa dc = 1u
alter ibf1 dc = 1u
alter ibf2a dc = 1u
alter ibs1 dc = 1u
alter ibs2a dc = 1u
alter vphi1 dc = $vsup
alter vphi1e dc = $vsup
alter veven dc = $vsup
alter vrstn dc = $vsup
alter vfirst dc = 0
op
let r_t1_vcm_kohm = (v(t1p) - v(vcm))*1e-3/1e-6
let r_ta_vcm_kohm = (v(tap) - v(vcm))*1e-3/1e-6
let r_bf1_out_kohm = (v(bf1p) - v(outp))*1e-3/1e-6
let r_bf2a_out_kohm = (v(bf2ap) - v(outn))*1e-3/1e-6
let r_bs1_in_kohm = (v(bs1p0) - v(inp))*1e-3/1e-6
let r_bs2a_in_kohm = (v(bs2ap0) - v(inn))*1e-3/1e-6
echo "r_t1_vcm_kohm = $&r_t1_vcm_kohm"
echo "r_ta_vcm_kohm = $&r_ta_vcm_kohm"
echo "r_bf1_out_kohm = $&r_bf1_out_kohm"
echo "r_bf2a_out_kohm = $&r_bf2a_out_kohm"
echo "r_bs1_in_kohm = $&r_bs1_in_kohm"
echo "r_bs2a_in_kohm = $&r_bs2a_in_kohm"

* Phase 2 of an odd cycle: path A transfers, both selects low.
alter vphi1 dc = 0
alter vphi1e dc = 0
alter vphi2 dc = $vsup
alter vphi2e dc = $vsup
alter veven dc = 0
op
let r_t1_g_kohm = (v(t1p) - v(gp))*1e-3/1e-6
let r_ta_g_kohm = (v(tap) - v(gp))*1e-3/1e-6
let r_bf1_vcm_kohm = (v(bf1p) - v(vcm))*1e-3/1e-6
let r_bf2a_vcm_kohm = (v(bf2ap) - v(vcm))*1e-3/1e-6
let r_bs1_vrefn_kohm = (v(bs1p0) - v(vrefn))*1e-3/1e-6
let r_bs2a_vrefp_kohm = (v(bs2ap0) - v(vrefp))*1e-3/1e-6
echo "r_t1_g_kohm = $&r_t1_g_kohm"
echo "r_ta_g_kohm = $&r_ta_g_kohm"
echo "r_bf1_vcm_kohm = $&r_bf1_vcm_kohm"
echo "r_bf2a_vcm_kohm = $&r_bf2a_vcm_kohm"
echo "r_bs1_vrefn_kohm = $&r_bs1_vrefn_kohm"
echo "r_bs2a_vrefp_kohm = $&r_bs2a_vrefp_kohm"

* Both selects high
alter vsel0 dc = $vsup
alter vseld0 dc = $vsup
op
let r_bs1_vrefp_kohm = (v(bs1p0) - v(vrefp))*1e-3/1e-6
let r_bs2a_vrefn_kohm = (v(bs2ap0) - v(vrefn))*1e-3/1e-6
echo "r_bs1_vrefp_kohm = $&r_bs1_vrefp_kohm"
echo "r_bs2a_vrefn_kohm = $&r_bs2a_vrefn_kohm"

* First transfer after reset
alter vfirst dc = $vsup
op
let r_bs2a_first_kohm = (v(bs2ap0) - v(vcm))*1e-3/1e-6
echo "r_bs2a_first_kohm = $&r_bs2a_first_kohm"

* Reset
alter vphi2 dc = 0
alter vphi2e dc = 0
alter vrstn dc = 0
op
let r_ta_rst_kohm = (v(tap) - v(vcm))*1e-3/1e-6
let r_bf2a_rst_kohm = (v(bf2ap) - v(vcm))*1e-3/1e-6
echo "r_ta_rst_kohm = $&r_ta_rst_kohm"
echo "r_bf2a_rst_kohm = $&r_bf2a_rst_kohm"
.endc

.end

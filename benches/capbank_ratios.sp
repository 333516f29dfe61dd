Capacitor bank path ratios by charge transfer

* Every top plate is held at the common mode through its own source, and the charge
* that each source delivers is integrated on a 1 pF bench capacitor, so 1 V on a q node
* is 1 pC. The bottom plates step one net at a time, p up and n down, 200 ns apart.
.param vcm=0.6 d=0.2 tstep=200n

* The zero term is the difference of two ratios near 1, so the tolerances are tightened
* until the two Cf2 paths of one side agree within 1e-8.
.option vntol=1e-9 abstol=1e-15 reltol=1e-6

* TOP PLATES
vgp gp_src 0 {vcm}
vgn gn_src 0 {vcm}
vt1p t1p_src 0 {vcm}
vt1n t1n_src 0 {vcm}
vtap tap_src 0 {vcm}
vtan tan_src 0 {vcm}
vtbp tbp_src 0 {vcm}
vtbn tbn_src 0 {vcm}
rgp gp_src gp 200
rgn gn_src gn 200
rt1p t1p_src t1p 200
rt1n t1n_src t1n 200
rtap tap_src tap 200
rtan tan_src tan 200
rtbp tbp_src tbp 200
rtbn tbn_src tbn 200

* CHARGE INTEGRATORS
fgp 0 qgp vgp 1
fgn 0 qgn vgn 1
ft1p 0 qt1p vt1p 1
ft1n 0 qt1n vt1n 1
ftap 0 qtap vtap 1
ftan 0 qtan vtan 1
ftbp 0 qtbp vtbp 1
ftbn 0 qtbn vtbn 1
cgp qgp 0 1p
cgn qgn 0 1p
ct1p qt1p 0 1p
ct1n qt1n 0 1p
ctap qtap 0 1p
ctan qtan 0 1p
ctbp qtbp 0 1p
ctbn qtbn 0 1p
* DC paths for the operating point, which droop a window by 2e-10 of its charge
rqgp qgp 0 1e15
rqgn qgn 0 1e15
rqt1p qt1p 0 1e15
rqt1n qt1n 0 1e15
rqtap qtap 0 1e15
rqtan qtan 0 1e15
rqtbp qtbp 0 1e15
rqtbn qtbn 0 1e15

* BOTTOM PLATES
* Step k of the p net is +d and of the n net -d, at k*tstep.
.subckt step plus minus k=1
vplus plus_src 0 pwl(0 {vcm} {k*tstep} {vcm} {k*tstep+2n} {vcm+d})
vminus minus_src 0 pwl(0 {vcm} {k*tstep} {vcm} {k*tstep+2n} {vcm-d})
rplus plus_src plus 200
rminus minus_src minus 200
.ends step
xout outp outn step k=1
xbf1 bf1p bf1n step k=2
xbf2a bf2ap bf2an step k=3
xbf2b bf2bp bf2bn step k=4
xbs10 bs1p0 bs1n0 step k=5
xbs11 bs1p1 bs1n1 step k=6
xbs12 bs1p2 bs1n2 step k=7
xbs2a0 bs2ap0 bs2an0 step k=8
xbs2a1 bs2ap1 bs2an1 step k=9
xbs2a2 bs2ap2 bs2an2 step k=10
xbs2b0 bs2bp0 bs2bn0 step k=11
xbs2b1 bs2bp1 bs2bn1 step k=12
xbs2b2 bs2bp2 bs2bn2 step k=13

* DEVICE UNDER TEST
xbank gp gn outp outn t1p t1n tap tan tbp tbn bf1p bf1n bf2ap bf2an bf2bp bf2bn
+ bs1p0 bs1p1 bs1p2 bs1n0 bs1n1 bs1n2 bs2ap0 bs2ap1 bs2ap2 bs2an0 bs2an1 bs2an2
+ bs2bp0 bs2bp1 bs2bp2 bs2bn0 bs2bn1 bs2bn2 0 capbank

.control
set num_threads=1
save v(qgp) v(qgn) v(qt1p) v(qt1n) v(qtap) v(qtan) v(qtbp) v(qtbn)
tran 1n 2.8u 0 2n

* CHARGE PER STEP
* Step k is read from 50 ns before it to 150 ns after it. The sign is that of the
* charge that a positive step on the p side sends out of the top plate.
let tstep = 200e-9
define qp(node, k) (node[(k*tstep + 150e-9)/1e-9] - node[(k*tstep - 50e-9)/1e-9])
linearize v(qgp) v(qgn) v(qt1p) v(qt1n) v(qtap) v(qtan) v(qtbp) v(qtbn)
let ci_p = qp(v(qgp), 1)
let ci_n = -qp(v(qgn), 1)
let cf1_p = qp(v(qt1p), 2)/ci_p
let cf1_n = -qp(v(qt1n), 2)/ci_n
let cf2a_p = qp(v(qtap), 3)/ci_p
let cf2a_n = -qp(v(qtan), 3)/ci_n
let cf2b_p = qp(v(qtbp), 4)/ci_p
let cf2b_n = -qp(v(qtbn), 4)/ci_n
let cs1_p = (qp(v(qt1p), 5) + qp(v(qt1p), 6) + qp(v(qt1p), 7))/ci_p
let cs1_n = -(qp(v(qt1n), 5) + qp(v(qt1n), 6) + qp(v(qt1n), 7))/ci_n
let cs2a_p = (qp(v(qtap), 8) + qp(v(qtap), 9) + qp(v(qtap), 10))/ci_p
let cs2a_n = -(qp(v(qtan), 8) + qp(v(qtan), 9) + qp(v(qtan), 10))/ci_n
let cs2b_p = (qp(v(qtbp), 11) + qp(v(qtbp), 12) + qp(v(qtbp), 13))/ci_p
let cs2b_n = -(qp(v(qtbn), 11) + qp(v(qtbn), 12) + qp(v(qtbn), 13))/ci_n

* ELEMENT RATIOS
* The behavioural model takes each DAC element on its own.
let cs1_0_p = qp(v(qt1p), 5)/ci_p
let cs2a_0_p = qp(v(qtap), 8)/ci_p
let cs2b_0_p = qp(v(qtbp), 11)/ci_p
let cs1_1_p = qp(v(qt1p), 6)/ci_p
let cs2a_1_p = qp(v(qtap), 9)/ci_p
let cs2b_1_p = qp(v(qtbp), 12)/ci_p
let cs1_2_p = qp(v(qt1p), 7)/ci_p
let cs2a_2_p = qp(v(qtap), 10)/ci_p
let cs2b_2_p = qp(v(qtbp), 13)/ci_p
let cs1_0_n = -qp(v(qt1n), 5)/ci_n
let cs2a_0_n = -qp(v(qtan), 8)/ci_n
let cs2b_0_n = -qp(v(qtbn), 11)/ci_n
let cs1_1_n = -qp(v(qt1n), 6)/ci_n
let cs2a_1_n = -qp(v(qtan), 9)/ci_n
let cs2b_1_n = -qp(v(qtbn), 12)/ci_n
let cs1_2_n = -qp(v(qt1n), 7)/ci_n
let cs2a_2_n = -qp(v(qtan), 10)/ci_n
let cs2b_2_n = -qp(v(qtbn), 13)/ci_n

* ZERO TERM AND PATH MISMATCH
let zero_a_p = cf2a_p - cf1_p
let zero_b_p = cf2b_p - cf1_p
let zero_a_n = cf2a_n - cf1_n
let zero_b_n = cf2b_n - cf1_n
let mismatch_p = abs(cf2a_p/cf2b_p - 1)
let mismatch_n = abs(cf2a_n/cf2b_n - 1)
let ci_p_pf = abs(ci_p)/0.2
let ci_n_pf = abs(ci_n)/0.2

echo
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
echo "zero_a_p = $&zero_a_p"
echo "zero_b_p = $&zero_b_p"
echo "zero_a_n = $&zero_a_n"
echo "zero_b_n = $&zero_b_n"
echo "mismatch_p = $&mismatch_p"
echo "mismatch_n = $&mismatch_n"
echo "cs1_0_p = $&cs1_0_p"
echo "cs1_0_n = $&cs1_0_n"
echo "cs1_1_p = $&cs1_1_p"
echo "cs1_1_n = $&cs1_1_n"
echo "cs1_2_p = $&cs1_2_p"
echo "cs1_2_n = $&cs1_2_n"
echo "cs2a_0_p = $&cs2a_0_p"
echo "cs2a_0_n = $&cs2a_0_n"
echo "cs2a_1_p = $&cs2a_1_p"
echo "cs2a_1_n = $&cs2a_1_n"
echo "cs2a_2_p = $&cs2a_2_p"
echo "cs2a_2_n = $&cs2a_2_n"
echo "cs2b_0_p = $&cs2b_0_p"
echo "cs2b_0_n = $&cs2b_0_n"
echo "cs2b_1_p = $&cs2b_1_p"
echo "cs2b_1_n = $&cs2b_1_n"
echo "cs2b_2_p = $&cs2b_2_p"
echo "cs2b_2_n = $&cs2b_2_n"

* ROW FIGURES
* Each name is printed once per path and side, and each value is judged.
echo "zero_term = $&zero_a_p"
echo "zero_term = $&zero_b_p"
echo "zero_term = $&zero_a_n"
echo "zero_term = $&zero_b_n"
echo "path_mismatch = $&mismatch_p"
echo "path_mismatch = $&mismatch_n"
echo "cf2_ratio = $&cf2a_p"
echo "cf2_ratio = $&cf2b_p"
echo "cf2_ratio = $&cf2a_n"
echo "cf2_ratio = $&cf2b_n"
echo "cs1_ratio = $&cs1_p"
echo "cs1_ratio = $&cs1_n"
echo "cs2_ratio = $&cs2a_p"
echo "cs2_ratio = $&cs2b_p"
echo "cs2_ratio = $&cs2a_n"
echo "cs2_ratio = $&cs2b_n"
.endc

.end

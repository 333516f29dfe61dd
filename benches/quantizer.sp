quantizer step through the summer and the ladder

.param period=1562.5n

vdd vdd 0 {vdd}

* REFERENCES
vrefp vrefp_drive 0 1.05
vrefn vrefn_drive 0 0.15
vcm vcm_drive 0 0.6
rrefp vrefp_drive vrefp 200
rrefn vrefn_drive vrefn 200
rcm vcm_drive vcm 200

* CLOCKS
vp1 p1_drive 0 pulse(0 {vdd} 0 2n 2n 758n {period})
vp1b p1b_drive 0 pulse({vdd} 0 0 2n 2n 758n {period})
vp2 p2_drive 0 pulse(0 {vdd} 790n 2n 2n 748n {period})
vp2b p2b_drive 0 pulse({vdd} 0 790n 2n 2n 748n {period})
vp2e p2e_drive 0 pulse(0 {vdd} 790n 2n 2n 738n {period})
vp2eb p2eb_drive 0 pulse({vdd} 0 790n 2n 2n 738n {period})
vlatch latch_drive 0 pulse(0 {vdd} 755n 2n 2n 743n {period})
rp1 p1_drive p1 200
rp1b p1b_drive p1b 200
rp2 p2_drive p2 200
rp2b p2b_drive p2b 200
rp2e p2e_drive p2e 200
rp2eb p2eb_drive p2eb 200
rlatch latch_drive latch 200

* INPUT AND OTA OUTPUT
* u is one DAC level below mid-scale (-0.3 V) in cycles 0, 1 and 3 and one above (+0.3 V)
* in cycle 2, switched in phase 2. w stays at vcm.
vinp inp_drive 0 pwl(0 0.45 {period+1000n} 0.45 {period+1002n} 0.75 {2*period+1000n} 0.75 {2*period+1002n} 0.45)
vinn inn_drive 0 pwl(0 0.75 {period+1000n} 0.75 {period+1002n} 0.45 {2*period+1000n} 0.45 {2*period+1002n} 0.75)
rinp inp_drive inp 200
rinn inn_drive inn 200
voutp outp_drive 0 0.6
voutn outn_drive 0 0.6
routp outp_drive outp 200
routn outn_drive outn 200

* QUANTIZER
xsum inp inn outp outn vcm sump sumn p1 p1b p2 p2b p2e p2eb vdd 0 summer
xlad vrefp vrefn thp thn vcm_tap 0 ladder
xcmp2 sump sumn thp thn latch dout2 dout2b vdd 0 comparator
xcmp1 sump sumn vcm_tap vcm_tap latch dout1 dout1b vdd 0 comparator
xcmp0 sump sumn thn thp latch dout0 dout0b vdd 0 comparator
xload2 dout2 0 cparasitic c=5f
xload1 dout1 0 cparasitic c=5f
xload0 dout0 0 cparasitic c=5f

* With every phase low at the start the summer's plates float, and the SR latches hold
* either state, so the operating point has no unique solution. Start the plates at vcm and
* each latch from a reset state.
.ic v(sump)=0.6 v(sumn)=0.6 v(xsum.up)=0.6 v(xsum.un)=0.6 v(xsum.wp)=0.6 v(xsum.wn)=0.6
.ic v(dout2)=0 v(dout2b)={vdd} v(dout1)=0 v(dout1b)={vdd} v(dout0)=0 v(dout0b)={vdd}

.control
set num_threads=1
tran 1n 6.25u

* SAMPLES AT THE LATCH EDGES OF CYCLES 1 TO 3
let y = v(sump) - v(sumn)
let taps = v(thp) - v(thn)
meas tran y_low1 find y at=2317.5n
meas tran y_high find y at=3880n
meas tran y_low3 find y at=5442.5n
meas tran taps_high find taps at=3880n

let signal_step = 1000*(2*y_high - y_low1 - y_low3)/2
let ladder_step = 1000*taps_high
let step = signal_step
if ladder_step lt signal_step
  let step = ladder_step
end
let ratio = ladder_step/signal_step
echo "signal_step_mv = $&signal_step"
echo "ladder_step_mv = $&ladder_step"
echo "step_ratio = $&ratio"
echo "step_mv = $&step"
.endc
.end

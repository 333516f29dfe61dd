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

* LATCH-EDGE TIME POINTS
* This source drives nothing. Its corners are breakpoints every 0.2 ns from 755 to 775 ns of
* each cycle, up to the register edge of dec, so the written waveforms resolve the
* comparators' gate charge and decisions.
vedge edge 0 pwl(0 0 755n 0 755.2n 1 755.4n 0 755.6n 1 755.8n 0 756n 1 756.2n 0 756.4n 1 756.6n
+ 0 756.8n 1 757n 0 757.2n 1 757.4n 0 757.6n 1 757.8n 0 758n 1 758.2n 0 758.4n 1 758.6n 0
+ 758.8n 1 759n 0 759.2n 1 759.4n 0 759.6n 1 759.8n 0 760n 1 760.2n 0 760.4n 1 760.6n 0 760.8n
+ 1 761n 0 761.2n 1 761.4n 0 761.6n 1 761.8n 0 762n 1 762.2n 0 762.4n 1 762.6n 0 762.8n 1 763n
+ 0 763.2n 1 763.4n 0 763.6n 1 763.8n 0 764n 1 764.2n 0 764.4n 1 764.6n 0 764.8n 1 765n 0
+ 765.2n 1 765.4n 0 765.6n 1 765.8n 0 766n 1 766.2n 0 766.4n 1 766.6n 0 766.8n 1 767n 0 767.2n
+ 1 767.4n 0 767.6n 1 767.8n 0 768n 1 768.2n 0 768.4n 1 768.6n 0 768.8n 1 769n 0 769.2n 1
+ 769.4n 0 769.6n 1 769.8n 0 770n 1 770.2n 0 770.4n 1 770.6n 0 770.8n 1 771n 0 771.2n 1 771.4n
+ 0 771.6n 1 771.8n 0 772n 1 772.2n 0 772.4n 1 772.6n 0 772.8n 1 773n 0 773.2n 1 773.4n 0
+ 773.6n 1 773.8n 0 774n 1 774.2n 0 774.4n 1 774.6n 0 774.8n 1 775n 0 {period} 0) r=0
redge edge 0 1meg

* The step and the decision instants are read from these waveforms by
* benches/quantizer_step.py. ia and ib are each comparator's output inverters, both low in
* reset, and one of them rises when the comparator decides.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 6.25u
let supply = v(vdd)
let sump = v(sump)
let sumn = v(sumn)
let thp = v(thp)
let thn = v(thn)
let ia2 = v(xcmp2.ia)
let ib2 = v(xcmp2.ib)
let ia1 = v(xcmp1.ia)
let ib1 = v(xcmp1.ib)
let ia0 = v(xcmp0.ia)
let ib0 = v(xcmp0.ib)
wrdata quantizer_waves.txt supply sump sumn thp thn ia2 ib2 ia1 ib1 ia0 ib0
.endc
.end

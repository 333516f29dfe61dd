thresholds of the three quantizer comparators through the summer, from an input staircase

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

* INPUT STAIRCASE AND OTA OUTPUT
* u steps once a cycle in phase 2 through a window around each threshold (-0.6, 0 and
* +0.6 V nominal), one window after the other. The steps and windows of each pass come from
* benches/blocks.py. w stays at vcm, so each comparator's threshold in u is its threshold in y.
vinp inp_drive 0 pwl(@STAIRCASE_P@)
vinn inn_drive 0 pwl(@STAIRCASE_N@)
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
* This source drives nothing. Its corners are breakpoints every 0.5 ns from 755.5 to 760 ns
* of each cycle, as in the loop deck; without them a step spanned the regeneration and
* ngspice stopped with 'timestep too small' at a latch edge at ss_cold.
vedge edge 0 pwl(0 0 755.5n 0 756n 1 756.5n 0 757n 1 757.5n 0 758n 1 758.5n 0 759n 1 759.5n 0
+ 760n 1 {period} 0) r=0
redge edge 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n @TSTOP@ 0 50n
let u = v(inp) - v(inn)
let dout0 = v(dout0)
let dout1 = v(dout1)
let dout2 = v(dout2)
wrdata staircase.txt u dout0 dout1 dout2
.endc
.end

Summer signal gain on the summing nodes

.param period=1562.5n

vdd vdd 0 {vdd}
vcm vcm_drive 0 0.6
rcm vcm_drive vcm 200

* CLOCKS
vp1 p1_drive 0 pulse(0 {vdd} 0 2n 2n 758n {period})
vp1b p1b_drive 0 pulse({vdd} 0 0 2n 2n 758n {period})
vp2 p2_drive 0 pulse(0 {vdd} 790n 2n 2n 748n {period})
vp2b p2b_drive 0 pulse({vdd} 0 790n 2n 2n 748n {period})
vp2e p2e_drive 0 pulse(0 {vdd} 790n 2n 2n 738n {period})
vp2eb p2eb_drive 0 pulse({vdd} 0 790n 2n 2n 738n {period})
rp1 p1_drive p1 200
rp1b p1b_drive p1b 200
rp2 p2_drive p2 200
rp2b p2b_drive p2b 200
rp2e p2e_drive p2e 200
rp2eb p2eb_drive p2eb 200

* INPUT AND OTA OUTPUT
* u is -0.3 V in cycle 0 and +0.3 V from cycle 1, w is 0 until cycle 2 and +0.2 V in it,
* both switched in phase 2.
vinp inp_drive 0 pwl(0 0.45 1000n 0.45 1002n 0.75)
vinn inn_drive 0 pwl(0 0.75 1000n 0.75 1002n 0.45)
voutp outp_drive 0 pwl(0 0.6 {period+1000n} 0.6 {period+1002n} 0.7)
voutn outn_drive 0 pwl(0 0.6 {period+1000n} 0.6 {period+1002n} 0.5)
rinp inp_drive inp 200
rinn inn_drive inn 200
routp outp_drive outp 200
routn outn_drive outn 200

xsum inp inn outp outn vcm sump sumn p1 p1b p2 p2b p2e p2eb vdd 0 summer

.ic v(sump)=0.6 v(sumn)=0.6 v(xsum.up)=0.6 v(xsum.un)=0.6 v(xsum.wp)=0.6 v(xsum.wn)=0.6

* Each cycle is read at 750 ns, 5 ns before the latch edge, with the tracking switches on.
.control
set num_threads=1
tran 1n 4687.5n
let y = v(sump) - v(sumn)
meas tran y0 find y at=750n
meas tran y1 find y at=2312.5n
meas tran y2 find y at=3875n
let g = (y1 - y0) / 0.6
let ratio = (y2 - y1) / 0.2 / g
echo "g = $&g"
echo "cw_cu = $&ratio"
.endc
.end

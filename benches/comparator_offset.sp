input offsets of the three quantizer comparators on the ladder, from input staircases

.param period=1562.5n

vdd vdd 0 {vdd}

* REFERENCES
vrefp vrefp_drive 0 1.05
vrefn vrefn_drive 0 0.15
rrefp vrefp_drive vrefp 200
rrefn vrefn_drive vrefn 200
xlad vrefp vrefn thp thn vcm_tap 0 ladder

* LATCH CLOCK
vlatch latch_drive 0 pulse(0 {vdd} 755n 2n 2n 743n {period})
rlatch latch_drive latch 200
xlatch_wire latch 0 cparasitic c=20f

* INPUT STAIRCASES
* Each level moves at 1530 ns, after the latch has fallen, and holds through the next
* decision. Every comparator has its own staircase around its own threshold, so the three
* windows run at once.
vsp0 sp0_drive 0 pwl(@STAIRCASE_P0@)
vsn0 sn0_drive 0 pwl(@STAIRCASE_N0@)
vsp1 sp1_drive 0 pwl(@STAIRCASE_P1@)
vsn1 sn1_drive 0 pwl(@STAIRCASE_N1@)
vsp2 sp2_drive 0 pwl(@STAIRCASE_P2@)
vsn2 sn2_drive 0 pwl(@STAIRCASE_N2@)
rsp0 sp0_drive sp0 200
rsn0 sn0_drive sn0 200
rsp1 sp1_drive sp1 200
rsn1 sn1_drive sn1 200
rsp2 sp2_drive sp2 200
rsn2 sn2_drive sn2 200
xwsp0 sp0 0 cparasitic c=20f
xwsn0 sn0 0 cparasitic c=20f
xwsp1 sp1 0 cparasitic c=20f
xwsn1 sn1 0 cparasitic c=20f
xwsp2 sp2 0 cparasitic c=20f
xwsn2 sn2 0 cparasitic c=20f

* COMPARATORS ON THE LADDER AS IN THE TOP
xcmp2 sp2 sn2 thp thn latch dout2 dout2b vdd 0 comparator
xcmp1 sp1 sn1 vcm_tap vcm_tap latch dout1 dout1b vdd 0 comparator
xcmp0 sp0 sn0 thn thp latch dout0 dout0b vdd 0 comparator
xwdout2 dout2 0 cparasitic c=10f
xwdout1 dout1 0 cparasitic c=10f
xwdout0 dout0 0 cparasitic c=10f

.ic v(dout2)=0 v(dout2b)={vdd} v(dout1)=0 v(dout1b)={vdd} v(dout0)=0 v(dout0b)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n @TSTOP@ 0 10n
let input0 = v(sp0) - v(sn0)
let input1 = v(sp1) - v(sn1)
let input2 = v(sp2) - v(sn2)
let upper = v(thp) - v(thn)
let lower = v(thn) - v(thp)
let dout0 = v(dout0) - v(dout0b)
let dout1 = v(dout1) - v(dout1b)
let dout2 = v(dout2) - v(dout2b)
wrdata staircase.txt input0 input1 input2 upper lower dout0 dout1 dout2
.endc
.end

input offsets of the three quantizer comparators on the ladder, from an input staircase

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

* INPUT STAIRCASE
* The level moves at 1530 ns, after the latch has fallen, and holds through the next decision.
vsp sp_drive 0 pwl(@STAIRCASE_P@)
vsn sn_drive 0 pwl(@STAIRCASE_N@)
rsp sp_drive sp 200
rsn sn_drive sn 200
xwsp sp 0 cparasitic c=20f
xwsn sn 0 cparasitic c=20f

* COMPARATORS AS IN THE TOP
xcmp2 sp sn thp thn latch dout2 dout2b vdd 0 comparator
xcmp1 sp sn vcm_tap vcm_tap latch dout1 dout1b vdd 0 comparator
xcmp0 sp sn thn thp latch dout0 dout0b vdd 0 comparator
xwdout2 dout2 0 cparasitic c=10f
xwdout1 dout1 0 cparasitic c=10f
xwdout0 dout0 0 cparasitic c=10f

.ic v(dout2)=0 v(dout2b)={vdd} v(dout1)=0 v(dout1b)={vdd} v(dout0)=0 v(dout0b)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n @TSTOP@ 0 10n
let input = v(sp) - v(sn)
let upper = v(thp) - v(thn)
let lower = v(thn) - v(thp)
let dout0 = v(dout0) - v(dout0b)
let dout1 = v(dout1) - v(dout1b)
let dout2 = v(dout2) - v(dout2b)
wrdata staircase.txt input upper lower dout0 dout1 dout2
.endc
.end

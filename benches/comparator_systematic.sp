systematic offset of one comparator in the upper connection, from an input staircase

.param period=1562.5n

vdd vdd 0 {vdd}

* REFERENCE TAPS
* Seen from a comparator, each outer tap of the ladder is 81 kohm to vrefp in parallel with
* 121 kohm to vrefn (48.5 kohm), with its 1.3 pF to ground.
vrp rp_drive 0 0.68725
vrn rn_drive 0 0.51275
rrp rp_drive rp 48.5k
rrn rn_drive rn 48.5k
xcrp rp 0 cap_cmim w=29.39u l=29.39u
xcrn rn 0 cap_cmim w=29.39u l=29.39u

* LATCH CLOCK
vlatch latch_drive 0 pulse(0 {vdd} 755n 2n 2n 743n {period})
rlatch latch_drive latch 200
xwlatch latch 0 cparasitic c=20f

* INPUT STAIRCASE
* Each level moves at 1530 ns, after the latch has fallen, and holds through the next decision.
vsp sp_drive 0 pwl(@STAIRCASE_P@)
vsn sn_drive 0 pwl(@STAIRCASE_N@)
rsp sp_drive sp 200
rsn sn_drive sn 200

* COMPARATOR AND ITS LOAD IN THE TOP
xdut sp sn rp rn latch q qb vdd 0 comparator
xwq q 0 cparasitic c=10f

.ic v(q)=0 v(qb)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n @TSTOP@ 0 10n
let input = v(sp) - v(sn)
let reference = v(rp) - v(rn)
let decision = v(q) - v(qb)
wrdata staircase.txt input reference decision
.endc
.end

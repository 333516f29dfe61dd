comparator input offset from a two-pass ramp

.param period=1562.5n
.param start=-120m stop=120m cycles=60

vdd vdd 0 {vdd}

* LATCH CLOCK
vlatch latch_drive 0 pulse(0 {vdd} 755n 2n 2n 743n {period})
rlatch latch_drive latch 200
xlatch_wire latch 0 cparasitic c=20f

* INPUT RAMP AND REFERENCE
vsp sp_drive 0 pwl(0 {0.6+start/2} {cycles*period} {0.6+stop/2})
vsn sn_drive 0 pwl(0 {0.6-start/2} {cycles*period} {0.6-stop/2})
rsp sp_drive sp 200
rsn sn_drive sn 200
vref ref_drive 0 0.6
rref ref_drive ref 200
xcref ref 0 cap_cmim w=17u l=17u

xdut sp sn ref ref latch q qb vdd 0 comparator
xcq q 0 cparasitic c=5f
xcqb qb 0 cparasitic c=5f

.control
set num_threads=1

* COARSE PASS, 4 MV A CYCLE
* The flip time picks the first latch edge with q high. The offset is taken half a step
* below the input at that edge. A run that starts high or never flips prints nothing.
setplot const
let coarse_flip = -1
let coarse_first = 1
let fine_flip = -1
let fine_first = 1
tran 20n 93.75u 0 10n
let dq = v(q) - v(qb)
meas tran coarse_first find dq at=790n
meas tran coarse_flip when dq=0 rise=1 td=790n
let edge = floor((coarse_flip - 755n)/1562.5n)
let slope = 240m/93.75u
let coarse = -120m + slope*(755n + (edge - 0.5)*1562.5n)
let coarse_ok = (coarse_first lt 0) and (coarse_flip gt 0)
set coarse_good = $&coarse_ok

* FINE PASS, 0.25 MV A CYCLE
let lo = coarse - 8m
let hi = coarse + 8m
set low = $&lo
set high = $&hi
alterparam start = $low
alterparam stop = $high
alterparam cycles = 64
reset
tran 20n 100u 0 10n
let dq = v(q) - v(qb)
meas tran fine_first find dq at=790n
meas tran fine_flip when dq=0 rise=1 td=790n
let edge = floor((fine_flip - 755n)/1562.5n)
let slope = 16m/100u
let offset = 1000*($low + slope*(755n + (edge - 0.5)*1562.5n))
let good = $coarse_good and (fine_first lt 0) and (fine_flip gt 0)

if good
  echo "offset_mv = $&offset"
end
.endc
.end

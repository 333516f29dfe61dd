comparator threshold shift with the timing of the other two comparators' decisions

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
* Two cycles from the reset state, the decision read in the second. The first latch edge
* leaves the summing node and the comparators as every later cycle finds them, and a single
* cycle put an outer threshold 2.4 mV away from a 70-cycle ramp. Each comparator has its own
* latch source, so that the other two can latch 20 ns late.
vp1 p1_drive 0 pulse(0 {vdd} 0 2n 2n 758n {period})
vp1b p1b_drive 0 pulse({vdd} 0 0 2n 2n 758n {period})
vp2 p2_drive 0 pulse(0 {vdd} 790n 2n 2n 748n {period})
vp2b p2b_drive 0 pulse({vdd} 0 790n 2n 2n 748n {period})
vp2e p2e_drive 0 pulse(0 {vdd} 790n 2n 2n 738n {period})
vp2eb p2eb_drive 0 pulse({vdd} 0 790n 2n 2n 738n {period})
vlatch0 latch0_drive 0 pulse(0 {vdd} 755n 2n 2n 743n {period})
vlatch1 latch1_drive 0 pulse(0 {vdd} 755n 2n 2n 743n {period})
vlatch2 latch2_drive 0 pulse(0 {vdd} 755n 2n 2n 743n {period})
rp1 p1_drive p1 200
rp1b p1b_drive p1b 200
rp2 p2_drive p2 200
rp2b p2b_drive p2b 200
rp2e p2e_drive p2e 200
rp2eb p2eb_drive p2eb 200
rlatch0 latch0_drive latch0 200
rlatch1 latch1_drive latch1 200
rlatch2 latch2_drive latch2 200
xwlatch0 latch0 0 cparasitic c=7f
xwlatch1 latch1 0 cparasitic c=7f
xwlatch2 latch2 0 cparasitic c=7f

* TIME POINTS
* Every 0.5 ns while the comparators integrate and regenerate, in both cycles
vgrid grid 0 pwl(0 0 755n 0 755.5n 1m 756n 0 756.5n 1m 757n 0 757.5n 1m 758n 0 758.5n 1m
+ 759n 0 759.5n 1m 760n 0 775n 0 775.5n 1m 776n 0 776.5n 1m 777n 0 777.5n 1m 778n 0
+ 778.5n 1m 779n 0 779.5n 1m 780n 0 2317.5n 0 2318n 1m 2318.5n 0 2319n 1m 2319.5n 0 2320n 1m
+ 2320.5n 0 2321n 1m 2321.5n 0 2322n 1m 2322.5n 0 2337.5n 0 2338n 1m 2338.5n 0 2339n 1m
+ 2339.5n 0 2340n 1m 2340.5n 0 2341n 1m 2341.5n 0 2342n 1m 2342.5n 0)
rgrid grid 0 1k

* INPUT AND OTA OUTPUT
vinp inp_drive 0 0.6
vinn inn_drive 0 0.6
rinp inp_drive inp 200
rinn inn_drive inn 200
voutp outp_drive 0 0.6
voutn outn_drive 0 0.6
routp outp_drive outp 200
routn outn_drive outn 200

* QUANTIZER
xsum inp inn outp outn vcm sump sumn p1 p1b p2 p2b p2e p2eb vdd 0 summer
xlad vrefp vrefn thp thn vcm_tap 0 ladder
xcmp2 sump sumn thp thn latch2 dout2 dout2b vdd 0 comparator
xcmp1 sump sumn vcm_tap vcm_tap latch1 dout1 dout1b vdd 0 comparator
xcmp0 sump sumn thn thp latch0 dout0 dout0b vdd 0 comparator
xload2 dout2 0 cparasitic c=15f
xload1 dout1 0 cparasitic c=15f
xload0 dout0 0 cparasitic c=15f

.ic v(sump)=0.6 v(sumn)=0.6 v(xsum.up)=0.6 v(xsum.un)=0.6 v(xsum.wp)=0.6 v(xsum.wn)=0.6
.ic v(dout2)=0 v(dout2b)={vdd} v(dout1)=0 v(dout1b)={vdd} v(dout0)=0 v(dout0b)={vdd}

.control
set num_threads=1
setplot const
let supply = @vdd[dc]
set rail = $&supply
let nominal = vector(3)
let nominal[0] = -0.6
let nominal[1] = 0
let nominal[2] = 0.6

* BISECTION
* Each comparator in turn, first with all three latching at 755 ns (cases 0 to 2) and then with
* the other two at 775 ns (cases 3 to 5). The late latches still fall at 1500 ns, because a
* later fall leaves their gate charge on the summing node after p2e opens at 1530 ns.
* u is bisected seven times over 44.8 mV around the nominal threshold, so the last bracket is
* 0.1 mV of y. The outer taps stand 175.0 mV apart while the loaded summer gives 0.6 V of u
* about 172.7 mV of y, so the outer thresholds sit 2 to 3 mV of y from nominal, and a
* threshold more than 6.4 mV of y from nominal is never bracketed and fails the bench.
* Each trial prints u, y = sump - sumn at 754 ns of the second cycle and the decision, read
* at 774 ns, before the late latch edge and the dec edge at 775 ns that registers it. The
* threshold is bracketed in u and carried to y along the summer's line (thresholds.py).
let case = 0
while case lt 6
  let k = case % 3
  let late = floor(case/3)
  alter @vlatch0[pulse] = [ 0 $rail 755n 2n 2n 743n 1562.5n ]
  alter @vlatch1[pulse] = [ 0 $rail 755n 2n 2n 743n 1562.5n ]
  alter @vlatch2[pulse] = [ 0 $rail 755n 2n 2n 743n 1562.5n ]
  if (late gt 0) and (k ne 0)
    alter @vlatch0[pulse] = [ 0 $rail 775n 2n 2n 723n 1562.5n ]
  end
  if (late gt 0) and (k ne 1)
    alter @vlatch1[pulse] = [ 0 $rail 775n 2n 2n 723n 1562.5n ]
  end
  if (late gt 0) and (k ne 2)
    alter @vlatch2[pulse] = [ 0 $rail 775n 2n 2n 723n 1562.5n ]
  end

  let low = nominal[k] - 22.4m
  let high = nominal[k] + 22.4m
  let step = 0
  while step lt 7
    let u = (low + high)/2
    let plus = 0.6 + u/2
    let minus = 0.6 - u/2
    alter vinp = $&plus
    alter vinn = $&minus
    tran 0.5n 2342.5n 0 10n
    let dq = v(dout0) - v(dout0b)
    if k eq 1
      let dq = v(dout1) - v(dout1b)
    end
    if k eq 2
      let dq = v(dout2) - v(dout2b)
    end
    let ydiff = v(sump) - v(sumn)
    meas tran decision find dq at=2336.5n
    meas tran y find ydiff at=2316.5n
    set decided = $&decision
    set sampled = $&y
    destroy all
    setplot const
    echo "trial $&case $&u $sampled $decided"
    let decision = $decided
    if decision gt 0
      let high = u
    else
      let low = u
    end
    let step = step + 1
  end
  let case = case + 1
end
.endc
.end

OTA start-up from a supply ramp in the whole modulator with the clocks running
.include $ROOT/cells/whasel.spice

* SUPPLY, REFERENCES AND BIAS
* The supply ramps over 10 us and the references, vcm and ibias follow it.
vsup vdd 0 pwl(0 0 10u {vdd})
bvrp vrps 0 v = min(1.05, 0.875*v(vdd))
bvrn vrns 0 v = min(0.15, 0.125*v(vdd))
bvcm vcms 0 v = min(0.6, 0.5*v(vdd))
rrp vrps vrefp 50
rrn vrns vrefn 50
rcm vcms vcm 50
bib vdd ibias i = 1u*min(1, v(vdd)/{vdd})

* CLOCKS
* The bench phases swing with the supply, 2 ns edges through 200 ohm. rst_n is released
* at 14050 ns, in the gap after phi2, once two whole cycles have run at the final supply.
vph1 ph1 0 pulse(0 1 0 2n 2n 758n 1562.5n)
vph1e ph1e 0 pulse(0 1 0 2n 2n 748n 1562.5n)
vph2 ph2 0 pulse(0 1 790n 2n 2n 748n 1562.5n)
vph2e ph2e 0 pulse(0 1 790n 2n 2n 738n 1562.5n)
vev ev 0 pulse(1 0 1550n 2n 2n 1560.5n 3125n)
vrel rel 0 pwl(0 0 14.05u 0 14.052u 1)
bphi1 phi1s 0 v = v(vdd)*v(ph1)
bphi1e phi1es 0 v = v(vdd)*v(ph1e)
bphi2 phi2s 0 v = v(vdd)*v(ph2)
bphi2e phi2es 0 v = v(vdd)*v(ph2e)
beven evens 0 v = v(vdd)*v(ev)
brst rsts 0 v = v(vdd)*v(rel)
rphi1 phi1s phi1 200
rphi1e phi1es phi1e 200
rphi2 phi2s phi2 200
rphi2e phi2es phi2e 200
reven evens even 200
rrst rsts rst_n 200

* STATIC INPUTS
* Start-up concerns the OTA's common mode, so the comparators stay in reset and the DAC
* holds one code (one element high): no logic acts in this run.
rlatch 0 latch 200
rdec 0 dec 200
rsel0 vdd sel0 200
rsel1 0 sel1 200
rsel2 0 sel2 200
rseld0 vdd seld0 200
rseld1 0 seld1 200
rseld2 0 seld2 200
rfirst 0 first 200
rten 0 test_en 200
rtsel 0 test_sel 200
rinp vcm inp 200
rinn vcm inn 200

xdut vdd 0 inp inn vrefp vrefn vcm ibias phi1 phi1e phi2 phi2e latch dec even rst_n
+ test_en test_sel atest dout0 dout1 dout2 sel0 sel1 sel2 seld0 seld1 seld2 first dwa_clk dwa_dec whasel
cpad atest 0 2p
rpad atest 0 10meg

* The comparators make no decision here, so the run takes the loop's trapezoidal
* integration at reltol 1e-3, about five times faster than gear at 1e-4.
.option method=trap reltol=1e-3
.ic v(vdd)=0
.save v(xdut.outp) v(xdut.outn) v(vcm)
.control
tran 2n 62.5u 0 10n uic

* SETTLING
* The common mode is read where it has settled in each phase, at the end of phi1 and of
* phi2, because the switch edges kick it by more than 30 mV for a few ns. The count
* starts when the supply is final (10 us) and ends with the last cycle that has a sample
* outside 30 mV of vcm. A run that ends outside the band reports 999.
let cmoffset = abs(0.5*(v(xdut.outp) + v(xdut.outn)) - v(vcm))
let cycles = 0
let worst = 0
let k = 6
while k < 39
  let t1 = k*1562.5e-9 + 745e-9
  let t2 = k*1562.5e-9 + 1525e-9
  meas tran s1 find cmoffset at=$&t1
  meas tran s2 find cmoffset at=$&t2
  let s = s1
  if s2 gt s1
    let s = s2
  end
  if s ge 0.03
    let cycles = k - 5
  end
  if (k gt 35) & (s gt worst)
    let worst = s
  end
  let k = k + 1
end
if worst ge 0.03
  let cycles = 999
end
let worst_mv = worst*1000
echo "cm_offset_end_mv = $&worst_mv"
echo "settle_cycles = $&cycles"
.endc
.end

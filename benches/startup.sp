OTA start-up from a supply ramp in the whole modulator, clocks running and loop closed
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

* LATCH AND DEC
vlat lt 0 pulse(0 1 755n 2n 2n 743n 1562.5n)
vdc dc 0 pulse(0 1 775n 2n 2n 763n 1562.5n)
blatch latchs 0 v = v(vdd)*v(lt)
bdec decs 0 v = v(vdd)*v(dc)
rlatch latchs latch 200
rdec decs dec 200

* DECISION REGISTERS
* The loop is closed through the comparators so that the resonator stays in its linear
* range. With one DAC code held, the open resonator integrated it until the outputs sat at
* the rails, whose midpoint is 45 mV above vcm at 1.32 V. Bench-side track-and-holds stand
* in for the DWA, whose rotation has no bearing on the common mode: sel takes the
* thermometer code in a window after dec rises, and seld takes sel after phi1 rises.
.model window sw vt=0.5 vh=0.1 ron=1k roff=1e12
vwdec wdec 0 pulse(0 1 778n 1n 1n 2n 1562.5n)
vwclk wclk 0 pulse(0 1 1n 1n 1n 2n 1562.5n)
bd0 d0 0 v = v(therm0)
bd1 d1 0 v = v(therm1)
bd2 d2 0 v = v(therm2)
sh0 d0 h0 wdec 0 window
sh1 d1 h1 wdec 0 window
sh2 d2 h2 wdec 0 window
ch0 h0 0 100f
ch1 h1 0 100f
ch2 h2 0 100f
bk0 k0 0 v = v(h0)
bk1 k1 0 v = v(h1)
bk2 k2 0 v = v(h2)
shd0 k0 hd0 wclk 0 window
shd1 k1 hd1 wclk 0 window
shd2 k2 hd2 wclk 0 window
chd0 hd0 0 100f
chd1 hd1 0 100f
chd2 hd2 0 100f
bsel0 sel0s 0 v = 0.5*v(vdd)*(1 + tanh(50*(v(h0) - 0.5*v(vdd))))
bsel1 sel1s 0 v = 0.5*v(vdd)*(1 + tanh(50*(v(h1) - 0.5*v(vdd))))
bsel2 sel2s 0 v = 0.5*v(vdd)*(1 + tanh(50*(v(h2) - 0.5*v(vdd))))
bseld0 seld0s 0 v = 0.5*v(vdd)*(1 + tanh(50*(v(hd0) - 0.5*v(vdd))))
bseld1 seld1s 0 v = 0.5*v(vdd)*(1 + tanh(50*(v(hd1) - 0.5*v(vdd))))
bseld2 seld2s 0 v = 0.5*v(vdd)*(1 + tanh(50*(v(hd2) - 0.5*v(vdd))))
rsel0 sel0s sel0 200
rsel1 sel1s sel1 200
rsel2 sel2s sel2 200
rseld0 seld0s seld0 200
rseld1 seld1s seld1 200
rseld2 seld2s seld2 200

* The first Cs2 transfer after release carries no charge: first is held until the second
* phi1 edge after release, as the DWA does.
vfst fst 0 pwl(0 1 15626n 1 15628n 0)
bfirst firsts 0 v = v(vdd)*v(fst)
rfirst firsts first 200

* STATIC INPUTS
rten 0 test_en 200
rtsel 0 test_sel 200
rinp vcm inp 200
rinn vcm inn 200

xdut vdd 0 inp inn vrefp vrefn vcm ibias phi1 phi1e phi2 phi2e latch dec even rst_n
+ test_en test_sel atest therm0 therm1 therm2 sel0 sel1 sel2 seld0 seld1 seld2 first dwa_clk dwa_dec whasel
cpad atest 0 2p
rpad atest 0 10meg

* Start-up needs no accurate decision, so the run takes trapezoidal integration at
* reltol 1e-3, about five times faster than gear at 1e-4.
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

OTA start-up from a supply ramp in its switched-capacitor loop with the clocks running

* SUPPLY AND REFERENCES
* The supply ramps over 10 us and vcm, ibias and the clock levels follow it.
vsup vdd 0 pwl(0 0 10u {vdd})
bvcm vcms 0 v = min(0.6, 0.5*v(vdd))
rvcm vcms vcm 200
bib 0 ibias i = 1u*min(1, v(vdd)/{vdd})

* CLOCKS
vph1 ph1 0 pulse(0 1 0 2n 2n 758n 1562.5n)
vph2 ph2 0 pulse(0 1 790n 2n 2n 748n 1562.5n)
bp1 p1s 0 v = v(vdd)*v(ph1)
bp1b p1bs 0 v = v(vdd)*(1 - v(ph1))
bp2 p2s 0 v = v(vdd)*v(ph2)
bp2b p2bs 0 v = v(vdd)*(1 - v(ph2))
rp1 p1s p1 200
rp1b p1bs p1b 200
rp2 p2s p2 200
rp2b p2bs p2b 200

xdut gn gp outp outn vcm ibias p1 p1b p2 p2b vdd 0 ota

* RESONATOR
* Kit capacitors and switches in the phase connections of the resonator, with no reset.
* Cf1 transfers crossed and Cf2 straight, so the differential state only holds and the
* run shows the common-mode settling. Cs1 and Cs2 are lumped with the input at vcm. Cw
* samples in phase 1 and floats in phase 2.
.subckt resonatorhalf out g gx vcm p1 p2 vss
xci g out cap_cmim w=44.72u l=44.72u
xcf1 t1 b1 cap_cmim w=44.72u l=44.72u
xs1a t1 p1 vcm vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1b t1 p2 gx vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1c b1 p1 out vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1d b1 p2 vcm vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcf2 t2 b2 cap_cmim w=44.72u l=44.72u
xs2a t2 p1 vcm vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2b t2 p2 g vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2c b2 p1 out vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2d b2 p2 vcm vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcs ts vcm cap_cmim w=43.44u l=43.44u
xs3a ts p1 vcm vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs3b ts p2 g vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcw vcm bw cap_cmim w=20u l=20u
xs4 bw p1 out vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb1 b1 vss cparasitic c=45f
xpb2 b2 vss cparasitic c=45f
xpbw bw vss cparasitic c=10f
xpo out vss cparasitic c=75f
xpg g vss cparasitic c=60f
.ends resonatorhalf
xhalfp outp gp gn vcm p1 p2 0 resonatorhalf
xhalfn outn gn gp vcm p1 p2 0 resonatorhalf

* TEST MUX AND PAD
xmux outp outn 0 0 atest vdd 0 testmux
cpad atest 0 2p
rpad atest 0 10meg

.save v(outp) v(outn) v(vcm)
.control
set num_threads=1
tran 2n 90u 0 5n

* SETTLING
* The count starts when the supply is final (10 us) and ends at the last exit of the
* output common mode from the 30 mV band, edge kicks included. A run that ends outside
* the band reports 999.
let cmoffset = abs(0.5*(v(outp) + v(outn)) - v(vcm))
meas tran tlast when cmoffset=0.03 cross=last
meas tran offsetend find cmoffset at=90u
let cycles = 0
if tlast gt 10u
  let cycles = ceil((tlast - 10u)/1562.5n)
end
if offsetend ge 0.03
  let cycles = 999
end
let offsetend_mv = offsetend*1000
echo "cm_offset_end_mv = $&offsetend_mv"
echo "settle_cycles = $&cycles"
.endc
.end

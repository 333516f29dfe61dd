.subckt summer inp inn outp outn vcm sump sumn p1 p1b p2 p2b p2e p2eb vdd vss

* SUMMING CAPACITORS
xcup sump up cap_cmim w=26.78u l=26.78u        ; Cu 1.08 pF, so the comparators' gate charge takes under 3 % of the step
xcun sumn un cap_cmim w=26.78u l=26.78u
xcwp sump wp cap_cmim w=41.35u l=41.35u        ; Cw = Cu/0.42 = 2.57 pF, perimeter included
xcwn sumn wn cap_cmim w=41.35u l=41.35u

* BOTTOM-PLATE RESERVOIRS
* The comparators draw their gate charge within a nanosecond of the latch edge, far faster
* than the tracking switches can deliver it, so without these the summing node sags by half
* the signal before the decision. They do not enter g.
xkup up vss cap_cmim w=51.59u l=51.59u         ; 4 pF
xkun un vss cap_cmim w=51.59u l=51.59u
xkwp wp vss cap_cmim w=51.59u l=51.59u
xkwn wn vss cap_cmim w=51.59u l=51.59u

* WIRE LOADS
xpup up vss cparasitic c=30f                   ; bottom plates and their routes
xpun un vss cparasitic c=30f
xpwp wp vss cparasitic c=60f
xpwn wn vss cparasitic c=60f
xptp sump vss cparasitic c=30f                 ; top plates and 180 um of route to three comparators
xptn sumn vss cparasitic c=30f

* TRACKING IN P1
xt1n inp p1 up vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u         ; 6 kohm at mid-rail, ss_cold, settles 5.5 pF in 0.75 us
xt1p inp p1b up vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xt2n inn p1 un vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xt2p inn p1b un vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xt3n outp p1 wp vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xt3p outp p1b wp vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xt4n outn p1 wn vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xt4p outn p1b wn vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* BOTTOM PLATES TO VCM IN P2
xb1n vcm p2 up vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u         ; same as tracking
xb1p vcm p2b up vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xb2n vcm p2 un vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xb2p vcm p2b un vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xb3n vcm p2 wp vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xb3p vcm p2b wp vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xb4n vcm p2 wn vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xb4p vcm p2b wn vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* TOP PLATES TO VCM IN P2E
* The comparators release their gate charge when the latch falls at 1500 ns, and this
* switch must return it to vcm before p2e opens 30 ns later.
xr1n vcm p2e sump vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; about 6 kohm, 15 ns on the top plate at ss_cold
xr1p vcm p2eb sump vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr2n vcm p2e sumn vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr2p vcm p2eb sumn vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends summer

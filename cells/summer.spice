.subckt summer inp inn outp outn vcm sump sumn p1 p1b p2 p2b p2e p2eb vdd vss

* SUMMING CAPACITORS
xcup sump up cap_cmim w=15.44u l=15.44u        ; Cu 360 fF, so the gates and route keep Cpar at 0.14 Cu
xcun sumn un cap_cmim w=15.44u l=15.44u
xcwp sump wp cap_cmim w=23.85u l=23.85u        ; Cw = Cu/0.42 = 857 fF, perimeter included
xcwn sumn wn cap_cmim w=23.85u l=23.85u

* BOTTOM-PLATE RESERVOIRS
* The comparators draw their kickback charge within a nanosecond, far faster than the
* tracking switches can deliver it, so without these the summing node sags by half the
* signal at the decision. With them it compresses like the decoupled ladder taps and the
* thresholds stay on the ladder. They do not enter g.
xkup up vss cap_cmim w=25.8u l=25.8u           ; 1 pF, balances the ladder tap capacitors
xkun un vss cap_cmim w=25.8u l=25.8u
xkwp wp vss cap_cmim w=25.8u l=25.8u
xkwn wn vss cap_cmim w=25.8u l=25.8u

* WIRE LOADS
xpup up vss cparasitic c=15f                   ; bottom plates and their routes
xpun un vss cparasitic c=15f
xpwp wp vss cparasitic c=35f
xpwn wn vss cparasitic c=35f
xptp sump vss cparasitic c=20f                 ; top plates and 120 um of route to three comparators
xptn sumn vss cparasitic c=20f

* TRACKING IN P1
xt1n inp p1 up vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; 25 kohm at mid-rail, ss_cold, settles 1.3 pF in 0.75 us
xt1p inp p1b up vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt2n inn p1 un vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt2p inn p1b un vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt3n outp p1 wp vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt3p outp p1b wp vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt4n outn p1 wn vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt4p outn p1b wn vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BOTTOM PLATES TO VCM IN P2
xb1n vcm p2 up vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; same as tracking
xb1p vcm p2b up vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb2n vcm p2 un vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb2p vcm p2b un vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb3n vcm p2 wp vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb3p vcm p2b wp vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb4n vcm p2 wn vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb4p vcm p2b wn vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TOP PLATES TO VCM IN P2E
* The comparators release their gate charge when the latch falls at 1500 ns, and this
* switch must return it to vcm before p2e opens 30 ns later.
xr1n vcm p2e sump vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; about 12 kohm, 8 ns on the top plate at ss_cold
xr1p vcm p2eb sump vdd sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr2n vcm p2e sumn vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr2p vcm p2eb sumn vdd sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends summer

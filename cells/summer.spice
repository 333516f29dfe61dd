.subckt summer inp inn outp outn vcm sump sumn p1 p1b p2 p2b p2e p2eb vdd vss

* SUMMING CAPACITORS
* One unit of 135 fF builds every capacitor. Cu is eight units (1.08 pF), so the comparators'
* gate charge takes under 3 % of the step, and Cw nineteen (2.57 pF), so Cw/Cu = 2.375
* against 1/b' = 2.381. The layout places both sides in common centroid.
xcup0 sump up cap_cmim w=9.44u l=9.44u
xcup1 sump up cap_cmim w=9.44u l=9.44u
xcup2 sump up cap_cmim w=9.44u l=9.44u
xcup3 sump up cap_cmim w=9.44u l=9.44u
xcup4 sump up cap_cmim w=9.44u l=9.44u
xcup5 sump up cap_cmim w=9.44u l=9.44u
xcup6 sump up cap_cmim w=9.44u l=9.44u
xcup7 sump up cap_cmim w=9.44u l=9.44u

xcun0 sumn un cap_cmim w=9.44u l=9.44u
xcun1 sumn un cap_cmim w=9.44u l=9.44u
xcun2 sumn un cap_cmim w=9.44u l=9.44u
xcun3 sumn un cap_cmim w=9.44u l=9.44u
xcun4 sumn un cap_cmim w=9.44u l=9.44u
xcun5 sumn un cap_cmim w=9.44u l=9.44u
xcun6 sumn un cap_cmim w=9.44u l=9.44u
xcun7 sumn un cap_cmim w=9.44u l=9.44u

xcwp0 sump wp cap_cmim w=9.44u l=9.44u
xcwp1 sump wp cap_cmim w=9.44u l=9.44u
xcwp2 sump wp cap_cmim w=9.44u l=9.44u
xcwp3 sump wp cap_cmim w=9.44u l=9.44u
xcwp4 sump wp cap_cmim w=9.44u l=9.44u
xcwp5 sump wp cap_cmim w=9.44u l=9.44u
xcwp6 sump wp cap_cmim w=9.44u l=9.44u
xcwp7 sump wp cap_cmim w=9.44u l=9.44u
xcwp8 sump wp cap_cmim w=9.44u l=9.44u
xcwp9 sump wp cap_cmim w=9.44u l=9.44u
xcwp10 sump wp cap_cmim w=9.44u l=9.44u
xcwp11 sump wp cap_cmim w=9.44u l=9.44u
xcwp12 sump wp cap_cmim w=9.44u l=9.44u
xcwp13 sump wp cap_cmim w=9.44u l=9.44u
xcwp14 sump wp cap_cmim w=9.44u l=9.44u
xcwp15 sump wp cap_cmim w=9.44u l=9.44u
xcwp16 sump wp cap_cmim w=9.44u l=9.44u
xcwp17 sump wp cap_cmim w=9.44u l=9.44u
xcwp18 sump wp cap_cmim w=9.44u l=9.44u

xcwn0 sumn wn cap_cmim w=9.44u l=9.44u
xcwn1 sumn wn cap_cmim w=9.44u l=9.44u
xcwn2 sumn wn cap_cmim w=9.44u l=9.44u
xcwn3 sumn wn cap_cmim w=9.44u l=9.44u
xcwn4 sumn wn cap_cmim w=9.44u l=9.44u
xcwn5 sumn wn cap_cmim w=9.44u l=9.44u
xcwn6 sumn wn cap_cmim w=9.44u l=9.44u
xcwn7 sumn wn cap_cmim w=9.44u l=9.44u
xcwn8 sumn wn cap_cmim w=9.44u l=9.44u
xcwn9 sumn wn cap_cmim w=9.44u l=9.44u
xcwn10 sumn wn cap_cmim w=9.44u l=9.44u
xcwn11 sumn wn cap_cmim w=9.44u l=9.44u
xcwn12 sumn wn cap_cmim w=9.44u l=9.44u
xcwn13 sumn wn cap_cmim w=9.44u l=9.44u
xcwn14 sumn wn cap_cmim w=9.44u l=9.44u
xcwn15 sumn wn cap_cmim w=9.44u l=9.44u
xcwn16 sumn wn cap_cmim w=9.44u l=9.44u
xcwn17 sumn wn cap_cmim w=9.44u l=9.44u
xcwn18 sumn wn cap_cmim w=9.44u l=9.44u

* BOTTOM-PLATE RESERVOIRS
* The comparators draw their gate charge within a nanosecond of the latch edge, far faster
* than the tracking switches can deliver it, so without these the summing node sags by half
* the signal before the decision. They do not enter g. Thirty units each (4.06 pF).
xkup0 up vss cap_cmim w=9.44u l=9.44u
xkup1 up vss cap_cmim w=9.44u l=9.44u
xkup2 up vss cap_cmim w=9.44u l=9.44u
xkup3 up vss cap_cmim w=9.44u l=9.44u
xkup4 up vss cap_cmim w=9.44u l=9.44u
xkup5 up vss cap_cmim w=9.44u l=9.44u
xkup6 up vss cap_cmim w=9.44u l=9.44u
xkup7 up vss cap_cmim w=9.44u l=9.44u
xkup8 up vss cap_cmim w=9.44u l=9.44u
xkup9 up vss cap_cmim w=9.44u l=9.44u
xkup10 up vss cap_cmim w=9.44u l=9.44u
xkup11 up vss cap_cmim w=9.44u l=9.44u
xkup12 up vss cap_cmim w=9.44u l=9.44u
xkup13 up vss cap_cmim w=9.44u l=9.44u
xkup14 up vss cap_cmim w=9.44u l=9.44u
xkup15 up vss cap_cmim w=9.44u l=9.44u
xkup16 up vss cap_cmim w=9.44u l=9.44u
xkup17 up vss cap_cmim w=9.44u l=9.44u
xkup18 up vss cap_cmim w=9.44u l=9.44u
xkup19 up vss cap_cmim w=9.44u l=9.44u
xkup20 up vss cap_cmim w=9.44u l=9.44u
xkup21 up vss cap_cmim w=9.44u l=9.44u
xkup22 up vss cap_cmim w=9.44u l=9.44u
xkup23 up vss cap_cmim w=9.44u l=9.44u
xkup24 up vss cap_cmim w=9.44u l=9.44u
xkup25 up vss cap_cmim w=9.44u l=9.44u
xkup26 up vss cap_cmim w=9.44u l=9.44u
xkup27 up vss cap_cmim w=9.44u l=9.44u
xkup28 up vss cap_cmim w=9.44u l=9.44u
xkup29 up vss cap_cmim w=9.44u l=9.44u

xkun0 un vss cap_cmim w=9.44u l=9.44u
xkun1 un vss cap_cmim w=9.44u l=9.44u
xkun2 un vss cap_cmim w=9.44u l=9.44u
xkun3 un vss cap_cmim w=9.44u l=9.44u
xkun4 un vss cap_cmim w=9.44u l=9.44u
xkun5 un vss cap_cmim w=9.44u l=9.44u
xkun6 un vss cap_cmim w=9.44u l=9.44u
xkun7 un vss cap_cmim w=9.44u l=9.44u
xkun8 un vss cap_cmim w=9.44u l=9.44u
xkun9 un vss cap_cmim w=9.44u l=9.44u
xkun10 un vss cap_cmim w=9.44u l=9.44u
xkun11 un vss cap_cmim w=9.44u l=9.44u
xkun12 un vss cap_cmim w=9.44u l=9.44u
xkun13 un vss cap_cmim w=9.44u l=9.44u
xkun14 un vss cap_cmim w=9.44u l=9.44u
xkun15 un vss cap_cmim w=9.44u l=9.44u
xkun16 un vss cap_cmim w=9.44u l=9.44u
xkun17 un vss cap_cmim w=9.44u l=9.44u
xkun18 un vss cap_cmim w=9.44u l=9.44u
xkun19 un vss cap_cmim w=9.44u l=9.44u
xkun20 un vss cap_cmim w=9.44u l=9.44u
xkun21 un vss cap_cmim w=9.44u l=9.44u
xkun22 un vss cap_cmim w=9.44u l=9.44u
xkun23 un vss cap_cmim w=9.44u l=9.44u
xkun24 un vss cap_cmim w=9.44u l=9.44u
xkun25 un vss cap_cmim w=9.44u l=9.44u
xkun26 un vss cap_cmim w=9.44u l=9.44u
xkun27 un vss cap_cmim w=9.44u l=9.44u
xkun28 un vss cap_cmim w=9.44u l=9.44u
xkun29 un vss cap_cmim w=9.44u l=9.44u

xkwp0 wp vss cap_cmim w=9.44u l=9.44u
xkwp1 wp vss cap_cmim w=9.44u l=9.44u
xkwp2 wp vss cap_cmim w=9.44u l=9.44u
xkwp3 wp vss cap_cmim w=9.44u l=9.44u
xkwp4 wp vss cap_cmim w=9.44u l=9.44u
xkwp5 wp vss cap_cmim w=9.44u l=9.44u
xkwp6 wp vss cap_cmim w=9.44u l=9.44u
xkwp7 wp vss cap_cmim w=9.44u l=9.44u
xkwp8 wp vss cap_cmim w=9.44u l=9.44u
xkwp9 wp vss cap_cmim w=9.44u l=9.44u
xkwp10 wp vss cap_cmim w=9.44u l=9.44u
xkwp11 wp vss cap_cmim w=9.44u l=9.44u
xkwp12 wp vss cap_cmim w=9.44u l=9.44u
xkwp13 wp vss cap_cmim w=9.44u l=9.44u
xkwp14 wp vss cap_cmim w=9.44u l=9.44u
xkwp15 wp vss cap_cmim w=9.44u l=9.44u
xkwp16 wp vss cap_cmim w=9.44u l=9.44u
xkwp17 wp vss cap_cmim w=9.44u l=9.44u
xkwp18 wp vss cap_cmim w=9.44u l=9.44u
xkwp19 wp vss cap_cmim w=9.44u l=9.44u
xkwp20 wp vss cap_cmim w=9.44u l=9.44u
xkwp21 wp vss cap_cmim w=9.44u l=9.44u
xkwp22 wp vss cap_cmim w=9.44u l=9.44u
xkwp23 wp vss cap_cmim w=9.44u l=9.44u
xkwp24 wp vss cap_cmim w=9.44u l=9.44u
xkwp25 wp vss cap_cmim w=9.44u l=9.44u
xkwp26 wp vss cap_cmim w=9.44u l=9.44u
xkwp27 wp vss cap_cmim w=9.44u l=9.44u
xkwp28 wp vss cap_cmim w=9.44u l=9.44u
xkwp29 wp vss cap_cmim w=9.44u l=9.44u

xkwn0 wn vss cap_cmim w=9.44u l=9.44u
xkwn1 wn vss cap_cmim w=9.44u l=9.44u
xkwn2 wn vss cap_cmim w=9.44u l=9.44u
xkwn3 wn vss cap_cmim w=9.44u l=9.44u
xkwn4 wn vss cap_cmim w=9.44u l=9.44u
xkwn5 wn vss cap_cmim w=9.44u l=9.44u
xkwn6 wn vss cap_cmim w=9.44u l=9.44u
xkwn7 wn vss cap_cmim w=9.44u l=9.44u
xkwn8 wn vss cap_cmim w=9.44u l=9.44u
xkwn9 wn vss cap_cmim w=9.44u l=9.44u
xkwn10 wn vss cap_cmim w=9.44u l=9.44u
xkwn11 wn vss cap_cmim w=9.44u l=9.44u
xkwn12 wn vss cap_cmim w=9.44u l=9.44u
xkwn13 wn vss cap_cmim w=9.44u l=9.44u
xkwn14 wn vss cap_cmim w=9.44u l=9.44u
xkwn15 wn vss cap_cmim w=9.44u l=9.44u
xkwn16 wn vss cap_cmim w=9.44u l=9.44u
xkwn17 wn vss cap_cmim w=9.44u l=9.44u
xkwn18 wn vss cap_cmim w=9.44u l=9.44u
xkwn19 wn vss cap_cmim w=9.44u l=9.44u
xkwn20 wn vss cap_cmim w=9.44u l=9.44u
xkwn21 wn vss cap_cmim w=9.44u l=9.44u
xkwn22 wn vss cap_cmim w=9.44u l=9.44u
xkwn23 wn vss cap_cmim w=9.44u l=9.44u
xkwn24 wn vss cap_cmim w=9.44u l=9.44u
xkwn25 wn vss cap_cmim w=9.44u l=9.44u
xkwn26 wn vss cap_cmim w=9.44u l=9.44u
xkwn27 wn vss cap_cmim w=9.44u l=9.44u
xkwn28 wn vss cap_cmim w=9.44u l=9.44u
xkwn29 wn vss cap_cmim w=9.44u l=9.44u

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

.subckt ota inp inn outp outn vcm ibias phi1 phi1b phi2 phi2b vdd vss

* BIAS
* Bias, tail and output sinks are composite NMOS (a long bottom device in triode under a
* wide top device), all from one unit of 1 uA. A plain sg13_lv NMOS has an intrinsic gain
* of only 30 to 60, too low for the tail impedance and the output resistance needed here.
xmbt ibias ibias nbm vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit top, diode
xmbb nbm ibias vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit bottom
xm0t tail ibias tm vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u ; 10 units, 12 uA tail
xm0b tm ibias vss vss sg13_lv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.7u pd=10.7u ; tail bottom, 0.15 V headroom at ss_cold

* INPUT PAIR
* Composite for gain; the 160 um2 bottom device sets the flicker noise (about 7 uV rms,
* 10 Hz to 10 kHz, input referred) and keeps gm/Id near 20 for the bandwidth.
* The pair and the first-stage loads are drawn as two equal parts each in common
* centroid, so each has four source edge strips, which set its as and ps.
xm1at xa inp sa vss sg13_lv_nmos w=80u l=2u ng=8 as=21.2p ad=15.2p ps=124.2u pd=83u ; cascoding top
xm1ab sa inp tail vss sg13_lv_nmos w=40u l=4u ng=4 as=13.6p ad=7.6p ps=82.7u pd=41.5u ; flicker, gm
xm1bt xb inn sb vss sg13_lv_nmos w=80u l=2u ng=8 as=21.2p ad=15.2p ps=124.2u pd=83u ; cascoding top
xm1bb sb inn tail vss sg13_lv_nmos w=40u l=4u ng=4 as=13.6p ad=7.6p ps=82.7u pd=41.5u ; flicker, gm

* FIRST STAGE LOAD AND COMMON MODE
* The loads are diode connected for common mode through cmx and are current sources for
* the differential signal. A low common-mode impedance at xa/xb keeps the path from the
* summing-node common mode through the tail to the outputs below unity loop gain.
xm3a xa cmx vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=13.6p ad=7.6p ps=82.7u pd=41.5u ; 160 um2 for flicker
xm3b xb cmx vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=13.6p ad=7.6p ps=82.7u pd=41.5u ; 160 um2 for flicker
xmra xa vss cmx vdd sg13_lv_pmos w=0.15u l=25u as=0.1p ad=0.1p ps=1.34u pd=1.34u ; sense, MOhm in triode
xmrb xb vss cmx vdd sg13_lv_pmos w=0.15u l=25u as=0.1p ad=0.1p ps=1.34u pd=1.34u ; sense, MOhm in triode
xmna xa vdd cmx vss sg13_lv_nmos w=0.15u l=40u as=0.1p ad=0.1p ps=1.34u pd=1.34u ; conducts when xa is low
xmnb xb vdd cmx vss sg13_lv_nmos w=0.15u l=40u as=0.1p ad=0.1p ps=1.34u pd=1.34u ; conducts when xb is low
xcma cmx xa cap_cmim w=14.14u l=14.14u ; 0.3 pF, fast common-mode path to the load gates
xcmb cmx xb cap_cmim w=14.14u l=14.14u ; 0.3 pF

* OUTPUT STAGE
* xm5 has 1.6 times the W/L of xm3 at a quarter of its length. The current ratio, 1.47
* at tt (9 uA per side), stays within 2 % over the corners.
xm5a outp xa vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u ; gm 130 uS, small gate
xm5b outn xb vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u ; gm 130 uS, small gate
xm6at outp ctrl ka vss sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u ; 8 units
xm6ab ka ctrl vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 8 units, bottom
xm6bt outn ctrl kb vss sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u ; 8 units
xm6bb kb ctrl vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 8 units, bottom

* COMPENSATION
* Cc is always in. In phase 1 the transmission gates add Ccx, which sets the crossover
* for the 7 pF sampling load instead of more output current. The floating plate is
* recharged when phase 1 starts, so the outputs kick back toward their previous value
* and settle within phase 1.
xrza xa ma vss rppd w=1u l=110u ; 29 kOhm, zero near the second pole
xrzb xb mb vss rppd w=1u l=110u ; 29 kOhm
xcca ma outp cap_cmim w=31.62u l=31.62u ; 1.5 pF, sets thermal noise and phase-2 bandwidth
xccb mb outn cap_cmim w=31.62u l=31.62u ; 1.5 pF
xsna ma phi1 mxa vss sg13_lv_nmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.7u pd=20.7u ; low Ron at ss_cold
xspa ma phi1b mxa vdd sg13_lv_pmos w=20u l=0.3u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u ; low Ron at ss_cold
xsnb mb phi1 mxb vss sg13_lv_nmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.7u pd=20.7u ; low Ron at ss_cold
xspb mb phi1b mxb vdd sg13_lv_pmos w=20u l=0.3u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u ; low Ron at ss_cold
xccxa mxa outp cap_cmim w=51.64u l=51.64u ; 4 pF, phase-1 margin
xccxb mxb outn cap_cmim w=51.64u l=51.64u ; 4 pF

* COMMON-MODE FEEDBACK
* C1 senses the output common mode onto ctrl. C2 is charged to vcm - v(ibias) in phase 2
* and shares with C1 in phase 1, so ctrl settles at v(ibias) + vout_cm - vcm, and the
* sinks, eight units of the ibias diode, carry the current of xm5 at vout_cm = vcm.
* The outputs reach 0.78 V, so their switches are transmission gates. The other switch
* nodes sit at or below 0.6 V and take a single NMOS.
xc1a ctrl outp cap_cmim w=14.14u l=14.14u ; 0.3 pF
xc1b ctrl outn cap_cmim w=14.14u l=14.14u ; 0.3 pF
xc2a ta ba cap_cmim w=10u l=10u ; 0.15 pF, a third of the error per cycle
xc2b tb bb cap_cmim w=10u l=10u ; 0.15 pF
xs1a ba phi1 outp vss sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small charge injection
xs1b bb phi1 outn vss sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1pa ba phi1b outp vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1pb bb phi1b outn vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2a ta phi1 ctrl vss sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2b tb phi1 ctrl vss sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs3a ba phi2 vcm vss sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs3b bb phi2 vcm vss sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs4a ta phi2 ibias vss sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs4b tb phi2 ibias vss sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends ota

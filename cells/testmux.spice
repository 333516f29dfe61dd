.subckt testmux outp outn test_en test_sel atest vdd vss

* CONTROL
xienp enb test_en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xienn enb test_en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xisp selb test_sel vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xisn selb test_sel vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTP PATH
* Two gates in series per device type do the enable and select decoding, so no logic
* gate is needed. A few kOhm each is negligible beside the isolation resistor.
xnp1 outp test_en np vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; few fF on outp when off
xnp2 np test_sel mid vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpp1 outp enb pp vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpp2 pp selb mid vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* OUTN PATH
xnn1 outn test_en nn vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnn2 nn selb mid vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpn1 outn enb pn vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpn2 pn test_sel mid vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ISOLATION
* 100 kOhm puts the 2 pF pad behind a pole at 0.8 MHz, below the OTA crossover, so the
* selected output sees mostly a resistor there and keeps its phase margin.
xriso mid atest vss rppd w=0.5u l=190u
xpm mid vss cparasitic c=5f

* WIRE LOADS
xwenb enb vss cparasitic c=3f                  ; two gates on each path
xwselb selb vss cparasitic c=3f
xwnp np vss cparasitic c=0.5f
xwnn nn vss cparasitic c=0.5f
xwpp pp vss cparasitic c=0.5f
xwpn pn vss cparasitic c=0.5f
.ends testmux

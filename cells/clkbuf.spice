.subckt clkbuf phi1 phi1e phi2 phi2e latch dec even rst_n
+ p1 p1b p1e p1eb p2 p2b p2e p2eb a1 a1b a1e a1eb a2 a2b a2e a2eb
+ b1 b1b b1e b1eb b2 b2b b2e b2eb rst rstb lat dwa_clk dwa_dec vdd vss

* INPUTS
xphi1_inv_n phi1_inv phi1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small load on the 200 ohm bench source
xphi1_inv_p phi1_inv phi1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xphi1e_inv_n phi1e_inv phi1e vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xphi1e_inv_p phi1e_inv phi1e vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xphi2_inv_n phi2_inv phi2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xphi2_inv_p phi2_inv phi2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xphi2e_inv_n phi2e_inv phi2e vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xphi2e_inv_p phi2e_inv phi2e vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlatch_inv_n latch_inv latch vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlatch_inv_p latch_inv latch vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdec_inv_n dec_inv dec vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdec_inv_p dec_inv dec vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xeven_inv_n even_inv even vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xeven_inv_p even_inv even vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrst_n_inv_n rst_n_inv rst_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst_n_inv_p rst_n_inv rst_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xphi1_buf_n phi1_buf phi1_inv vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ p1b driver and two gated phases
xphi1_buf_p phi1_buf phi1_inv vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xphi2_buf_n phi2_buf phi2_inv vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xphi2_buf_p phi2_buf phi2_inv vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xphi1e_buf_n phi1e_buf phi1e_inv vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xphi1e_buf_p phi1e_buf phi1e_inv vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xphi2e_buf_n phi2e_buf phi2e_inv vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xphi2e_buf_p phi2e_buf phi2e_inv vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xeven_buf_n even_buf even_inv vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xeven_buf_p even_buf even_inv vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst_n_buf_n rst_n_buf rst_n_inv vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrst_n_buf_p rst_n_buf rst_n_inv vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* MAIN PHASES
* A complement passes one stage more than its true phase. That stage drives a fanout
* of two, so the pair crosses within about 50 ps.
xp1_n p1 phi1_inv vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ OTA, summer and Cf1/Cs1 input gates, about 0.5 pF
xp1_p p1 phi1_inv vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp1b_n p1b phi1_buf vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp1b_p p1b phi1_buf vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp2_n p2 phi2_inv vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ OTA, summer and Cf1/Cs1 bottom gates, about 0.5 pF
xp2_p p2 phi2_inv vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp2b_n p2b phi2_buf vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp2b_p p2b phi2_buf vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp1e_n p1e phi1e_inv vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 16 um top-plate switches
xp1e_p p1e phi1e_inv vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp1eb_n p1eb phi1e_buf vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp1eb_p p1eb phi1e_buf vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp2e_n p2e phi2e_inv vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 16 um top-plate switches and the summer
xp2e_p p2e phi2e_inv vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp2eb_n p2eb phi2e_buf vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp2eb_p p2eb phi2e_buf vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* CYCLE ENABLES
* Path A samples in even cycles and transfers in odd ones, path B the reverse.
xeven_en_b_n1 even_en_b even_buf even_en_b_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xeven_en_b_n2 even_en_b_mid rst_n_buf vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xeven_en_b_p1 even_en_b even_buf vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xeven_en_b_p2 even_en_b rst_n_buf vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xodd_en_b_n1 odd_en_b even_inv odd_en_b_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xodd_en_b_n2 odd_en_b_mid rst_n_buf vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xodd_en_b_p1 odd_en_b even_inv vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xodd_en_b_p2 odd_en_b rst_n_buf vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xeven_en_n even_en even_en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xeven_en_p even_en even_en_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xodd_en_n odd_en odd_en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xodd_en_p odd_en odd_en_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* GATED PHASES
* Each complement comes straight from its NAND and drives the PMOS side of the
* switches. The true phase follows one inverter later, within about 80 ps.
xa1b_n1 a1b phi1_buf a1b_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 12 to 18 um of switch gates
xa1b_n2 a1b_mid even_en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa1b_p1 a1b phi1_buf vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa1b_p2 a1b even_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa1_n a1 a1b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xa1_p a1 a1b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xa1eb_n1 a1eb phi1e_buf a1eb_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa1eb_n2 a1eb_mid even_en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa1eb_p1 a1eb phi1e_buf vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa1eb_p2 a1eb even_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa1e_n a1e a1eb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xa1e_p a1e a1eb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xa2b_n1 a2b phi2_buf a2b_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa2b_n2 a2b_mid odd_en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa2b_p1 a2b phi2_buf vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa2b_p2 a2b odd_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa2_n a2 a2b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xa2_p a2 a2b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xa2eb_n1 a2eb phi2e_buf a2eb_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa2eb_n2 a2eb_mid odd_en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa2eb_p1 a2eb phi2e_buf vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa2eb_p2 a2eb odd_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa2e_n a2e a2eb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xa2e_p a2e a2eb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xb1b_n1 b1b phi1_buf b1b_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb1b_n2 b1b_mid odd_en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb1b_p1 b1b phi1_buf vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb1b_p2 b1b odd_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb1_n b1 b1b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xb1_p b1 b1b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xb1eb_n1 b1eb phi1e_buf b1eb_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb1eb_n2 b1eb_mid odd_en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb1eb_p1 b1eb phi1e_buf vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb1eb_p2 b1eb odd_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb1e_n b1e b1eb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xb1e_p b1e b1eb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xb2b_n1 b2b phi2_buf b2b_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb2b_n2 b2b_mid even_en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb2b_p1 b2b phi2_buf vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb2b_p2 b2b even_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb2_n b2 b2b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xb2_p b2 b2b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xb2eb_n1 b2eb phi2e_buf b2eb_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb2eb_n2 b2eb_mid even_en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb2eb_p1 b2eb phi2e_buf vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb2eb_p2 b2eb even_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb2e_n b2e b2eb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xb2e_p b2e b2eb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* RESET, LATCH AND DWA CLOCKS
xrst_n rst rst_n_buf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset switches settle over a whole cycle
xrst_p rst rst_n_buf vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrstb_n rstb rst_n_inv vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrstb_p rstb rst_n_inv vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlat_n lat latch_inv vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ three comparator clock inputs
xlat_p lat latch_inv vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdwa_clk_n dwa_clk phi1_inv vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one logic bridge input
xdwa_clk_p dwa_clk phi1_inv vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdwa_dec_n dwa_dec dec_inv vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one logic bridge input
xdwa_dec_p dwa_dec dec_inv vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
* The array is about 300 by 200 um with the OTA, summer and comparators along one side.
* Each main phase runs the length of it twice (true and complement beside each other).
xwp1 p1 vss cparasitic c=40f                      ; OTA, summer, Cf1 and Cs1 switches, 450 um
xwp1b p1b vss cparasitic c=40f
xwp2 p2 vss cparasitic c=40f
xwp2b p2b vss cparasitic c=40f
xwp1e p1e vss cparasitic c=20f                    ; top-plate switches beside the OTA, 220 um
xwp1eb p1eb vss cparasitic c=20f
xwp2e p2e vss cparasitic c=25f                    ; top-plate switches and the summer
xwp2eb p2eb vss cparasitic c=25f
xwa1 a1 vss cparasitic c=15f                      ; Cf2A and Cs2A bottom-plate switches, 150 um
xwa1b a1b vss cparasitic c=15f
xwa2 a2 vss cparasitic c=15f
xwa2b a2b vss cparasitic c=15f
xwa1e a1e vss cparasitic c=8f                     ; two top-plate switches
xwa1eb a1eb vss cparasitic c=8f
xwa2e a2e vss cparasitic c=8f
xwa2eb a2eb vss cparasitic c=8f
xwb1 b1 vss cparasitic c=15f
xwb1b b1b vss cparasitic c=15f
xwb2 b2 vss cparasitic c=15f
xwb2b b2b vss cparasitic c=15f
xwb1e b1e vss cparasitic c=8f
xwb1eb b1eb vss cparasitic c=8f
xwb2e b2e vss cparasitic c=8f
xwb2eb b2eb vss cparasitic c=8f
xwrst rst vss cparasitic c=30f                    ; reset switches on both sides of the array
xwrstb rstb vss cparasitic c=30f
xwlat lat vss cparasitic c=6f                     ; three comparators side by side
xwdwa_clk dwa_clk vss cparasitic c=10f            ; to the DWA, 100 um
xwdwa_dec dwa_dec vss cparasitic c=10f
xweven even_en vss cparasitic c=5f                ; local gating nets
xwodd odd_en vss cparasitic c=5f
xwphi1 phi1_buf vss cparasitic c=5f
xwphi2 phi2_buf vss cparasitic c=5f
xwphi1e phi1e_buf vss cparasitic c=5f
xwphi2e phi2e_buf vss cparasitic c=5f
.ends clkbuf

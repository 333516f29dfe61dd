.subckt ladder vrefp vrefn thp thn vcm_tap vss

* RESISTORS
* thp - thn is one step of the comparator input, 0.6 V x g = 174.5 mV with g = 0.291 from the
* summer. The string is 72 equal legs of 2.8 kohm (200 kohm in all), and the fourteen
* middle legs give 0.9 V x 14/72 = 175.0 mV. A step 0.3 % above the design value keeps the
* ladder level with the signal until the comparators decide, because the taps sag more
* than the summing node. The layout interleaves the four segments about a common centroid,
* with dummy legs at both ends and in the middle.

* TOP SEGMENT, 29 LEGS
xr01 vrefp n1 vss rppd w=1u l=10.48u b=0
xr02 n1 n2 vss rppd w=1u l=10.48u b=0
xr03 n2 n3 vss rppd w=1u l=10.48u b=0
xr04 n3 n4 vss rppd w=1u l=10.48u b=0
xr05 n4 n5 vss rppd w=1u l=10.48u b=0
xr06 n5 n6 vss rppd w=1u l=10.48u b=0
xr07 n6 n7 vss rppd w=1u l=10.48u b=0
xr08 n7 n8 vss rppd w=1u l=10.48u b=0
xr09 n8 n9 vss rppd w=1u l=10.48u b=0
xr10 n9 n10 vss rppd w=1u l=10.48u b=0
xr11 n10 n11 vss rppd w=1u l=10.48u b=0
xr12 n11 n12 vss rppd w=1u l=10.48u b=0
xr13 n12 n13 vss rppd w=1u l=10.48u b=0
xr14 n13 n14 vss rppd w=1u l=10.48u b=0
xr15 n14 n15 vss rppd w=1u l=10.48u b=0
xr16 n15 n16 vss rppd w=1u l=10.48u b=0
xr17 n16 n17 vss rppd w=1u l=10.48u b=0
xr18 n17 n18 vss rppd w=1u l=10.48u b=0
xr19 n18 n19 vss rppd w=1u l=10.48u b=0
xr20 n19 n20 vss rppd w=1u l=10.48u b=0
xr21 n20 n21 vss rppd w=1u l=10.48u b=0
xr22 n21 n22 vss rppd w=1u l=10.48u b=0
xr23 n22 n23 vss rppd w=1u l=10.48u b=0
xr24 n23 n24 vss rppd w=1u l=10.48u b=0
xr25 n24 n25 vss rppd w=1u l=10.48u b=0
xr26 n25 n26 vss rppd w=1u l=10.48u b=0
xr27 n26 n27 vss rppd w=1u l=10.48u b=0
xr28 n27 n28 vss rppd w=1u l=10.48u b=0
xr29 n28 thp vss rppd w=1u l=10.48u b=0

* MIDDLE SEGMENTS, 7 LEGS EACH
xr30 thp n30 vss rppd w=1u l=10.48u b=0
xr31 n30 n31 vss rppd w=1u l=10.48u b=0
xr32 n31 n32 vss rppd w=1u l=10.48u b=0
xr33 n32 n33 vss rppd w=1u l=10.48u b=0
xr34 n33 n34 vss rppd w=1u l=10.48u b=0
xr35 n34 n35 vss rppd w=1u l=10.48u b=0
xr36 n35 vcm_tap vss rppd w=1u l=10.48u b=0
xr37 vcm_tap n37 vss rppd w=1u l=10.48u b=0
xr38 n37 n38 vss rppd w=1u l=10.48u b=0
xr39 n38 n39 vss rppd w=1u l=10.48u b=0
xr40 n39 n40 vss rppd w=1u l=10.48u b=0
xr41 n40 n41 vss rppd w=1u l=10.48u b=0
xr42 n41 n42 vss rppd w=1u l=10.48u b=0
xr43 n42 thn vss rppd w=1u l=10.48u b=0

* BOTTOM SEGMENT, 29 LEGS
xr44 thn n44 vss rppd w=1u l=10.48u b=0
xr45 n44 n45 vss rppd w=1u l=10.48u b=0
xr46 n45 n46 vss rppd w=1u l=10.48u b=0
xr47 n46 n47 vss rppd w=1u l=10.48u b=0
xr48 n47 n48 vss rppd w=1u l=10.48u b=0
xr49 n48 n49 vss rppd w=1u l=10.48u b=0
xr50 n49 n50 vss rppd w=1u l=10.48u b=0
xr51 n50 n51 vss rppd w=1u l=10.48u b=0
xr52 n51 n52 vss rppd w=1u l=10.48u b=0
xr53 n52 n53 vss rppd w=1u l=10.48u b=0
xr54 n53 n54 vss rppd w=1u l=10.48u b=0
xr55 n54 n55 vss rppd w=1u l=10.48u b=0
xr56 n55 n56 vss rppd w=1u l=10.48u b=0
xr57 n56 n57 vss rppd w=1u l=10.48u b=0
xr58 n57 n58 vss rppd w=1u l=10.48u b=0
xr59 n58 n59 vss rppd w=1u l=10.48u b=0
xr60 n59 n60 vss rppd w=1u l=10.48u b=0
xr61 n60 n61 vss rppd w=1u l=10.48u b=0
xr62 n61 n62 vss rppd w=1u l=10.48u b=0
xr63 n62 n63 vss rppd w=1u l=10.48u b=0
xr64 n63 n64 vss rppd w=1u l=10.48u b=0
xr65 n64 n65 vss rppd w=1u l=10.48u b=0
xr66 n65 n66 vss rppd w=1u l=10.48u b=0
xr67 n66 n67 vss rppd w=1u l=10.48u b=0
xr68 n67 n68 vss rppd w=1u l=10.48u b=0
xr69 n68 n69 vss rppd w=1u l=10.48u b=0
xr70 n69 n70 vss rppd w=1u l=10.48u b=0
xr71 n70 n71 vss rppd w=1u l=10.48u b=0
xr72 n71 vrefn vss rppd w=1u l=10.48u b=0

* TAP DECOUPLING
* Each tap carries two comparator gates and the summing node three. Sized so that the taps
* sag with the comparators' gate charge in the same ratio as the summing node until the
* comparators decide, which keeps the thresholds at the tap voltages. Four units of the
* capacitor bank, 1.26 pF a tap.
xcthp0 thp vss cap_cmim w=14.425u l=14.425u
xcthp1 thp vss cap_cmim w=14.425u l=14.425u
xcthp2 thp vss cap_cmim w=14.425u l=14.425u
xcthp3 thp vss cap_cmim w=14.425u l=14.425u
xcmid0 vcm_tap vss cap_cmim w=14.425u l=14.425u
xcmid1 vcm_tap vss cap_cmim w=14.425u l=14.425u
xcmid2 vcm_tap vss cap_cmim w=14.425u l=14.425u
xcmid3 vcm_tap vss cap_cmim w=14.425u l=14.425u
xcthn0 thn vss cap_cmim w=14.425u l=14.425u
xcthn1 thn vss cap_cmim w=14.425u l=14.425u
xcthn2 thn vss cap_cmim w=14.425u l=14.425u
xcthn3 thn vss cap_cmim w=14.425u l=14.425u
.ends ladder

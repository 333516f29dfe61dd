switch array charge injection over one clock cycle, p side against n side

* The array alone, loaded by the bank's capacitor values, runs one cycle of the loop's
* phases: Cs1, Cf1 and both Cs2/Cf2 paths sample in phase 1, and Cs1, Cf1 and path B
* transfer in phase 2, while the Cs1 levels change on the decision edge at 775 ns. In the
* loop only one path samples in a cycle; here both do, so that no plate floats at the
* operating point. Every input, reference and
* output sits at the common mode, so no signal charge moves and what reaches the summing
* nodes is the switches' own charge. Each summing node is held at vcm by a source whose
* current is integrated on 1 fF, so 1 V on a q node is 1 fC.
.param period=1562.5n vcm=0.6

vdd vdd 0 {vdd}

* REFERENCES AND INPUTS
vcm vcm_drive 0 {vcm}
vrefp vrefp_drive 0 {vcm}
vrefn vrefn_drive 0 {vcm}
vin in_drive 0 {vcm}
vout out_drive 0 {vcm}
rcm vcm_drive vcm 50
rrefp vrefp_drive vrefp 50
rrefn vrefn_drive vrefn 50
rinp in_drive inp 200
rinn in_drive inn 200
routp out_drive outp 200
routn out_drive outn 200

* SUMMING NODES
vgp gp_drive 0 {vcm}
vgn gn_drive 0 {vcm}
rgp gp_drive gp 200
rgn gn_drive gn 200
fgp 0 qgp vgp 1
fgn 0 qgn vgn 1
cgp qgp 0 1f
cgn qgn 0 1f
* DC paths, which droop a cycle by 0.16 % of its charge
rqgp qgp 0 1e12
rqgn qgn 0 1e12

* CLOCKS
* Phase 1 ends with the top plates (p1e, a1e, b1e) 10 ns before the bottom plates. Path A
* holds its charge in phase 2, and neither reset nor first is asserted.
.subckt clock true bar delay=0 width=0
vtrue true_drive 0 pulse(0 {vdd} {delay} 2n 2n {width} {period})
vbar bar_drive 0 pulse({vdd} 0 {delay} 2n 2n {width} {period})
rtrue true_drive true 200
rbar bar_drive bar 200
.ends clock
vp1 p1_drive 0 pwl(0 {vdd} 758n {vdd} 760n 0)
vp1b p1b_drive 0 pwl(0 0 758n 0 760n {vdd})
vp1e p1e_drive 0 pwl(0 {vdd} 748n {vdd} 750n 0)
vp1eb p1eb_drive 0 pwl(0 0 748n 0 750n {vdd})
rp1 p1_drive p1 200
rp1b p1b_drive p1b 200
rp1e p1e_drive p1e 200
rp1eb p1eb_drive p1eb 200
ra1 p1_drive a1 200
ra1b p1b_drive a1b 200
ra1e p1e_drive a1e 200
ra1eb p1eb_drive a1eb 200
rb1 p1_drive b1 200
rb1b p1b_drive b1b 200
rb1e p1e_drive b1e 200
rb1eb p1eb_drive b1eb 200
xp2 p2 p2b clock delay=790n width=748n
xp2e p2e p2eb clock delay=790n width=738n
xb2 b2 b2b clock delay=790n width=748n
xb2e b2e b2eb clock delay=790n width=738n
vlo lo_drive 0 0
vhi hi_drive 0 {vdd}
ra2 lo_drive a2 200
ra2b hi_drive a2b 200
ra2e lo_drive a2e 200
ra2eb hi_drive a2eb 200
rrst lo_drive rst 200
rrstb hi_drive rstb 200
rfirst lo_drive first 200

* SELECTS
vsel0 sel0_drive 0 pwl(0 0 775n 0 777n {vdd})
rsel0 sel0_drive sel0 200
rsel1 hi_drive sel1 200
rsel2 lo_drive sel2 200
rseld0 hi_drive seld0 200
rseld1 lo_drive seld1 200
rseld2 hi_drive seld2 200

* DEVICE UNDER TEST
xsw gp gn outp outn t1p t1n tap tan tbp tbn bf1p bf1n bf2ap bf2an bf2bp bf2bn
+ bs1p0 bs1p1 bs1p2 bs1n0 bs1n1 bs1n2 bs2ap0 bs2ap1 bs2ap2 bs2an0 bs2an1 bs2an2
+ bs2bp0 bs2bp1 bs2bp2 bs2bn0 bs2bn1 bs2bn2 inp inn vrefp vrefn vcm
+ p1 p1b p1e p1eb p2 p2b p2e p2eb a1 a1b a1e a1eb a2 a2b a2e a2eb
+ b1 b1b b1e b1eb b2 b2b b2e b2eb rst rstb sel0 sel1 sel2 seld0 seld1 seld2 first vdd 0 switches

* BANK
* One side of the bank in the kit's MIM, with the drawn bank's unit, trim and Calpha
* squares: CI, Cf1, Cf2A and Cf2B of nine units and a trim (with Calpha but for Cf1), Cs1
* elements of two units and Cs2 elements of one.
.subckt side g out t1 ta tb bf1 bf2a bf2b s10 s11 s12 s2a0 s2a1 s2a2 s2b0 s2b1 s2b2
xci g out cap_cmim w=14.425u l=14.425u m=9
xcit g out cap_cmim w=10.415u l=10.415u
xcia g out cap_cmim w=2.185u l=2.185u
xcf1 t1 bf1 cap_cmim w=14.425u l=14.425u m=9
xcf1t t1 bf1 cap_cmim w=10.415u l=10.415u
xcfa ta bf2a cap_cmim w=14.425u l=14.425u m=9
xcfat ta bf2a cap_cmim w=10.415u l=10.415u
xcfaa ta bf2a cap_cmim w=2.185u l=2.185u
xcfb tb bf2b cap_cmim w=14.425u l=14.425u m=9
xcfbt tb bf2b cap_cmim w=10.415u l=10.415u
xcfba tb bf2b cap_cmim w=2.185u l=2.185u
xcs10 t1 s10 cap_cmim w=14.425u l=14.425u m=2
xcs11 t1 s11 cap_cmim w=14.425u l=14.425u m=2
xcs12 t1 s12 cap_cmim w=14.425u l=14.425u m=2
xcs2a0 ta s2a0 cap_cmim w=14.425u l=14.425u
xcs2a1 ta s2a1 cap_cmim w=14.425u l=14.425u
xcs2a2 ta s2a2 cap_cmim w=14.425u l=14.425u
xcs2b0 tb s2b0 cap_cmim w=14.425u l=14.425u
xcs2b1 tb s2b1 cap_cmim w=14.425u l=14.425u
xcs2b2 tb s2b2 cap_cmim w=14.425u l=14.425u
.ends side
xbankp gp outp t1p tap tbp bf1p bf2ap bf2bp bs1p0 bs1p1 bs1p2 bs2ap0 bs2ap1 bs2ap2
+ bs2bp0 bs2bp1 bs2bp2 side
xbankn gn outn t1n tan tbn bf1n bf2an bf2bn bs1n0 bs1n1 bs1n2 bs2an0 bs2an1 bs2an2
+ bs2bn0 bs2bn1 bs2bn2 side

.control
set wr_singlescale
set wr_vecnames
tran 1n 1560n
wrdata switch_injection_waves.txt qgp qgn
.endc
.end

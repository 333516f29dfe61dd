.subckt capbank gp gn outp outn t1p t1n tap tan tbp tbn bf1p bf1n bf2ap bf2an bf2bp bf2bn
+ bs1p0 bs1p1 bs1p2 bs1n0 bs1n1 bs1n2 bs2ap0 bs2ap1 bs2ap2 bs2an0 bs2an1 bs2an2
+ bs2bp0 bs2bp1 bs2bp2 bs2bn0 bs2bn1 bs2bn2 vss

* Every capacitor is built from one unit, a 14.425 um square of 314.4 fF that is one Cs2
* element. CI, Cf1 and Cf2 are nine units plus a 164.4 fF trim square, and CI and Cf2 add
* the Calpha square, so that Cf1/CI is set by one small device.

* Calpha is 0.00263 CI, which places the zero for the median OTA gain of 74 dB. The kit's
* cap_cmim is 1.5 fF/um2 of area plus 40 aF/um of edge, so the 2.185 um square gives
* 7.51 fF. The drawn Calpha square also brings 0.42 fF of strap and lane capacitance that
* Cf1 lacks, so the extracted Calpha/CI is 0.00263 while this schematic alone gives 0.00250.

* INTEGRATING CAPACITOR, P SIDE
xcip0 gp outp cap_cmim w=14.425u l=14.425u
xcip1 gp outp cap_cmim w=14.425u l=14.425u
xcip2 gp outp cap_cmim w=14.425u l=14.425u
xcip3 gp outp cap_cmim w=14.425u l=14.425u
xcip4 gp outp cap_cmim w=14.425u l=14.425u
xcip5 gp outp cap_cmim w=14.425u l=14.425u
xcip6 gp outp cap_cmim w=14.425u l=14.425u
xcip7 gp outp cap_cmim w=14.425u l=14.425u
xcip8 gp outp cap_cmim w=14.425u l=14.425u
xciptrim gp outp cap_cmim w=10.415u l=10.415u
xcipalpha gp outp cap_cmim w=2.185u l=2.185u $ Calpha

* FEEDBACK CAPACITOR CF1, P SIDE
xcf1p0 t1p bf1p cap_cmim w=14.425u l=14.425u
xcf1p1 t1p bf1p cap_cmim w=14.425u l=14.425u
xcf1p2 t1p bf1p cap_cmim w=14.425u l=14.425u
xcf1p3 t1p bf1p cap_cmim w=14.425u l=14.425u
xcf1p4 t1p bf1p cap_cmim w=14.425u l=14.425u
xcf1p5 t1p bf1p cap_cmim w=14.425u l=14.425u
xcf1p6 t1p bf1p cap_cmim w=14.425u l=14.425u
xcf1p7 t1p bf1p cap_cmim w=14.425u l=14.425u
xcf1p8 t1p bf1p cap_cmim w=14.425u l=14.425u
xcf1ptrim t1p bf1p cap_cmim w=10.415u l=10.415u

* DELAY CAPACITOR CF2A, P SIDE
xcf2ap0 tap bf2ap cap_cmim w=14.425u l=14.425u
xcf2ap1 tap bf2ap cap_cmim w=14.425u l=14.425u
xcf2ap2 tap bf2ap cap_cmim w=14.425u l=14.425u
xcf2ap3 tap bf2ap cap_cmim w=14.425u l=14.425u
xcf2ap4 tap bf2ap cap_cmim w=14.425u l=14.425u
xcf2ap5 tap bf2ap cap_cmim w=14.425u l=14.425u
xcf2ap6 tap bf2ap cap_cmim w=14.425u l=14.425u
xcf2ap7 tap bf2ap cap_cmim w=14.425u l=14.425u
xcf2ap8 tap bf2ap cap_cmim w=14.425u l=14.425u
xcf2aptrim tap bf2ap cap_cmim w=10.415u l=10.415u
xcf2apalpha tap bf2ap cap_cmim w=2.185u l=2.185u

* DELAY CAPACITOR CF2B, P SIDE
xcf2bp0 tbp bf2bp cap_cmim w=14.425u l=14.425u
xcf2bp1 tbp bf2bp cap_cmim w=14.425u l=14.425u
xcf2bp2 tbp bf2bp cap_cmim w=14.425u l=14.425u
xcf2bp3 tbp bf2bp cap_cmim w=14.425u l=14.425u
xcf2bp4 tbp bf2bp cap_cmim w=14.425u l=14.425u
xcf2bp5 tbp bf2bp cap_cmim w=14.425u l=14.425u
xcf2bp6 tbp bf2bp cap_cmim w=14.425u l=14.425u
xcf2bp7 tbp bf2bp cap_cmim w=14.425u l=14.425u
xcf2bp8 tbp bf2bp cap_cmim w=14.425u l=14.425u
xcf2bptrim tbp bf2bp cap_cmim w=10.415u l=10.415u
xcf2bpalpha tbp bf2bp cap_cmim w=2.185u l=2.185u

* INPUT AND DAC CAPACITORS, P SIDE
xcs1p00 t1p bs1p0 cap_cmim w=14.425u l=14.425u
xcs1p01 t1p bs1p0 cap_cmim w=14.425u l=14.425u
xcs1p10 t1p bs1p1 cap_cmim w=14.425u l=14.425u
xcs1p11 t1p bs1p1 cap_cmim w=14.425u l=14.425u
xcs1p20 t1p bs1p2 cap_cmim w=14.425u l=14.425u
xcs1p21 t1p bs1p2 cap_cmim w=14.425u l=14.425u
xcs2ap0 tap bs2ap0 cap_cmim w=14.425u l=14.425u
xcs2ap1 tap bs2ap1 cap_cmim w=14.425u l=14.425u
xcs2ap2 tap bs2ap2 cap_cmim w=14.425u l=14.425u
xcs2bp0 tbp bs2bp0 cap_cmim w=14.425u l=14.425u
xcs2bp1 tbp bs2bp1 cap_cmim w=14.425u l=14.425u
xcs2bp2 tbp bs2bp2 cap_cmim w=14.425u l=14.425u

* INTEGRATING CAPACITOR, N SIDE
xcin0 gn outn cap_cmim w=14.425u l=14.425u
xcin1 gn outn cap_cmim w=14.425u l=14.425u
xcin2 gn outn cap_cmim w=14.425u l=14.425u
xcin3 gn outn cap_cmim w=14.425u l=14.425u
xcin4 gn outn cap_cmim w=14.425u l=14.425u
xcin5 gn outn cap_cmim w=14.425u l=14.425u
xcin6 gn outn cap_cmim w=14.425u l=14.425u
xcin7 gn outn cap_cmim w=14.425u l=14.425u
xcin8 gn outn cap_cmim w=14.425u l=14.425u
xcintrim gn outn cap_cmim w=10.415u l=10.415u
xcinalpha gn outn cap_cmim w=2.185u l=2.185u $ Calpha

* FEEDBACK CAPACITOR CF1, N SIDE
xcf1n0 t1n bf1n cap_cmim w=14.425u l=14.425u
xcf1n1 t1n bf1n cap_cmim w=14.425u l=14.425u
xcf1n2 t1n bf1n cap_cmim w=14.425u l=14.425u
xcf1n3 t1n bf1n cap_cmim w=14.425u l=14.425u
xcf1n4 t1n bf1n cap_cmim w=14.425u l=14.425u
xcf1n5 t1n bf1n cap_cmim w=14.425u l=14.425u
xcf1n6 t1n bf1n cap_cmim w=14.425u l=14.425u
xcf1n7 t1n bf1n cap_cmim w=14.425u l=14.425u
xcf1n8 t1n bf1n cap_cmim w=14.425u l=14.425u
xcf1ntrim t1n bf1n cap_cmim w=10.415u l=10.415u

* DELAY CAPACITOR CF2A, N SIDE
xcf2an0 tan bf2an cap_cmim w=14.425u l=14.425u
xcf2an1 tan bf2an cap_cmim w=14.425u l=14.425u
xcf2an2 tan bf2an cap_cmim w=14.425u l=14.425u
xcf2an3 tan bf2an cap_cmim w=14.425u l=14.425u
xcf2an4 tan bf2an cap_cmim w=14.425u l=14.425u
xcf2an5 tan bf2an cap_cmim w=14.425u l=14.425u
xcf2an6 tan bf2an cap_cmim w=14.425u l=14.425u
xcf2an7 tan bf2an cap_cmim w=14.425u l=14.425u
xcf2an8 tan bf2an cap_cmim w=14.425u l=14.425u
xcf2antrim tan bf2an cap_cmim w=10.415u l=10.415u
xcf2analpha tan bf2an cap_cmim w=2.185u l=2.185u

* DELAY CAPACITOR CF2B, N SIDE
xcf2bn0 tbn bf2bn cap_cmim w=14.425u l=14.425u
xcf2bn1 tbn bf2bn cap_cmim w=14.425u l=14.425u
xcf2bn2 tbn bf2bn cap_cmim w=14.425u l=14.425u
xcf2bn3 tbn bf2bn cap_cmim w=14.425u l=14.425u
xcf2bn4 tbn bf2bn cap_cmim w=14.425u l=14.425u
xcf2bn5 tbn bf2bn cap_cmim w=14.425u l=14.425u
xcf2bn6 tbn bf2bn cap_cmim w=14.425u l=14.425u
xcf2bn7 tbn bf2bn cap_cmim w=14.425u l=14.425u
xcf2bn8 tbn bf2bn cap_cmim w=14.425u l=14.425u
xcf2bntrim tbn bf2bn cap_cmim w=10.415u l=10.415u
xcf2bnalpha tbn bf2bn cap_cmim w=2.185u l=2.185u

* INPUT AND DAC CAPACITORS, N SIDE
xcs1n00 t1n bs1n0 cap_cmim w=14.425u l=14.425u
xcs1n01 t1n bs1n0 cap_cmim w=14.425u l=14.425u
xcs1n10 t1n bs1n1 cap_cmim w=14.425u l=14.425u
xcs1n11 t1n bs1n1 cap_cmim w=14.425u l=14.425u
xcs1n20 t1n bs1n2 cap_cmim w=14.425u l=14.425u
xcs1n21 t1n bs1n2 cap_cmim w=14.425u l=14.425u
xcs2an0 tan bs2an0 cap_cmim w=14.425u l=14.425u
xcs2an1 tan bs2an1 cap_cmim w=14.425u l=14.425u
xcs2an2 tan bs2an2 cap_cmim w=14.425u l=14.425u
xcs2bn0 tbn bs2bn0 cap_cmim w=14.425u l=14.425u
xcs2bn1 tbn bs2bn1 cap_cmim w=14.425u l=14.425u
xcs2bn2 tbn bs2bn2 cap_cmim w=14.425u l=14.425u

.ends capbank

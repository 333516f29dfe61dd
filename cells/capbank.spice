.subckt capbank gp gn outp outn t1p t1n tap tan tbp tbn bf1p bf1n bf2ap bf2an bf2bp bf2bn
+ bs1p0 bs1p1 bs1p2 bs1n0 bs1n1 bs1n2 bs2ap0 bs2ap1 bs2ap2 bs2an0 bs2an1 bs2an2
+ bs2bp0 bs2bp1 bs2bp2 bs2bn0 bs2bn1 bs2bn2 vss

* Every capacitor is built from one unit, a 14.425 um square of 314.4 fF that is one Cs2
* element. CI, Cf1 and Cf2 are nine units plus a 164.4 fF trim square, and CI and Cf2 add
* Calpha (5.1 fF), so that Cf1/CI = 0.9983 is set by one small device.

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
xcipalpha gp outp cap_cmim w=1.79u l=1.79u $ Calpha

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
xcf2apalpha tap bf2ap cap_cmim w=1.79u l=1.79u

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
xcf2bpalpha tbp bf2bp cap_cmim w=1.79u l=1.79u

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
xcinalpha gn outn cap_cmim w=1.79u l=1.79u $ Calpha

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
xcf2analpha tan bf2an cap_cmim w=1.79u l=1.79u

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
xcf2bnalpha tbn bf2bn cap_cmim w=1.79u l=1.79u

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

* WIRE LOADS
* Bottom plates carry 7 % of their capacitor and top plates 2 %, as routing and switch
* junctions. The kit's cap_cmim model has no plate parasitics of its own.
xpgp gp vss cparasitic c=60f
xpoutp outp vss cparasitic c=210f
xpt1p t1p vss cparasitic c=100f
xptap tap vss cparasitic c=80f
xptbp tbp vss cparasitic c=80f
xpbf1p bf1p vss cparasitic c=210f
xpbf2ap bf2ap vss cparasitic c=210f
xpbf2bp bf2bp vss cparasitic c=210f
xpbs1p0 bs1p0 vss cparasitic c=44f
xpbs1p1 bs1p1 vss cparasitic c=44f
xpbs1p2 bs1p2 vss cparasitic c=44f
xpbs2ap0 bs2ap0 vss cparasitic c=22f
xpbs2ap1 bs2ap1 vss cparasitic c=22f
xpbs2ap2 bs2ap2 vss cparasitic c=22f
xpbs2bp0 bs2bp0 vss cparasitic c=22f
xpbs2bp1 bs2bp1 vss cparasitic c=22f
xpbs2bp2 bs2bp2 vss cparasitic c=22f
xpgn gn vss cparasitic c=60f
xpoutn outn vss cparasitic c=210f
xpt1n t1n vss cparasitic c=100f
xptan tan vss cparasitic c=80f
xptbn tbn vss cparasitic c=80f
xpbf1n bf1n vss cparasitic c=210f
xpbf2an bf2an vss cparasitic c=210f
xpbf2bn bf2bn vss cparasitic c=210f
xpbs1n0 bs1n0 vss cparasitic c=44f
xpbs1n1 bs1n1 vss cparasitic c=44f
xpbs1n2 bs1n2 vss cparasitic c=44f
xpbs2an0 bs2an0 vss cparasitic c=22f
xpbs2an1 bs2an1 vss cparasitic c=22f
xpbs2an2 bs2an2 vss cparasitic c=22f
xpbs2bn0 bs2bn0 vss cparasitic c=22f
xpbs2bn1 bs2bn1 vss cparasitic c=22f
xpbs2bn2 bs2bn2 vss cparasitic c=22f
.ends capbank

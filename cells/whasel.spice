* Whasel modulator, analog top

.subckt whasel vdd vss inp inn vrefp vrefn vcm ibias phi1 phi1e phi2 phi2e latch dec even rst_n
+ test_en test_sel atest therm0 therm1 therm2 sel0 sel1 sel2 seld0 seld1 seld2 first dwa_clk dwa_dec

* gp is the summing node in feedback with outp, so it drives the OTA's inverting input
xota gn gp outp outn vcm ibias p1 p1b p2 p2b vdd vss ota
xnet gp gn outp outn vcm ibias p1 p1b p2 p2b inp inn vrefp vrefn
+ phi1 phi1e phi2 phi2e latch dec even rst_n sel0 sel1 sel2 seld0 seld1 seld2 first
+ test_en test_sel atest therm0 therm1 therm2 dwa_clk dwa_dec vdd vss whasel_network
.ends whasel

* Every cell but the OTA. The OTA's benches load it with this network and break the loop
* at its pins.
.subckt whasel_network gp gn outp outn vcm ibias p1 p1b p2 p2b inp inn vrefp vrefn
+ phi1 phi1e phi2 phi2e latch dec even rst_n sel0 sel1 sel2 seld0 seld1 seld2 first
+ test_en test_sel atest therm0 therm1 therm2 dwa_clk dwa_dec vdd vss

* CLOCKS
xclk phi1 phi1e phi2 phi2e latch dec even rst_n
+ p1 p1b p1e p1eb p2 p2b p2e p2eb a1 a1b a1e a1eb a2 a2b a2e a2eb
+ b1 b1b b1e b1eb b2 b2b b2e b2eb rst rstb lat dwa_clk dwa_dec vdd vss clkbuf

* RESONATOR
xcap gp gn outp outn t1p t1n tap tan tbp tbn bf1p bf1n bf2ap bf2an bf2bp bf2bn
+ bs1p0 bs1p1 bs1p2 bs1n0 bs1n1 bs1n2 bs2ap0 bs2ap1 bs2ap2 bs2an0 bs2an1 bs2an2
+ bs2bp0 bs2bp1 bs2bp2 bs2bn0 bs2bn1 bs2bn2 vss capbank
xsw gp gn outp outn t1p t1n tap tan tbp tbn bf1p bf1n bf2ap bf2an bf2bp bf2bn
+ bs1p0 bs1p1 bs1p2 bs1n0 bs1n1 bs1n2 bs2ap0 bs2ap1 bs2ap2 bs2an0 bs2an1 bs2an2
+ bs2bp0 bs2bp1 bs2bp2 bs2bn0 bs2bn1 bs2bn2 inp inn vrefp vrefn vcm
+ p1 p1b p1e p1eb p2 p2b p2e p2eb a1 a1b a1e a1eb a2 a2b a2e a2eb
+ b1 b1b b1e b1eb b2 b2b b2e b2eb rst rstb sel0 sel1 sel2 seld0 seld1 seld2 first vdd vss switches

* QUANTIZER
xquant inp inn outp outn vcm vrefp vrefn p1 p1b p2 p2b p2e p2eb lat therm0 therm1 therm2 vdd vss
+ whasel_quantizer

* TEST ACCESS
xmux outp outn test_en test_sel atest vdd vss testmux
.ends whasel_network

* Summer, ladder and the three comparators, with the wire loads of their outputs
.subckt whasel_quantizer inp inn outp outn vcm vrefp vrefn p1 p1b p2 p2b p2e p2eb lat
+ therm0 therm1 therm2 vdd vss
xsum inp inn outp outn vcm sump sumn p1 p1b p2 p2b p2e p2eb vdd vss summer
xlad vrefp vrefn thp thn vcm_tap vss ladder
xcmp2 sump sumn thp thn lat therm2 therm2b vdd vss comparator
xcmp1 sump sumn vcm_tap vcm_tap lat therm1 therm1b vdd vss comparator
xcmp0 sump sumn thn thp lat therm0 therm0b vdd vss comparator

* WIRE LOADS
xwtherm0 therm0 vss cparasitic c=10f              ; comparator outputs to the DWA, 100 um
xwtherm1 therm1 vss cparasitic c=10f
xwtherm2 therm2 vss cparasitic c=10f
.ends whasel_quantizer

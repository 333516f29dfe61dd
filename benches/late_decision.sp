quantizer decisions near each threshold against the DWA's decision edge
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/whasel.spice

.param period=1562.5n

* SUPPLY, REFERENCES AND BIAS
vdd vdd 0 {vdd}
vrp vrefp_source 0 1.05
rrp vrefp_source vrefp 50
vrn vrefn_source 0 0.15
rrn vrefn_source vrefn 50
vcms vcm_source 0 0.6
rcm vcm_source vcm 50

* CLOCKS, 2 ns edges through 200 ohm, as in the loop bench
* rst_n rises before the first phi1 edge reaches the DWA, so that this edge starts the cycle
* after reset and the next one registers sel_d from this cycle's decision.
vphi1 phi1_source 0 pulse(0 {vdd} 0 2n 2n 758n {period})
vphi1e phi1e_source 0 pulse(0 {vdd} 0 2n 2n 748n {period})
vlatch latch_source 0 pulse(0 {vdd} 755n 2n 2n 743n {period})
vphi2 phi2_source 0 pulse(0 {vdd} 790n 2n 2n 748n {period})
vphi2e phi2e_source 0 pulse(0 {vdd} 790n 2n 2n 738n {period})
vdec dec_source 0 pulse(0 {vdd} 775n 2n 2n 763n {period})
veven even_source 0 pulse({vdd} 0 1550n 2n 2n 1560.5n {2*period})
vrst rst_source 0 pwl(0 0 0.1n 0 0.2n {vdd})
rphi1 phi1_source phi1 200
rphi1e phi1e_source phi1e 200
rlatch latch_source latch 200
rphi2 phi2_source phi2 200
rphi2e phi2e_source phi2e 200
rdec dec_source dec 200
reven even_source even 200
rrst rst_source rst_n 200

* INPUT
vinp inp_source 0 {0.6 + @U@/2}
vinn inn_source 0 {0.6 - @U@/2}
rinp inp_source inp 200
rinn inn_source inn 200

* OTA OUTPUT AT VCM
voutp outp_source 0 0.6
voutn outn_source 0 0.6
routp outp_source outp 200
routn outn_source outn 200

* QUANTIZER AND CLOCK BUFFER
* The switch array's gates are not here, so the summer's phases have faster edges than in
* the top. lat and dwa_dec have drivers of their own with the same loads as in the top.
xclk phi1 phi1e phi2 phi2e latch dec even rst_n
+ p1 p1b p1e p1eb p2 p2b p2e p2eb a1 a1b a1e a1eb a2 a2b a2e a2eb
+ b1 b1b b1e b1eb b2 b2b b2e b2eb rst rstb lat dwa_clk dwa_dec vdd 0 clkbuf
xquant inp inn outp outn vcm vrefp vrefn p1 p1b p2 p2b p2e p2eb lat therm0 therm1 therm2 vdd 0
+ whasel_quantizer

* DWA LOGIC, Icarus through d_cosim
vdwaen dwa_en 0 {vdd}
abits [dwa_clk dwa_dec rst_n dwa_en even therm2 therm1 therm0] [d_clk d_dec d_rst d_en d_even d_t2 d_t1 d_t0] tobits
.model tobits adc_bridge(in_low=@HALF@ in_high=@HALF@)
adwa [d_clk d_dec d_rst d_en d_even d_t2 d_t1 d_t0] [d_o2 d_o1 d_o0 d_first d_sd2 d_sd1 d_sd0 d_s2 d_s1 d_s0] dwa
.model dwa d_cosim simulation="ivlng" sim_args=["dwa.vvp"]
alevels [d_o2 d_o1 d_o0 d_first d_sd2 d_sd1 d_sd0 d_s2 d_s1 d_s0] [dout2 dout1 dout0 first seld2 seld1 seld0 sel2 sel1 sel0]
+ tolevels
.model tolevels dac_bridge(out_low=0 out_high=@VDD@ t_rise=1n t_fall=1n)

* Every comparator output starts low, as the previous cycle left it
.ic v(xquant.sump)=0.6 v(xquant.sumn)=0.6 v(xquant.xsum.up)=0.6 v(xquant.xsum.un)=0.6
+ v(xquant.xsum.wp)=0.6 v(xquant.xsum.wn)=0.6
.ic v(therm2)=0 v(xquant.therm2b)={vdd} v(therm1)=0 v(xquant.therm1b)={vdd} v(therm0)=0
+ v(xquant.therm0b)={vdd}

* TIME POINTS
* Every 0.5 ns from the latch edge until 12 ns after dec
vgrid grid 0 pwl(0 0 755n 0 755.5n 1m 756n 0 756.5n 1m 757n 0 757.5n 1m 758n 0 758.5n 1m
+ 759n 0 759.5n 1m 760n 0 760.5n 1m 761n 0 761.5n 1m 762n 0 762.5n 1m 763n 0 763.5n 1m
+ 764n 0 764.5n 1m 765n 0 765.5n 1m 766n 0 766.5n 1m 767n 0 767.5n 1m 768n 0 768.5n 1m
+ 769n 0 769.5n 1m 770n 0 770.5n 1m 771n 0 771.5n 1m 772n 0 772.5n 1m 773n 0 773.5n 1m
+ 774n 0 774.5n 1m 775n 0 775.5n 1m 776n 0 776.5n 1m 777n 0 777.5n 1m 778n 0 778.5n 1m
+ 779n 0 779.5n 1m 780n 0 780.5n 1m 781n 0 781.5n 1m 782n 0 782.5n 1m 783n 0 783.5n 1m
+ 784n 0 784.5n 1m 785n 0 785.5n 1m 786n 0 786.5n 1m 787n 0 787.5n 1m 788n 0)
rgrid grid 0 1k

* XSPICE lowers trtol to xtrtol, 1 unless told otherwise; 7 is ngspice's own default, which
* the other comparator benches run with.
.option xtrtol=7
.tran 0.5n 1580n 0 10n

.control
set wr_singlescale
set wr_vecnames
run
let y = v(xquant.sump) - v(xquant.sumn)
wrdata trial.txt y v(lat) v(dwa_dec) v(therm0) v(therm1) v(therm2) v(dout0) v(dout1) v(dout2)
+ v(sel0) v(sel1) v(sel2) v(seld0) v(seld1) v(seld2) v(first)
.endc
.end

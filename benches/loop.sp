Whasel loop, reset then 256 cycles at -6 dBFS and 5 kHz
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/whasel.spice

.param period=1562.5n amplitude=0.225 fin=5k

* SUPPLY, REFERENCES AND BIAS
vdd vdd 0 {vdd}
vrp vrefp_source 0 1.05
rrp vrefp_source vrefp 50
vrn vrefn_source 0 0.15
rrn vrefn_source vrefn 50
vcms vcm_source 0 0.6
rcm vcm_source vcm 50
iib vdd ibias 1u

* CLOCKS, 2 ns edges through 200 ohm
vphi1 phi1_source 0 pulse(0 {vdd} 0 2n 2n 758n {period})
vphi1e phi1e_source 0 pulse(0 {vdd} 0 2n 2n 748n {period})
vlatch latch_source 0 pulse(0 {vdd} 755n 2n 2n 743n {period})
vphi2 phi2_source 0 pulse(0 {vdd} 790n 2n 2n 748n {period})
vphi2e phi2e_source 0 pulse(0 {vdd} 790n 2n 2n 738n {period})
vdec dec_source 0 pulse(0 {vdd} 775n 2n 2n 763n {period})
veven even_source 0 pulse({vdd} 0 1550n 2n 2n 1560.5n {2*period})
vrst rst_source 0 pwl(0 0 @RELEASE@ 0 @RELEASED@ {vdd})
rphi1 phi1_source phi1 200
rphi1e phi1e_source phi1e 200
rlatch latch_source latch 200
rphi2 phi2_source phi2 200
rphi2e phi2e_source phi2e 200
rdec dec_source dec 200
reven even_source even 200
rrst rst_source rst_n 200

* INPUT, -6 dBFS differential through 200 ohm
vinp inp_source 0 sin(0.6 {amplitude} {fin})
vinn inn_source 0 sin(0.6 {-amplitude} {fin})
rinp inp_source inp 200
rinn inn_source inn 200

* MODULATOR
xdut vdd 0 inp inn vrefp vrefn vcm ibias phi1 phi1e phi2 phi2e latch dec even rst_n
+ test_en test_sel atest therm0 therm1 therm2 sel0 sel1 sel2 seld0 seld1 seld2 first dwa_clk dwa_dec whasel
vten test_en 0 0
vtsel test_sel 0 0
cpad atest 0 2p
rpad atest 0 10meg

* DWA LOGIC, Icarus through d_cosim
vdwaen dwa_en 0 {vdd}
* One threshold at mid-supply: a band between in_low and in_high reads as X, and a clock
* that passes through X gives Verilog two rising edges.
abits [dwa_clk dwa_dec rst_n dwa_en even therm2 therm1 therm0] [d_clk d_dec d_rst d_en d_even d_t2 d_t1 d_t0] tobits
.model tobits adc_bridge(in_low=@HALF@ in_high=@HALF@)
adwa [d_clk d_dec d_rst d_en d_even d_t2 d_t1 d_t0] [d_o2 d_o1 d_o0 d_first d_sd2 d_sd1 d_sd0 d_s2 d_s1 d_s0] dwa
.model dwa d_cosim simulation="ivlng" sim_args=["dwa.vvp"]
alevels [d_o2 d_o1 d_o0 d_first d_sd2 d_sd1 d_sd0 d_s2 d_s1 d_s0] [dout2 dout1 dout0 first seld2 seld1 seld0 sel2 sel1 sel0]
+ tolevels
.model tolevels dac_bridge(out_low=0 out_high=@VDD@ t_rise=1n t_fall=1n)

* The run starts from these node voltages rather than an operating point, because
* the idle capacitor plates and the CMFB node have no DC path. The reset cycles that
* follow settle every other node.
.ic v(xdut.outp)=0.6 v(xdut.outn)=0.6 v(xdut.gp)=0.6 v(xdut.gn)=0.6 v(vcm)=0.6
+ v(vrefp)=1.05 v(vrefn)=0.15 v(inp)=0.6 v(inn)=0.6

* LATCH-EDGE TIME POINTS
* This source drives nothing. Its corners are breakpoints every 0.5 ns from 755.5 to 760 ns
* of each cycle, which hold the step under 0.5 ns while the comparators integrate and
* regenerate. Without them a step spans the regeneration, and a lone comparator's threshold
* moved by 3.5 mV at ff_hot with the tolerances below.
vedge edge 0 pwl(0 0 755.5n 0 756n 1 756.5n 0 757n 1 757.5n 0 758n 1 758.5n 0 759n 1 759.5n 0
+ 760n 1 {period} 0) r=0
redge edge 0 1meg

* SOLVER
* XSPICE sets trtol for the whole circuit from xtrtol, 1 unless told otherwise. Trapezoidal
* integration at trtol 4 and reltol 1e-3, with a 50 ns step limit, takes about 320 time
* points a cycle, a quarter fewer Newton iterations than at trtol 2 with the same decisions
* and the sampled OTA output within 0.5 mV over 24 cycles at tt and ss_cold. At trtol 5 the
* OTA output drifted by 7 mV in 24 cycles, and at trtol 7 a lone comparator's threshold moved
* by 11 mV at ff_hot even with the latch-edge points.
.option xtrtol=4 reltol=1e-3 method=trap
.tran 1n @TSTOP@ 0 50n uic

.control
set wr_singlescale
set wr_vecnames
save v(xdut.outp) v(xdut.outn) v(xdut.xnet.xquant.sump) v(xdut.xnet.xquant.sumn) v(xdut.xnet.xquant.thp) v(xdut.xnet.xquant.thn)
+ v(inp) v(inn) v(dout0) v(dout1) v(dout2) v(sel0) v(sel1) v(sel2) v(seld0) v(seld1) v(seld2) v(first)
+ v(vdd) v(vrefp_source) v(vrefn_source) v(vcm_source)
+ i(vdd) i(vrp) i(vrn) i(vcms)
run
* time points, iterations and load, factor and solve times, into loop.log
rusage all
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let sump = v(xdut.xnet.xquant.sump)
let sumn = v(xdut.xnet.xquant.sumn)
let thp = v(xdut.xnet.xquant.thp)
let thn = v(xdut.xnet.xquant.thn)
let inp = v(inp)
let inn = v(inn)
let dout0 = v(dout0)
let dout1 = v(dout1)
let dout2 = v(dout2)
let sel0 = v(sel0)
let sel1 = v(sel1)
let sel2 = v(sel2)
let seld0 = v(seld0)
let seld1 = v(seld1)
let seld2 = v(seld2)
let first = v(first)
let p_vdd = -v(vdd)*i(vdd)
let p_vrefp = -v(vrefp_source)*i(vrp)
let p_vrefn = -v(vrefn_source)*i(vrn)
let p_vcm = -v(vcm_source)*i(vcms)
wrdata loop_waves.txt outp outn sump sumn thp thn inp inn dout0 dout1 dout2 sel0 sel1 sel2 seld0 seld1 seld2 first
+ p_vdd p_vrefp p_vrefn p_vcm
.endc
.end

current_design dwa

# phi1 and dec at 640 kHz; dec rises 775 ns after phi1, between the latch edge and phi2
set period 1562.5
create_clock -name phi1 -period $period [get_ports clk]
create_clock -name dec -period $period -waveform {775 1540} [get_ports dec]
set_clock_uncertainty 1.0 [get_clocks {phi1 dec}]

# At ss_hot a comparator 2 mV from its threshold (the loop bench's decision band) switches
# 2.67 ns before dec reaches the DWA: 18.68 ns against 21.35 ns after the bench's latch edge
# (late_decision bench, ss_hot, extracted comparators, summer and ladder). With dec at 775 ns
# at the DWA's pin, therm arrives at 772.3 ns. A later decision is registered as the previous
# bit, on the output and the DAC alike.
set_input_delay 772.3 -clock phi1 [get_ports {therm[*]}]

# en is a static setting, constrained as if it moved with the decision
set_input_delay 765 -clock phi1 [get_ports en]

# even and rst_n change at 1550 ns, 775 ns after dec rises and 12.5 ns before the next
# phi1 edge. Timed from dec, so that the next dec edge captures them, not the one before.
set_input_delay 777 -clock dec [get_ports {even rst_n}]

# Every output must hold its new value by 785 ns, 10 ns after dec, so that the reference
# inverters settle before phi2 at 790 ns; dout, the output code, is given as valid then too.
# Timed from phi1, the one bound serves sel and dout, launched on dec, and sel_d and first,
# launched on phi1.
set_output_delay [expr $period - 785] -clock phi1 [get_ports {sel_d[*] first sel[*] dout[*]}]

set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs -no_clocks]
set_load 0.02 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

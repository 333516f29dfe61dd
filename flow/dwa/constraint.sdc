current_design dwa

# phi1 and dec at 640 kHz; dec rises 775 ns after phi1, between the latch edge and phi2
set period 1562.5
create_clock -name phi1 -period $period [get_ports clk]
create_clock -name dec -period $period -waveform {775 1540} [get_ports dec]
set_clock_uncertainty 1.0 [get_clocks {phi1 dec}]

# Comparators decide a few ns after latch rises at 755 ns
set_input_delay 765 -clock phi1 [get_ports {therm[*]}]

# en is a static setting, constrained as if it moved with the decision
set_input_delay 765 -clock phi1 [get_ports en]

# even and rst_n change at 1550 ns, 775 ns after dec rises and 12.5 ns before the next
# phi1 edge. Timed from dec, so that the next dec edge captures them, not the one before.
set_input_delay 777 -clock dec [get_ports {even rst_n}]

# sel_d and first must reach the switch drivers before phi2 at 790 ns. sel must arrive
# within 10 ns of dec, so that the reference inverters settle before phi2.
set_output_delay [expr $period - 785] -clock phi1 [get_ports {sel_d[*] first}]
set_output_delay [expr $period - 10] -clock dec [get_ports {sel[*]}]

set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs -no_clocks]
set_load 0.02 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

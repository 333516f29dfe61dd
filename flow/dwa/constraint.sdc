current_design dwa

# phi1 and phi2 at 640 kHz; phi2 rises 790 ns after phi1
set period 1562.5
create_clock -name phi1 -period $period [get_ports clk]
create_clock -name phi2 -period $period -waveform {790 1540} [get_ports clk2]
set_clock_uncertainty 1.0 [get_clocks {phi1 phi2}]

# Comparators decide a few ns after latch rises at 755 ns
set_input_delay 765 -clock phi1 [get_ports {therm[*]}]

# en is a static setting, constrained as if it moved with the decision
set_input_delay 765 -clock phi1 [get_ports en]

# even and rst_n change at 1550 ns, 760 ns after phi2 rises and 12.5 ns before the next
# phi1 edge. Timed from phi2, so that the next phi2 edge captures them, not the one before.
set_input_delay 762 -clock phi2 [get_ports {even rst_n}]

# sel_d and first must reach the switch drivers before phi2, sel within 10 ns of it
set_output_delay [expr $period - 785] -clock phi1 [get_ports {sel_d[*] first}]
set_output_delay [expr $period - 10] -clock phi2 [get_ports {sel[*]}]

set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs -no_clocks]
set_load 0.02 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Worst setup and hold slack at the slow and fast corners, on the routed netlist with its parasitics
set results $::env(RESULTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

foreach {corner lib} {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib} {
    read_liberty $platform/lib/$lib
    read_verilog $results/6_final.v
    link_design dwa
    read_sdc $results/6_final.sdc
    read_spef $results/6_final.spef
    set_propagated_clock [all_clocks]
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
}

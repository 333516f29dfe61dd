* A reduced OTA netlist: sinks and a CMFB switch on ctrl, and a device whose drain is ctrl
.subckt other a b vss
xm1 a ctrl b vss sg13_lv_nmos w=1u l=1u
.ends other
.subckt ota inp inn outp outn vcm ibias phi1 phi1b phi2 phi2b vdd vss
xm6at outp ctrl ka vss sg13_lv_nmos w=16u l=1u ng=2
xm6ab ka ctrl vss vss
+ sg13_lv_nmos w=4u l=2u
xs2a ta phi1 ctrl vss sg13_lv_nmos w=0.5u l=0.3u
xm5a outp xa vdd vdd sg13_lv_pmos w=16u l=1u
xc1a ctrl outp cap_cmim w=14.14u l=14.14u
.ends ota

.subckt filter in vctrl vss
* load resistor, the same type as the ring's reference resistor
xrload in vss vss sky130_fd_pr__res_high_po w=0.69 l=26

* series resistor and shunt capacitor, 300 ns with the load resistor
xrser in vctrl vss sky130_fd_pr__res_high_po w=0.69 l=125
xcf vctrl vss sky130_fd_pr__cap_mim_m3_1 w=45.5 l=45.5
.ends

.subckt filter in vctrl vss
* xrload has the type and width of the ring's reference resistor, so vctrl tracks vref
xrload in vss vss sky130_fd_pr__res_high_po w=0.69 l=13

* series resistor and capacitor, 300 ns with xrload
* four 22.75 um squares give the area of one 45.5 um square
xrser in vctrl vss sky130_fd_pr__res_high_po w=0.69 l=138
xcf vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22.75 l=22.75 m=4
.ends

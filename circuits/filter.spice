.subckt filter in vctrl vss
* xrload has the type and width of the ring's reference resistor, so vctrl tracks vref
* 12.8 kohm, vctrl 0.51 to 0.90 V at tt
xrload in vss vss sky130_fd_pr__res_high_po w=0.69 l=26

* series resistor and capacitor, 300 ns with xrload
xrser in vctrl vss sky130_fd_pr__res_high_po w=0.69 l=125
xcf vctrl vss sky130_fd_pr__cap_mim_m3_1 w=45.5 l=45.5
.ends

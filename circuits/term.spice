.subckt term inp inn vss
* the model takes 0.056 um off the drawn width and has no head term
* 50 ohm legs, l = 4.09 at tt
xrp inp ctap sky130_fd_pr__res_generic_po w=4 l=4.09
xrn inn ctap sky130_fd_pr__res_generic_po w=4 l=4.09

* centre tap decoupling, 3.2 pF
xcct ctap vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=4
.ends

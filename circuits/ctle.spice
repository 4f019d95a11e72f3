.subckt ctle inp inn outp outn ibias vdd vss
* input pair, lvt for speed and headroom
* m = 12 holds the gain at slow, where a tail that tracks the load resistor carries less than a beta multiplier gave
xm1 outn inp s1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 m=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2 outp inn s2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 m=12 ad=1.74 as=1.74 pd=12.58 ps=12.58

* loads
* xrc is shared by both sides and carries only common-mode current, so it sets the output level without changing gain or peaking
* about 130 ohm, output 1.2 V at tt, two legs in parallel so the head is a fifth of each
xrc vdd top vss sky130_fd_pr__res_high_po w=5.73 l=3.3 m=2
* res_high_po, the type of the reference resistor in the bias, so the drop holds over the corners
xrl1 top outn vss sky130_fd_pr__res_high_po w=2.85 l=1.65
xrl2 top outp vss sky130_fd_pr__res_high_po w=2.85 l=1.65

* degeneration, zero near 70 MHz
xrs s1 s2 vss sky130_fd_pr__res_high_po w=2.85 l=2.92
xcs s1 s2 sky130_fd_pr__cap_mim_m3_1 w=24 l=24 m=4

* tail mirror 1 to 20, 1 mA a side
* The reference in the bias tracks the load resistor, so the load drop holds over the corners.
* w = 4 keeps the tails saturated at the end of a long run, where the low input leaves them
* 1.0 V less the pair's vgs.
xmd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt1 s1 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt2 s2 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire load, about 50 fF per side along the sampler row
cw_outp outp vss 50f
cw_outn outn vss 50f
.ends

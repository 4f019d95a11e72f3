.subckt ctle inp inn outp outn ibias vdd vss
* input pair, lvt for speed and headroom
xm1 outn inp s1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 m=10 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2 outp inn s2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 m=10 ad=1.74 as=1.74 pd=12.58 ps=12.58

* loads
* xrc is shared by both sides and carries only common-mode current, so it sets the output level without changing gain or peaking
* about 150 ohm, output 1.2 V at tt, two legs in parallel so the head is a fifth of each
xrc vdd top vss sky130_fd_pr__res_high_po w=5.73 l=4.03 m=2
* res_high_po, gain tracks the bias resistor
xrl1 top outn vss sky130_fd_pr__res_high_po w=2.85 l=1.65
xrl2 top outp vss sky130_fd_pr__res_high_po w=2.85 l=1.65

* degeneration, zero near 70 MHz
xrs s1 s2 vss sky130_fd_pr__res_high_po w=2.85 l=2.92
xcs s1 s2 sky130_fd_pr__cap_mim_m3_1 w=24 l=24 m=4

* tail mirror 1 to 20, 1 mA a side
xmd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt1 s1 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2 s2 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire load, about 50 fF per side along the sampler row
cw_outp outp vss 50f
cw_outn outn vss 50f
.ends

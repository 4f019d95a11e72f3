.subckt dac_inv in out vdd vss
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends

.subckt dac d0 d1 d2 d3 d4 out idac vdd vss
* every source is built from the same 1 um fingers, because a single wide device
* carries about 28 % less current per um than narrow fingers at the same bias
* input diode, 50 fingers for 1 uA a unit
xmdiode0 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode1 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode2 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode3 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode4 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode5 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode6 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode7 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode8 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode9 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode10 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode11 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode12 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode13 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode14 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode15 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode16 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode17 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode18 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode19 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode20 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode21 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode22 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode23 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode24 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode25 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode26 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode27 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode28 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode29 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode30 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode31 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode32 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode33 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode34 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode35 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode36 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode37 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode38 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode39 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode40 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode41 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode42 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode43 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode44 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode45 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode46 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode47 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode48 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiode49 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 0, 1 unit
xinv0 d0 d0b vdd vss dac_inv
xmsrc0_0 n0 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmout0 out d0b n0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdump0 vss d0 n0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 1, 2 units
xinv1 d1 d1b vdd vss dac_inv
xmsrc1_0 n1 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrc1_1 n1 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmout1 out d1b n1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdump1 vss d1 n1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 2, 4 units
xinv2 d2 d2b vdd vss dac_inv
xmsrc2_0 n2 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrc2_1 n2 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrc2_2 n2 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrc2_3 n2 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmout2 out d2b n2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdump2 vss d2 n2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 3, 8 units
xinv3 d3 d3b vdd vss dac_inv
xmsrc3_0 n3 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrc3_1 n3 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrc3_2 n3 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrc3_3 n3 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrc3_4 n3 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrc3_5 n3 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrc3_6 n3 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrc3_7 n3 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmout3 out d3b n3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdump3 vss d3 n3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 4, 16 units
xinv4 d4 d4b vdd vss dac_inv
xmsrc4_0 n4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrc4_1 n4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrc4_2 n4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrc4_3 n4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrc4_4 n4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrc4_5 n4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrc4_6 n4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrc4_7 n4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrc4_8 n4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrc4_9 n4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrc4_10 n4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrc4_11 n4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrc4_12 n4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrc4_13 n4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrc4_14 n4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrc4_15 n4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmout4 out d4b n4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmdump4 vss d4 n4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* the pedestal is always on, so that code 0 already sits at the low end of the
* ring's tuning range
* pedestal, 40 units, vctrl 0.51 V at code 0
xmsrcp0 np idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrcp1 np idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrcp2 np idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrcp3 np idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrcp4 np idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrcp5 np idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrcp6 np idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrcp7 np idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrcp8 np idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrcp9 np idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrcp10 np idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrcp11 np idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrcp12 np idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrcp13 np idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrcp14 np idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrcp15 np idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrcp16 np idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrcp17 np idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrcp18 np idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrcp19 np idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrcp20 np idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrcp21 np idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrcp22 np idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrcp23 np idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrcp24 np idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrcp25 np idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrcp26 np idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrcp27 np idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrcp28 np idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrcp29 np idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrcp30 np idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrcp31 np idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrcp32 np idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrcp33 np idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrcp34 np idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrcp35 np idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrcp36 np idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrcp37 np idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrcp38 np idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrcp39 np idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoutp out vss np vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends

.subckt dac_inv in out vdd vss
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends

.subckt dac d0 d1 d2 d3 d4 out idac vdd vss
* every source is m copies of one 1 um by 2 um finger, because a single wide
* device carries about 28 % less current per um than narrow fingers
* mult gives each source the mismatch of all its fingers, since the kit's
* models draw one sample for the whole instance and scale it by mult

* input diode, 1 uA a unit
xmdiode idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=50 mult=50

* bit 0
xinv0 d0 d0b vdd vss dac_inv
xmsrc0 n0 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xmout0 out d0b n0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdump0 vss d0 n0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 1
xinv1 d1 d1b vdd vss dac_inv
xmsrc1 n1 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xmout1 out d1b n1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdump1 vss d1 n1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 2
xinv2 d2 d2b vdd vss dac_inv
xmsrc2 n2 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xmout2 out d2b n2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdump2 vss d2 n2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 3, switches twice the width from here on, in step with the current
xinv3 d3 d3b vdd vss dac_inv
xmsrc3 n3 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xmout3 out d3b n3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmdump3 vss d3 n3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* bit 4
xinv4 d4 d4b vdd vss dac_inv
xmsrc4 n4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
xmout4 out d4b n4 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.52 ps=4.52
xmdump4 vss d4 n4 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.52 ps=4.52

* pedestal, always on, so that code 0 sits 20 units above ground
xmsrcp np idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 mult=20
xmoutp out vss np vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
.ends

.subckt bias ictle idac iring vdd vss
* beta multiplier core, 12.5 uA a branch
* nmos pair 1 to 4, the beta ratio
xmn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn2 vp vn sr vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
* res_high_po, so ctle gain is a resistor ratio
xrb sr vss vss sky130_fd_pr__res_high_po w=1 l=19.7
* pmos mirror 1 to 1
xmp1 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp2 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up
* the core is also stable at zero current, so xms3 pulls vp towards vn until vn turns xms2 on
* at l = 20 um the slow corner selects a pmos bin that ngspice rejects (pclm not positive)
* weak pull-up, l = 10 um for a valid bin
xms1 st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* core current sense
xms2 st vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* injection into the core
xms3 vp st vn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs, 4 times a branch, 50 uA each
xmpc ictle vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpr iring vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnd idac vn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends

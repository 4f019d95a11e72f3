.subckt bias ictle idac iring vdd vss
* beta multiplier core, 12.5 uA a branch
* nmos pair 1 to 4, the beta ratio
xmn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn2 vp vn sr vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
* res_high_po, so ctle gain is a resistor ratio
* l = 28.2 at the kit width of 1.41 um gives the same 12.5 uA a branch at tt
xrb sr vss vss sky130_fd_pr__res_high_po w=1.41 l=28.2
* pmos mirror 1 to 1
xmp1 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp2 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up
* the core also rests at zero current, so st stays high and xms3 draws current
* from vp until the copy in xms2 pulls st to about 10 mV and turns xms3 fully off.
* A start-up that stays partly on can hold the core at a few microamperes at ss and -40 C.
* weak pull-up, l = 10 um because l = 20 um selects a pmos bin that ngspice rejects at ss
xms1 st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* copy of one branch, well above the pull-up at every corner
xms2 st vn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* injection into the pmos mirror
xms3 vp st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* outputs, 4 times a branch, 50 uA each
xmpr iring vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnd idac vn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ctle reference, (vdd - vgs) / R in res_high_po, about 25 uA
* The ctle's load drop is then vdd - vgs times a ratio of res_high_po values, so its output level
* follows vdd and stays above 1.1 V. A beta-multiplier copy rose 2.4 times from ss and cold to hot
* with low resistors and pulled the level to 0.86 V.
xrv vdd vr vss sky130_fd_pr__res_high_po w=1.41 l=150
xmnv vr vr vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnc pc vr vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpd pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1 to 2, about 50 uA
xmpc ictle pc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

.subckt sampler inp inn clk q qb vdd vss
* clocked tail
xmtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* input pair, area for offset sigma below 10 mV
* regular vt: at ss, 1.71 V, -40 C and a 1.06 V input level it still settles a 5 mV decision in 365 ps
xmin1 xp inp tail vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.3 ad=1.59 as=1.59 pd=11.58 ps=11.58
xmin2 xn inn tail vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.3 ad=1.59 as=1.59 pd=11.58 ps=11.58

* cross-coupled inverters
xmn1 outn outp xp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.72 as=0.72 pd=5.58 ps=5.58
xmn2 outp outn xn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.72 as=0.72 pd=5.58 ps=5.58
xmp1 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge
xmr1 outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmr2 outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmr3 xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr4 xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* nand sr latch
* outn and outp drive the bottom device of each stack, because the gate load of
* the top device changes with the held state and gave a memory offset
* 0.64 um devices, because wider ones loaded outn and outp by the held state and left about 3.5 mV of memory at ff and 1.89 V
* set side, outn low sets q
xmsp1 q outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xmsp2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmsn1 q qb sq vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xmsn2 sq outn vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
* reset side, outp low sets qb
xmrp1 qb outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xmrp2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmrn1 qb q sqb vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xmrn2 sqb outp vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
.ends

.subckt ring_stage ina inb outa outb vbp vbn rstn rstp vdd vss
* starved rails, 4.4 times the band leg current on each side
xmps top vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.3 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmns bot vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58

* inverters
xmpa outa ina top vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmna outa ina bot vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmpb outb inb top vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnb outb inb bot vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* cross-coupled keepers, weaker than the inverters
xmkpa outa outb top vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xmkna outa outb bot vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.304 as=0.304 pd=2.68 ps=2.68
xmkpb outb outa top vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xmknb outb outa bot vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.304 as=0.304 pd=2.68 ps=2.68

* reset devices, driven on stage 0 only
* every stage carries them so that all twenty nodes and both rails see the same load
* node reset devices scale with the inverters
xmrna outa rstn vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.304 as=0.304 pd=2.68 ps=2.68
xmrpb outb rstp vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xmrnb outb vss vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.304 as=0.304 pd=2.68 ps=2.68
xmrpa outa vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
* rail clamps, source followers that pull top down to about a pmos threshold and
* bot up to about an nmos threshold below vdd while rst is high. They take most of
* the rail currents, because xmrna alone lost to the starved pmos at band 3 (ss, 125 C).
xmrt top rstp vss vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmrb bot rstn vdd vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends

.subckt ring_phasebuf in out tap vdd vss
* input inverter, twice the minimum width
* its threshold mismatch sets most of the phase step spread, and the width
* comes from the tap buffer input that this inverter replaces, so the ring
* node sees the same gate area as before
xmn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* clock output, drives one sampler clock
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62

* tap output, drives the retimer or logic clock, or is a dummy
xmn3 tap mid vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmp3 tap mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3

.ends

.subckt ring_inv in out vdd vss
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends

.subckt ring_bias vctrl band0 band1 iring vbp vbn vdd vss
* reference diode
xmref iring iring vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* pmos copy of iring for the tails
xmrefc refp iring vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmrefp refp refp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reference level, half of iring in the filter's resistor type, so vctrl - vref
* scales with the same current and sheet resistance as vctrl
* xrref puts vref at vctrl of code 15.5
xmrefo vref refp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrref vref vss vss sky130_fd_pr__res_high_po w=0.69 l=18.3

* degenerated pmos pair, vctrl against vref
* vctrl stays at or below 0.5 V, because an nmos pair has no headroom there at ss and -40 C
* and a pmos pair needs about 1.1 V of source above its gate
* 60 um keeps 2/gm small beside xrdeg, so the tuning current tracks iring
xmv dump vctrl srca vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xmr ctl vref srcb vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xrdeg srca srcb vss sky130_fd_pr__res_high_po w=0.69 l=5
* tails 0.81 of iring each
xmtaila srca refp vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
xmtailb srcb refp vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
* xmdump matches the drain of xmv to that of xmr
xmdump dump dump vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmctl ctl ctl vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* band legs
* band0 adds 0.38 of the base leg, band1 0.90 and both together a further 0.875
* band 3 takes the larger current step because the stage gains less frequency
* for its current at the top of the grid
* the base leg is 1.18 of xmctl, which lifts band 3 at ss, 1.71 V, -40 C past 275 MHz
xmleg leg ctl vss vss sky130_fd_pr__nfet_01v8 w=9.43 l=0.5 ad=2.735 as=2.735 pd=19.44 ps=19.44
xmsw vbp vdd leg vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmleg0 leg0 ctl vss vss sky130_fd_pr__nfet_01v8 w=3.58 l=0.5 ad=1.038 as=1.038 pd=7.74 ps=7.74
xmsw0 vbp band0 leg0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmleg1 leg1 ctl vss vss sky130_fd_pr__nfet_01v8 w=8.49 l=0.5 ad=2.462 as=2.462 pd=17.56 ps=17.56
xmsw1 vbp band1 leg1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmleg2 leg2 ctl vss vss sky130_fd_pr__nfet_01v8 w=8.25 l=0.5 ad=2.392 as=2.392 pd=17.08 ps=17.08
xmsw2a leg2s band0 leg2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsw2b vbp band1 leg2s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stage bias diodes, l = 0.3 like the rails
xmbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.8 l=0.3 ad=3.132 as=3.132 pd=22.18 ps=22.18
xmbm vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends

.subckt ring vctrl band0 band1 iring rst ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 cka ckb ckl vdd vss
xbias vctrl band0 band1 iring vbp vbn vdd vss ring_bias
xrstinv rst rstb vdd vss ring_inv

* ten stages, loop closed with one crossing
xs0 b9 a9 a0 b0 vbp vbn rst rstb vdd vss ring_stage
xs1 a0 b0 a1 b1 vbp vbn vss vdd vdd vss ring_stage
xs2 a1 b1 a2 b2 vbp vbn vss vdd vdd vss ring_stage
xs3 a2 b2 a3 b3 vbp vbn vss vdd vdd vss ring_stage
xs4 a3 b3 a4 b4 vbp vbn vss vdd vdd vss ring_stage
xs5 a4 b4 a5 b5 vbp vbn vss vdd vdd vss ring_stage
xs6 a5 b5 a6 b6 vbp vbn vss vdd vdd vss ring_stage
xs7 a6 b6 a7 b7 vbp vbn vss vdd vdd vss ring_stage
xs8 a7 b7 a8 b8 vbp vbn vss vdd vdd vss ring_stage
xs9 a8 b8 a9 b9 vbp vbn vss vdd vdd vss ring_stage

* phase buffers, sampler clock and tap
* ph[k] for even k comes from side a, for odd k from side b, so ph[k] rises k x 200 ps after ph0
* taps 6, 9 and 19 give ckl, cka and ckb, and the other taps are dummies that keep the loads equal
xbuf0 a0 ph0 tap0 vdd vss ring_phasebuf
xbuf1 b1 ph1 tap1 vdd vss ring_phasebuf
xbuf2 a2 ph2 tap2 vdd vss ring_phasebuf
xbuf3 b3 ph3 tap3 vdd vss ring_phasebuf
xbuf4 a4 ph4 tap4 vdd vss ring_phasebuf
xbuf5 b5 ph5 tap5 vdd vss ring_phasebuf
xbuf6 a6 ph6 ckl vdd vss ring_phasebuf
xbuf7 b7 ph7 tap7 vdd vss ring_phasebuf
xbuf8 a8 ph8 tap8 vdd vss ring_phasebuf
xbuf9 b9 ph9 cka vdd vss ring_phasebuf
xbuf10 b0 ph10 tap10 vdd vss ring_phasebuf
xbuf11 a1 ph11 tap11 vdd vss ring_phasebuf
xbuf12 b2 ph12 tap12 vdd vss ring_phasebuf
xbuf13 a3 ph13 tap13 vdd vss ring_phasebuf
xbuf14 b4 ph14 tap14 vdd vss ring_phasebuf
xbuf15 a5 ph15 tap15 vdd vss ring_phasebuf
xbuf16 b6 ph16 tap16 vdd vss ring_phasebuf
xbuf17 a7 ph17 tap17 vdd vss ring_phasebuf
xbuf18 b8 ph18 tap18 vdd vss ring_phasebuf
xbuf19 a9 ph19 ckb vdd vss ring_phasebuf
.ends

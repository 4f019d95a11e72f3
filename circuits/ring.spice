.subckt ring_stage ina inb outa outb vbp vbn rstn rstp vdd vss
* starved rails, about 9 times the stage bias diode current on each side
xmps top vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.3 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmns bot vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58

* inverters
* 1.2 times their earlier width, which pays for the wider phase buffer input at
* the top of each band, where the inverters rather than the rails set the speed
xmpa outa ina top vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmna outa ina bot vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpb outb inb top vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnb outb inb bot vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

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
* input inverter, four times the minimum area, because its threshold mismatch
* sets most of the phase step spread under mismatch
xmn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3

* clock output, drives one sampler clock
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62

* tap output, drives the retimer or logic clock
xmn3 tap mid vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmp3 tap mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
.ends

.subckt ring_phasebuf_dummy in out vdd vss
* the phase buffer of an unused tap
xmn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62

* tap inverter as gates only, drains on the rails, so mid carries the load of a
* used tap and the dummy draws no switching current
xmn3 vss mid vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmp3 vdd mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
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
* l = 4 rather than 5 widens f(31)/f(0) of every band, which the top of band 3 at
* ss, -40 C, 1.71 V and code 0 at tt, -40 C, 1.71 V both need
xrdeg srca srcb vss sky130_fd_pr__res_high_po w=0.69 l=4
* tails 0.81 of iring each
xmtaila srca refp vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
xmtailb srcb refp vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
* xmdump matches the drain of xmv to that of xmr
* xmctl is twice the width of the legs' reference, so the legs and the stage bias
* diodes carry half the current that they did
xmdump dump dump vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmctl ctl ctl vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* band legs
* band0 adds 0.32 of the base leg, band1 0.75 and both together a further 1.08
* acquisition keeps the lower of two bands whose mid codes straddle 250 MHz
* closely, and that band's code 31 then falls short near 275 MHz, so band 2 sits
* low enough that band 3 is kept at tt, -40 C, 1.71 V, and band 1 low enough
* that band 1 rather than band 0 is kept at tt, 125 C, 1.71 V
xmleg leg ctl vss vss sky130_fd_pr__nfet_01v8 w=9.43 l=0.5 ad=2.735 as=2.735 pd=19.44 ps=19.44
xmsw vbp vdd leg vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmleg0 leg0 ctl vss vss sky130_fd_pr__nfet_01v8 w=3.02 l=0.5 ad=0.876 as=0.876 pd=6.62 ps=6.62
xmsw0 vbp band0 leg0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmleg1 leg1 ctl vss vss sky130_fd_pr__nfet_01v8 w=7.07 l=0.5 ad=2.05 as=2.05 pd=14.72 ps=14.72
xmsw1 vbp band1 leg1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmleg2 leg2 ctl vss vss sky130_fd_pr__nfet_01v8 w=10.23 l=0.5 ad=2.967 as=2.967 pd=21.04 ps=21.04
xmsw2a leg2s band0 leg2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsw2b vbp band1 leg2s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stage bias diodes, l = 0.3 like the rails
* each rail carries about 9 times its diode current (4.4 before), from diodes that
* match the rail fingers: xmbp one 5.4 um finger against eight of 6 um, and xmbn
* three 4 um fingers in series against three in parallel. Narrower diodes moved
* the ratio by up to a half over temperature, and stacked pmos diodes for a ratio
* of 17 raised code 0 at ff, 125 C and at tt, -40 C by 3 to 4 %.
xmbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=0.3 ad=1.566 as=1.566 pd=11.38 ps=11.38
xmbm vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=0.3 ad=1.566 as=1.566 pd=11.38 ps=11.38
xmbn2 vbn vbn vbn2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbn1 vbn2 vbn vbn1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbn0 vbn1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
* taps 6, 9 and 19 give ckl, cka and ckb, and the other taps are gate-only dummies that keep the loads equal
xbuf0 a0 ph0 vdd vss ring_phasebuf_dummy
xbuf1 b1 ph1 vdd vss ring_phasebuf_dummy
xbuf2 a2 ph2 vdd vss ring_phasebuf_dummy
xbuf3 b3 ph3 vdd vss ring_phasebuf_dummy
xbuf4 a4 ph4 vdd vss ring_phasebuf_dummy
xbuf5 b5 ph5 vdd vss ring_phasebuf_dummy
xbuf6 a6 ph6 ckl vdd vss ring_phasebuf
xbuf7 b7 ph7 vdd vss ring_phasebuf_dummy
xbuf8 a8 ph8 vdd vss ring_phasebuf_dummy
xbuf9 b9 ph9 cka vdd vss ring_phasebuf
xbuf10 b0 ph10 vdd vss ring_phasebuf_dummy
xbuf11 a1 ph11 vdd vss ring_phasebuf_dummy
xbuf12 b2 ph12 vdd vss ring_phasebuf_dummy
xbuf13 a3 ph13 vdd vss ring_phasebuf_dummy
xbuf14 b4 ph14 vdd vss ring_phasebuf_dummy
xbuf15 a5 ph15 vdd vss ring_phasebuf_dummy
xbuf16 b6 ph16 vdd vss ring_phasebuf_dummy
xbuf17 a7 ph17 vdd vss ring_phasebuf_dummy
xbuf18 b8 ph18 vdd vss ring_phasebuf_dummy
xbuf19 a9 ph19 ckb vdd vss ring_phasebuf
.ends

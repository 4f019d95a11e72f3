ring start-up after a supply ramp and from the latched state, band 3 at code 31

* the first pass ramps the supply from zero with rst high, and the second starts
* at full supply from the latched state
.param latched=0
.param tramp={2u*(1 - latched) + 1n*latched}
.param trel={3.5u*(1 - latched) + 4n*latched}
.param tstop={trel + 3n}
.param vstart={vdd*latched}
.param vhigh={vdd*latched}
.option klu method=gear
.csparam thr={vdd/2}
.csparam trel={trel}
.csparam tstop={tstop}

* supply
vsup sups 0 pwl(0 {vstart} {tramp} {vdd})
rsup sups vdd 1

* band 3 and code 31, held as the logic drives them
vctl ctls 0 pwl(0 {vstart} {tramp} {vdd})
rband0 ctls band0 1k
rband1 ctls band1 1k
rd0 ctls d0 1k
rd1 ctls d1 1k
rd2 ctls d2 1k
rd3 ctls d3 1k
rd4 ctls d4 1k

* reset, released with a 100 ps edge
vrst rsts 0 pwl(0 {vstart} {tramp} {vdd} {trel} {vdd} {trel + 100p} 0)
rrst rsts rst 1k

* bias, each output through a sense source into its own load
xbias ictleb idacb iringb vdd 0 bias
vsense_ctle ictleb ictle 0
vsense_dac idac idacb 0
vsense_ring iringb iring 0

* ctle at the far end's common mode, a small difference so that every sampler decides
vinp inps 0 1.21
vinn inns 0 1.19
rinp inps inp 50
rinn inns inn 50
xctle inp inn outp outn ictle vdd 0 ctle

* clocking as in the lane
xdac d0 d1 d2 d3 d4 dacout idac vdd 0 dac
xfilter dacout vctrl 0 filter
xring vctrl band0 band1 iring rst ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 cka ckb ckl vdd 0 ring

* phase loads
xsampler0 outp outn ph0 q0 qb0 vdd 0 sampler
xsampler1 outp outn ph1 q1 qb1 vdd 0 sampler
xsampler2 outp outn ph2 q2 qb2 vdd 0 sampler
xsampler3 outp outn ph3 q3 qb3 vdd 0 sampler
xsampler4 outp outn ph4 q4 qb4 vdd 0 sampler
xsampler5 outp outn ph5 q5 qb5 vdd 0 sampler
xsampler6 outp outn ph6 q6 qb6 vdd 0 sampler
xsampler7 outp outn ph7 q7 qb7 vdd 0 sampler
xsampler8 outp outn ph8 q8 qb8 vdd 0 sampler
xsampler9 outp outn ph9 q9 qb9 vdd 0 sampler
xsampler10 outp outn ph10 q10 qb10 vdd 0 sampler
xsampler11 outp outn ph11 q11 qb11 vdd 0 sampler
xsampler12 outp outn ph12 q12 qb12 vdd 0 sampler
xsampler13 outp outn ph13 q13 qb13 vdd 0 sampler
xsampler14 outp outn ph14 q14 qb14 vdd 0 sampler
xsampler15 outp outn ph15 q15 qb15 vdd 0 sampler
xsampler16 outp outn ph16 q16 qb16 vdd 0 sampler
xsampler17 outp outn ph17 q17 qb17 vdd 0 sampler
xsampler18 outp outn ph18 q18 qb18 vdd 0 sampler
xsampler19 outp outn ph19 q19 qb19 vdd 0 sampler
xretimer q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 cka ckb s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 vdd 0 retimer

* wires outside the ring as in the slice top
cw_ph0 ph0 0 9f
cw_ph1 ph1 0 9f
cw_ph2 ph2 0 9f
cw_ph3 ph3 0 9f
cw_ph4 ph4 0 9f
cw_ph5 ph5 0 9f
cw_ph6 ph6 0 9f
cw_ph7 ph7 0 9f
cw_ph8 ph8 0 9f
cw_ph9 ph9 0 9f
cw_ph10 ph10 0 9f
cw_ph11 ph11 0 9f
cw_ph12 ph12 0 9f
cw_ph13 ph13 0 9f
cw_ph14 ph14 0 9f
cw_ph15 ph15 0 9f
cw_ph16 ph16 0 9f
cw_ph17 ph17 0 9f
cw_ph18 ph18 0 9f
cw_ph19 ph19 0 9f
cw_cka cka 0 22f
cw_ckb ckb 0 22f
cw_ckl ckl 0 15f

* logic clock root, estimated
cckl ckl 0 10f

* latched state, both outputs of a stage equal and successive stages alternating
.ic v(xring.a0)={vhigh} v(xring.b0)={vhigh} v(xring.a1)=0 v(xring.b1)=0 v(xring.a2)={vhigh} v(xring.b2)={vhigh} v(xring.a3)=0 v(xring.b3)=0 v(xring.a4)={vhigh} v(xring.b4)={vhigh}
.ic v(xring.a5)=0 v(xring.b5)=0 v(xring.a6)={vhigh} v(xring.b6)={vhigh} v(xring.a7)=0 v(xring.b7)=0 v(xring.a8)={vhigh} v(xring.b8)={vhigh} v(xring.a9)=0 v(xring.b9)=0

.control
set num_threads=1

* supply ramp
* a ph0 edge while rst is high ends the pass, because a ring that runs through
* the reset would take many minutes to reach the release
stop when v(ph0) > $&thr when v(rst) > $&thr
tran 100p $&tstop 0 20n
delete all
let above = v(ph0) gt thr
let high = v(rst) gt thr
let last = length(above) - 1
let before = last - 1
let rising = above[1,$&last] - above[0,$&before]
let held = high[1,$&last]
let ramp_edges = mean((rising gt 0) * held) * last

* a pass that ended under reset has no release to measure, so only its edges are printed
if ramp_edges > 0
  let edges_in_reset = ramp_edges
  print edges_in_reset
else
  meas tran ramp_rst_low when v(rst)=$&thr fall=1
  meas tran ramp_first when v(ph0)=$&thr rise=1 from=$&trel
  meas tran iring_a find i(vsense_ring) at=$&trel
  meas tran ictle_a find i(vsense_ctle) at=$&trel
  meas tran idac_a find i(vsense_dac) at=$&trel
  let ramp_start = (ramp_first - ramp_rst_low) * 1e9
  let iring_ua = iring_a * 1e6
  let ictle_ua = ictle_a * 1e6
  let idac_ua = idac_a * 1e6

  * latched state at full supply
  alterparam latched=1
  reset
  tran 10p $&tstop 0 100p
  let above = v(ph0) gt thr
  let high = v(rst) gt thr
  let last = length(above) - 1
  let before = last - 1
  let rising = above[1,$&last] - above[0,$&before]
  let held = high[1,$&last]
  let latch_edges = mean((rising gt 0) * held) * last
  meas tran latch_rst_low when v(rst)=$&thr fall=1
  meas tran latch_first when v(ph0)=$&thr rise=1 from=$&trel
  let latch_start = (latch_first - latch_rst_low) * 1e9

  let edges_in_reset = tran1.ramp_edges + latch_edges
  let startup_ns = (tran1.ramp_start + latch_start + abs(tran1.ramp_start - latch_start)) / 2
  let iring_ua = tran1.iring_ua
  let ictle_ua = tran1.ictle_ua
  let idac_ua = tran1.idac_ua
  print edges_in_reset startup_ns iring_ua ictle_ua idac_ua
end
.endc
.end

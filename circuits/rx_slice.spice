.subckt rx_slice padp padn band0 band1 d0 d1 d2 d3 d4 rst s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 ckl vdd vss

* supply meters, one per block; the term and the filter draw from no supply
vsupply_ctle vdd vdd_ctle 0
vsupply_samplers vdd vdd_samplers 0
vsupply_ring vdd vdd_ring 0
vsupply_dac vdd vdd_dac 0
vsupply_bias vdd vdd_bias 0
vsupply_retimer vdd vdd_retimer 0

xterm padp padn vss term
xctle padp padn outp outn ictle vdd_ctle vss ctle
xbias ictle idac iring vdd_bias vss bias

* samplers, one per ring phase
xsampler0 outp outn ph0 q0 qb0 vdd_samplers vss sampler
xsampler1 outp outn ph1 q1 qb1 vdd_samplers vss sampler
xsampler2 outp outn ph2 q2 qb2 vdd_samplers vss sampler
xsampler3 outp outn ph3 q3 qb3 vdd_samplers vss sampler
xsampler4 outp outn ph4 q4 qb4 vdd_samplers vss sampler
xsampler5 outp outn ph5 q5 qb5 vdd_samplers vss sampler
xsampler6 outp outn ph6 q6 qb6 vdd_samplers vss sampler
xsampler7 outp outn ph7 q7 qb7 vdd_samplers vss sampler
xsampler8 outp outn ph8 q8 qb8 vdd_samplers vss sampler
xsampler9 outp outn ph9 q9 qb9 vdd_samplers vss sampler
xsampler10 outp outn ph10 q10 qb10 vdd_samplers vss sampler
xsampler11 outp outn ph11 q11 qb11 vdd_samplers vss sampler
xsampler12 outp outn ph12 q12 qb12 vdd_samplers vss sampler
xsampler13 outp outn ph13 q13 qb13 vdd_samplers vss sampler
xsampler14 outp outn ph14 q14 qb14 vdd_samplers vss sampler
xsampler15 outp outn ph15 q15 qb15 vdd_samplers vss sampler
xsampler16 outp outn ph16 q16 qb16 vdd_samplers vss sampler
xsampler17 outp outn ph17 q17 qb17 vdd_samplers vss sampler
xsampler18 outp outn ph18 q18 qb18 vdd_samplers vss sampler
xsampler19 outp outn ph19 q19 qb19 vdd_samplers vss sampler

* clocking
xring vctrl band0 band1 iring rst ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 cka ckb ckl vdd_ring vss ring
xdac d0 d1 d2 d3 d4 dacout idac vdd_dac vss dac
xfilter dacout vctrl vss filter

* estimated wires outside the ring, 60 um of met2 to each sampler,
* 150 um to the retimer and 100 um to the logic clock root
cw_ph0 ph0 vss 9f
cw_ph1 ph1 vss 9f
cw_ph2 ph2 vss 9f
cw_ph3 ph3 vss 9f
cw_ph4 ph4 vss 9f
cw_ph5 ph5 vss 9f
cw_ph6 ph6 vss 9f
cw_ph7 ph7 vss 9f
cw_ph8 ph8 vss 9f
cw_ph9 ph9 vss 9f
cw_ph10 ph10 vss 9f
cw_ph11 ph11 vss 9f
cw_ph12 ph12 vss 9f
cw_ph13 ph13 vss 9f
cw_ph14 ph14 vss 9f
cw_ph15 ph15 vss 9f
cw_ph16 ph16 vss 9f
cw_ph17 ph17 vss 9f
cw_ph18 ph18 vss 9f
cw_ph19 ph19 vss 9f
cw_cka cka vss 22f
cw_ckb ckb vss 22f
cw_ckl ckl vss 15f

xretimer q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 cka ckb s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 vdd_retimer vss retimer
.ends

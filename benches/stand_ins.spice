* stand-ins for closing the lane before the transistor blocks exist
* never part of the slice: benches/lane.py --stand-ins puts them in place of the cells

.subckt term inp inn vss
r1 inp ctap 50
r2 inn ctap 50
c1 ctap vss 10p
.ends

* ctle as a zero at 120 MHz and poles at 600 MHz and 2 GHz, 0 dB at dc
.subckt ctle inp inn outp outn ibias vdd vss
ein n1 vss inp inn 1
rzero n1 n2 4k
czero n1 n2 331.6f
rpole n2 vss 1k
egain n3 vss n2 vss 5
rout n3 n4 1k
cout n4 vss 79.6f
vcm cm vss 1.2
ep drivep cm n4 vss 0.5
en driven cm n4 vss -0.5
rp drivep outp 100
rn driven outn 100
rib ibias vss 10k
.ends

.subckt sampler inp inn clk q qb vdd vss
bdiff diff vss v = v(inp) > v(inn) ? 1.8 : 0
aadc [diff clk] [ddiff dclk] samplerbridge
aff ddiff dclk zero zero dq dqb samplerff
azero zero samplerzero
adac [dq dqb] [q qb] samplerdac
.model samplerbridge adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model samplerff d_dff(clk_delay=50e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model samplerzero d_pulldown(load=1e-12)
.model samplerdac dac_bridge(out_low=0 out_high=1.8 t_rise=50e-12 t_fall=50e-12)
.ends

* ideal 250 MHz phases, vctrl ignored
.subckt ring vctrl band0 band1 iring rst ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 cka ckb ckl vdd vss
vph0 ph0 vss pulse(0 1.8 0p 50p 50p 1.95n 4n)
vph1 ph1 vss pulse(0 1.8 200p 50p 50p 1.95n 4n)
vph2 ph2 vss pulse(0 1.8 400p 50p 50p 1.95n 4n)
vph3 ph3 vss pulse(0 1.8 600p 50p 50p 1.95n 4n)
vph4 ph4 vss pulse(0 1.8 800p 50p 50p 1.95n 4n)
vph5 ph5 vss pulse(0 1.8 1000p 50p 50p 1.95n 4n)
vph6 ph6 vss pulse(0 1.8 1200p 50p 50p 1.95n 4n)
vph7 ph7 vss pulse(0 1.8 1400p 50p 50p 1.95n 4n)
vph8 ph8 vss pulse(0 1.8 1600p 50p 50p 1.95n 4n)
vph9 ph9 vss pulse(0 1.8 1800p 50p 50p 1.95n 4n)
vph10 ph10 vss pulse(0 1.8 2000p 50p 50p 1.95n 4n)
vph11 ph11 vss pulse(0 1.8 2200p 50p 50p 1.95n 4n)
vph12 ph12 vss pulse(0 1.8 2400p 50p 50p 1.95n 4n)
vph13 ph13 vss pulse(0 1.8 2600p 50p 50p 1.95n 4n)
vph14 ph14 vss pulse(0 1.8 2800p 50p 50p 1.95n 4n)
vph15 ph15 vss pulse(0 1.8 3000p 50p 50p 1.95n 4n)
vph16 ph16 vss pulse(0 1.8 3200p 50p 50p 1.95n 4n)
vph17 ph17 vss pulse(0 1.8 3400p 50p 50p 1.95n 4n)
vph18 ph18 vss pulse(0 1.8 3600p 50p 50p 1.95n 4n)
vph19 ph19 vss pulse(0 1.8 3800p 50p 50p 1.95n 4n)
vcka cka vss pulse(0 1.8 1800p 50p 50p 1.95n 4n)
vckb ckb vss pulse(0 1.8 3800p 50p 50p 1.95n 4n)
vckl ckl vss pulse(0 1.8 1400p 50p 50p 1.95n 4n)
rrst rst vss 1meg
riring iring vss 10k
.ends

.subckt dac d0 d1 d2 d3 d4 out idac vdd vss
gout vss out value = {40u + 1u * (v(d0)/v(vdd) + 2*v(d1)/v(vdd) + 4*v(d2)/v(vdd) + 8*v(d3)/v(vdd) + 16*v(d4)/v(vdd))}
ridac idac vdd 10k
.ends

.subckt filter in vctrl vss
rload in vss 12.8k
rseries in vctrl 59k
cfilter vctrl vss 4.1p
.ends

.subckt bias ictle idac iring vdd vss
ictle vdd ictle 50u
iiring vdd iring 50u
iidac idac vss 50u
.ends

.subckt retimer d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 cka ckb q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 vdd vss
aadc [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 cka ckb] [dd0 dd1 dd2 dd3 dd4 dd5 dd6 dd7 dd8 dd9 dd10 dd11 dd12 dd13 dd14 dd15 dd16 dd17 dd18 dd19 dcka dckb] retimerbridge
alatch0 dd0 dcka zero zero dq0 dqb0 retimerlatch
alatch1 dd1 dcka zero zero dq1 dqb1 retimerlatch
alatch2 dd2 dcka zero zero dq2 dqb2 retimerlatch
alatch3 dd3 dcka zero zero dq3 dqb3 retimerlatch
alatch4 dd4 dcka zero zero dq4 dqb4 retimerlatch
alatch5 dd5 dcka zero zero dq5 dqb5 retimerlatch
alatch6 dd6 dcka zero zero dq6 dqb6 retimerlatch
alatch7 dd7 dcka zero zero dq7 dqb7 retimerlatch
alatch8 dd8 dcka zero zero dq8 dqb8 retimerlatch
alatch9 dd9 dcka zero zero dq9 dqb9 retimerlatch
alatch10 dd10 dckb zero zero dq10 dqb10 retimerlatch
alatch11 dd11 dckb zero zero dq11 dqb11 retimerlatch
alatch12 dd12 dckb zero zero dq12 dqb12 retimerlatch
alatch13 dd13 dckb zero zero dq13 dqb13 retimerlatch
alatch14 dd14 dckb zero zero dq14 dqb14 retimerlatch
alatch15 dd15 dckb zero zero dq15 dqb15 retimerlatch
alatch16 dd16 dckb zero zero dq16 dqb16 retimerlatch
alatch17 dd17 dckb zero zero dq17 dqb17 retimerlatch
alatch18 dd18 dckb zero zero dq18 dqb18 retimerlatch
alatch19 dd19 dckb zero zero dq19 dqb19 retimerlatch
azero zero retimerzero
adac [dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 dq16 dq17 dq18 dq19] [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19] retimerdac
.model retimerbridge adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model retimerlatch d_dlatch(data_delay=100e-12 enable_delay=100e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model retimerzero d_pulldown(load=1e-12)
.model retimerdac dac_bridge(out_low=0 out_high=1.8 t_rise=50e-12 t_fall=50e-12)
.ends

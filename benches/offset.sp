sampler offset, worst of 20

.option klu
vsup vdd 0 {vdd}

* common mode from a ctle at the far end's level, design reference current
xctle far far refp refn ictle vdd 0 ctle
vfar far 0 1.2
iref vdd ictle 50u
bcm cm 0 v = (v(refp) + v(refn)) / 2

* differential ramp of 3.2 mV a clock cycle, from -48 mV up to +48 mV and back down
* a sampler whose threshold lies beyond the ramp never switches and voids the run, and its offset is past the 45 mV limit anyway
vrampp dp cm pwl(0 -24m 8n -24m 128n 24m 248n -24m)
vrampn dn cm pwl(0 24m 8n 24m 128n -24m 248n 24m)
rsrcp dp inp 330
rsrcn dn inn 330
cw_inp inp 0 50f
cw_inn inn 0 50f

* one clock for all samplers, 250 MHz, 80 ps edges
vclk ck 0 pulse(0 {vdd} 0.5n 80p 80p 1.92n 4n)
rclk ck clk 50

* retimer latch gate held closed
vgate gate 0 0
rgate gate lg 1k

* samplers, each with its retimer latch and wire
xsampler0 inp inn clk q0 qb0 vdd 0 sampler
xsampler1 inp inn clk q1 qb1 vdd 0 sampler
xsampler2 inp inn clk q2 qb2 vdd 0 sampler
xsampler3 inp inn clk q3 qb3 vdd 0 sampler
xsampler4 inp inn clk q4 qb4 vdd 0 sampler
xsampler5 inp inn clk q5 qb5 vdd 0 sampler
xsampler6 inp inn clk q6 qb6 vdd 0 sampler
xsampler7 inp inn clk q7 qb7 vdd 0 sampler
xsampler8 inp inn clk q8 qb8 vdd 0 sampler
xsampler9 inp inn clk q9 qb9 vdd 0 sampler
xsampler10 inp inn clk q10 qb10 vdd 0 sampler
xsampler11 inp inn clk q11 qb11 vdd 0 sampler
xsampler12 inp inn clk q12 qb12 vdd 0 sampler
xsampler13 inp inn clk q13 qb13 vdd 0 sampler
xsampler14 inp inn clk q14 qb14 vdd 0 sampler
xsampler15 inp inn clk q15 qb15 vdd 0 sampler
xsampler16 inp inn clk q16 qb16 vdd 0 sampler
xsampler17 inp inn clk q17 qb17 vdd 0 sampler
xsampler18 inp inn clk q18 qb18 vdd 0 sampler
xsampler19 inp inn clk q19 qb19 vdd 0 sampler
xlatch0 q0 lg 0 0 vdd vdd r0 sky130_fd_sc_hd__dlxtp_1
cw_q0 q0 0 4.5f
xlatch1 q1 lg 0 0 vdd vdd r1 sky130_fd_sc_hd__dlxtp_1
cw_q1 q1 0 4.5f
xlatch2 q2 lg 0 0 vdd vdd r2 sky130_fd_sc_hd__dlxtp_1
cw_q2 q2 0 4.5f
xlatch3 q3 lg 0 0 vdd vdd r3 sky130_fd_sc_hd__dlxtp_1
cw_q3 q3 0 4.5f
xlatch4 q4 lg 0 0 vdd vdd r4 sky130_fd_sc_hd__dlxtp_1
cw_q4 q4 0 4.5f
xlatch5 q5 lg 0 0 vdd vdd r5 sky130_fd_sc_hd__dlxtp_1
cw_q5 q5 0 4.5f
xlatch6 q6 lg 0 0 vdd vdd r6 sky130_fd_sc_hd__dlxtp_1
cw_q6 q6 0 4.5f
xlatch7 q7 lg 0 0 vdd vdd r7 sky130_fd_sc_hd__dlxtp_1
cw_q7 q7 0 4.5f
xlatch8 q8 lg 0 0 vdd vdd r8 sky130_fd_sc_hd__dlxtp_1
cw_q8 q8 0 4.5f
xlatch9 q9 lg 0 0 vdd vdd r9 sky130_fd_sc_hd__dlxtp_1
cw_q9 q9 0 4.5f
xlatch10 q10 lg 0 0 vdd vdd r10 sky130_fd_sc_hd__dlxtp_1
cw_q10 q10 0 4.5f
xlatch11 q11 lg 0 0 vdd vdd r11 sky130_fd_sc_hd__dlxtp_1
cw_q11 q11 0 4.5f
xlatch12 q12 lg 0 0 vdd vdd r12 sky130_fd_sc_hd__dlxtp_1
cw_q12 q12 0 4.5f
xlatch13 q13 lg 0 0 vdd vdd r13 sky130_fd_sc_hd__dlxtp_1
cw_q13 q13 0 4.5f
xlatch14 q14 lg 0 0 vdd vdd r14 sky130_fd_sc_hd__dlxtp_1
cw_q14 q14 0 4.5f
xlatch15 q15 lg 0 0 vdd vdd r15 sky130_fd_sc_hd__dlxtp_1
cw_q15 q15 0 4.5f
xlatch16 q16 lg 0 0 vdd vdd r16 sky130_fd_sc_hd__dlxtp_1
cw_q16 q16 0 4.5f
xlatch17 q17 lg 0 0 vdd vdd r17 sky130_fd_sc_hd__dlxtp_1
cw_q17 q17 0 4.5f
xlatch18 q18 lg 0 0 vdd vdd r18 sky130_fd_sc_hd__dlxtp_1
cw_q18 q18 0 4.5f
xlatch19 q19 lg 0 0 vdd vdd r19 sky130_fd_sc_hd__dlxtp_1
cw_q19 q19 0 4.5f

.control
set num_threads=1
tran 5p 250n 0 100p
let half = v(vdd)[0] / 2
let t_clock = 0.54n
let period = 4n
let slope = 0.096 / 120n
let ramp_start = 8n
let ramp_peak = 128n
let offsets = vector(20) * 0
let failed = 0

* threshold up and down, each the midpoint between the last two clock edges
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  let t_up = -1
  let t_down = -1
  meas tran t_up when v(q$k)=$&half rise=1 td=2n
  meas tran t_down when v(q$k)=$&half fall=1 td=$&ramp_peak
  if t_up < ramp_start | t_down < ramp_peak
    echo "offset bench: sampler $k did not decide within the ramp"
    let failed = failed + 1
  else
    let edge_up = t_clock + floor((t_up - t_clock) / period) * period
    let edge_down = t_clock + floor((t_down - t_clock) / period) * period
    let up = -0.048 + (edge_up - ramp_start) * slope - slope * period / 2
    let down = 0.048 - (edge_down - ramp_peak) * slope + slope * period / 2
    let offsets[$k] = floor((up + down) / 2 * 1e5 + 0.5) / 100
    echo "sampler $k up $&up down $&down"
  end
end

if failed = 0
  let worst_mv = vecmax(abs(offsets))
  let mean_mv = mean(offsets)
  let sigma_mv = sqrt(mean((offsets - mean_mv)^2))
  print worst_mv mean_mv sigma_mv
end
.endc
.end

.subckt retimer d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 cka ckb q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 vdd vss
* samples 0 to 9, open while cka is high
xlatch0 d0 cka vss vss vdd vdd q0 sky130_fd_sc_hd__dlxtp_1
xlatch1 d1 cka vss vss vdd vdd q1 sky130_fd_sc_hd__dlxtp_1
xlatch2 d2 cka vss vss vdd vdd q2 sky130_fd_sc_hd__dlxtp_1
xlatch3 d3 cka vss vss vdd vdd q3 sky130_fd_sc_hd__dlxtp_1
xlatch4 d4 cka vss vss vdd vdd q4 sky130_fd_sc_hd__dlxtp_1
xlatch5 d5 cka vss vss vdd vdd q5 sky130_fd_sc_hd__dlxtp_1
xlatch6 d6 cka vss vss vdd vdd q6 sky130_fd_sc_hd__dlxtp_1
xlatch7 d7 cka vss vss vdd vdd q7 sky130_fd_sc_hd__dlxtp_1
xlatch8 d8 cka vss vss vdd vdd q8 sky130_fd_sc_hd__dlxtp_1
xlatch9 d9 cka vss vss vdd vdd q9 sky130_fd_sc_hd__dlxtp_1

* samples 10 to 19, open while ckb is high
xlatch10 d10 ckb vss vss vdd vdd q10 sky130_fd_sc_hd__dlxtp_1
xlatch11 d11 ckb vss vss vdd vdd q11 sky130_fd_sc_hd__dlxtp_1
xlatch12 d12 ckb vss vss vdd vdd q12 sky130_fd_sc_hd__dlxtp_1
xlatch13 d13 ckb vss vss vdd vdd q13 sky130_fd_sc_hd__dlxtp_1
xlatch14 d14 ckb vss vss vdd vdd q14 sky130_fd_sc_hd__dlxtp_1
xlatch15 d15 ckb vss vss vdd vdd q15 sky130_fd_sc_hd__dlxtp_1
xlatch16 d16 ckb vss vss vdd vdd q16 sky130_fd_sc_hd__dlxtp_1
xlatch17 d17 ckb vss vss vdd vdd q17 sky130_fd_sc_hd__dlxtp_1
xlatch18 d18 ckb vss vss vdd vdd q18 sky130_fd_sc_hd__dlxtp_1
xlatch19 d19 ckb vss vss vdd vdd q19 sky130_fd_sc_hd__dlxtp_1

* estimated wire load, 20 um of met1 per latch on each gate net
cw_cka cka vss 30f
cw_ckb ckb vss 30f

* estimated wire load, 30 um of met1 from each sampler
cw_d0 d0 vss 4.5f
cw_d1 d1 vss 4.5f
cw_d2 d2 vss 4.5f
cw_d3 d3 vss 4.5f
cw_d4 d4 vss 4.5f
cw_d5 d5 vss 4.5f
cw_d6 d6 vss 4.5f
cw_d7 d7 vss 4.5f
cw_d8 d8 vss 4.5f
cw_d9 d9 vss 4.5f
cw_d10 d10 vss 4.5f
cw_d11 d11 vss 4.5f
cw_d12 d12 vss 4.5f
cw_d13 d13 vss 4.5f
cw_d14 d14 vss 4.5f
cw_d15 d15 vss 4.5f
cw_d16 d16 vss 4.5f
cw_d17 d17 vss 4.5f
cw_d18 d18 vss 4.5f
cw_d19 d19 vss 4.5f
.ends

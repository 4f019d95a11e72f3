Design review
=============

The slice plan was reviewed against the specification before design work, and a second set of cases was worked through the plan afterwards. No circuit was simulated in either review. The first lane was then reviewed with simulations of single blocks, of the lane at ss, 1.71 V, -40 °C and of the receive logic. Each finding below changed the plan or the design. The last column names the test or run that covers the finding, or says plainly that it has not been run because its part is not built yet, or that nothing covers it. Parts not built yet are listed in signoff/pending with the rule that they must follow. Rows, benches and faults are those of signoff/barso.toml unless signoff/ring.toml is named, pytest tests are named by file and function, and the logic bench cases are the lines of tests/cases/logic.txt. Figures quoted from CI come from the CI run of commit ddcc10f, and those of the review of the routed logic from the CI run of 2d15ba9.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Four ring bands 1.2 apart with f(31)/f(0) of only 1.4 leave a quarter of possible ring speeds in a gap between bands, so no band spans 225 to 275 MHz at an unlucky corner.
     - breaks tune_low and tune_high
     - f(31)/f(0) of at least 1.55 in every band with 1.2 spacing, about 1.4 % of frequency per DAC code.
     - Rows tune_low and tune_high of the ring bench (benches/ring.py) at every corner and their crossing rows, all met. The bench also prints every band's mid code and the band_step and band_ratio of the band that acquisition keeps, at the corners, crossings and five mismatch samples, but no row judges them. The ratio rule is missed (1.53 at slow) and listed as ring_band_budget in signoff/pending (note "Ring band budget").
   * - 2
     - Constant or idle input reaches LOCKED, because acquisition uses only the reference, the FIFO stays centred and a self-synchronising PRBS7 checker predicts zeros without error. Reset words could also lock the checker in the lane.
     - breaks logic_no_transitions
     - Transition watchdog after ACQUIRE, PRBS lock only with at least 48 ones in 127 bits and no run over 7, and the lane compares with the sent bits at one alignment over the whole record.
     - tests/test_rx_logic.py, test_constant_input_never_locks (all-zero and all-one input), tests/test_measure.py, test_reset_words_ahead_of_data_count_as_errors, and logic bench cases constant_zero, constant_one, idle_start and idle_after_lock (row logic_no_transitions).
   * - 3
     - A fine-phase detector with absolute indices balances an edge between samples 4 and 5 at phase 2 and samples on the edge.
     - breaks the PRBS rows
     - Counts rotated so the previous phase is the centre, result mapped back as (k + previous - 2) mod 5.
     - tests/test_fine_phase.py, test_boundary_never_gives_the_far_phase (cases across the 4/0 boundary), tests/test_rx_logic.py, test_prbs_stream with the streams plus_0p5_percent and minus_1_percent (held offsets), and logic bench cases offset_plus_0p5 to offset_minus_2 (slips printed, row logic_lock).
   * - 4
     - A down-sampler that adds or drops a bit only on a 4/0 wrap duplicates a bit when the estimate steps by +2 without a wrap.
     - breaks the PRBS rows at slow
     - Gap rule: gap = 5 + c_new - c_old, 2 or less gives 7 bits, 8 or more gives 9.
     - tests/test_downsampler.py, test_every_pair_against_the_cases (all 25 pairs of tests/cases/downsampler.txt), and tests/test_rx_logic.py, test_prbs_stream with the stream jitter_0p3_uipp_plus_0p5_percent (0.3 UIpp of deterministic jitter).
   * - 5
     - Retimer and logic clocks hung on three sampler phases skew those phases by about 77 ps at slow.
     - breaks the phase-step rows
     - Separate tap buffer on every stage, used or dummy, and phase steps measured at the sampler clock pins.
     - Ring bench with the lane's loads at every corner and crossing, rows phase_step_min and phase_step_max and their mismatch and crossing rows. The lane bench prints the sampler clock steps it saw (clock_step_min_ps and clock_step_max_ps), which no row judges.
   * - 6
     - Retiming on ph10 and ph0 left the bare sampler clock-to-q as hold margin, and no constraint covered the capture at slow.
     - eats the timing margins
     - Retime on ph9 and ph19, capture on a tap of ph6 or ph7, window written as the input delay of s[19:0].
     - Blocks bench rows retiming_setup and retiming_hold at every corner, and the PRBS rows of the lane bench at every corner. Flow bench rows setup_slack_slow, hold_slack_slow, setup_slack_fast and hold_slack_fast, with the input delays of s[19:0] taken from the blocks bench's retiming window at slow and fast (flow/retiming_window.tcl).
   * - 7
     - Truncated loop shift and code search park the fill 16 UI from centre with +300 ppm, outside a usable fill of 8 to 55.
     - eats the FIFO margin
     - Rounding in loop_dac and in the acquisition search.
     - Rows settled_fill_low and settled_fill_high of the blocks bench (model) at every corner. The logic bench prints the settled fill of its spread cases at +300 ppm (fill_min and fill_max, 35 to 37), which no row judges.
   * - 8
     - The plan did not say how the extracted ring reaches the ring, mismatch and lane rows.
     - rows could pass on the schematic
     - Layout key of the ring in signoff/barso.toml once drawn, and signoff/ring.toml for its own row.
     - The ring's layout key in signoff/barso.toml, so the ring, startup, blocks and lane benches simulate its extraction (their run notes list every other block, and not the ring, as simulated from the schematic), and row phase_step_error of signoff/ring.toml on the layout with DRC and LVS.
   * - 9
     - The lane's energy covers only transistors while the budget counted the logic, leaving 1 % margin.
     - minor
     - Transistor energy from the lane, logic power from the flow, both and their sum in the datasheet.
     - Row energy of the lane bench at tt (stretch). The flow bench prints the logic's power at typical with the logic bench's activity (logic_power_mw, row logic_power of at most 10 mW), and the datasheet gives both figures and their sum.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - After lock, a ring drift of 6 % at a fixed code needs more than the three or four codes of correction that the usable fill allows, because the base code is updated only in CENTRE. The FIFO overflows although the DAC has range left.
     - breaks reception over temperature and supply drift
     - In LOCKED, step the base code by one towards the correction whenever its average over a full spread period reaches one code.
     - Logic bench case ring_drift (6 % drift over 250 µs after lock, row logic_lock).
   * - R2
     - Frequency acquisition measures the mid code of every band, so at a slow corner the logic clock, taken from the ring, reaches 300 to 430 MHz while the logic is timed at 250 MHz.
     - wrong band or bad state during acquisition
     - Measure bands from the slowest upwards and stop at the first whose mid code exceeds 250 MHz, and time ckl in the flow at about 300 MHz.
     - tests/test_acquire.py, test_search_stops_at_the_first_band_above, and every logic bench case that acquires. During the search only the ring counter runs on ckl, and the flow bench times it at the ring's top rate of 527 MHz while the rest of the ckl logic is held in reset (finding 38), rows setup_slack_slow and setup_slack_fast.
   * - R3
     - The watchdog's repeat test fails valid 1010 data when the spread holds the edges still for a microsecond, and misses an idle line whose samplers toggle at random.
     - false FAIL on good data, missed idle line
     - Count a cycle as idle when it has no transition or holds a run of only one or two samples.
     - Logic bench cases alternating (1010 data held still by the spread stays LOCKED) and idle_start, idle_after_lock (seeded random offsets and noise end in FAIL with cause no_transitions).
   * - R4
     - A ring of 20 inversions has a latched state with equal outputs in every stage, held by the main devices against the keepers, so a supply ramp can leave the ring stopped with no logic clock.
     - no clock, no failure flagged
     - A reset-driven device forces one stage differential, and the ring starts when reset is released.
     - Rows ring_startup and startup_reset_edges (benches/ring_startup.sp, the ring started after a supply ramp and from its latched state at band 3, code 31) at every corner, their crossing rows, and the fault reset_unwired_edges (tests/faults/ring_reset_unwired.patch), which leaves stage 0 without its reset device and must fail startup_reset_edges.

Review of the first lane
------------------------

The first lane (schematic, three locked corners) was read as at a design review and run outside CI: the netlists and benches were read, single blocks were simulated at the locked corners and at their crossings, the whole lane was run at ss, 1.71 V, -40 °C, and the receive logic was fed sample streams with offsets and jitter that the earlier tests did not contain. Findings 19 to 22 came from a further reading of the changes with bit-true scripts.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - At ss, 1.71 V, -40 °C the bias start-up node stays high and holds the core at 2.9 µA against 50 µA at tt, so the ring does not run.
     - slice dead inside the specified range
     - Start-up that releases once the core carries current, checked on a supply ramp.
     - Rows bias_alive and bias_alive_crossings (ring reference current after a supply ramp) at every corner and at both ends of temperature and supply. The crossings of passives against transistors were run once by hand, outside CI (note "Start-up across corners and crossings").
   * - 11
     - The ring's reference current spreads from 34 µA (ss, 1.89 V, -40 °C) to 83 µA (ff, 125 °C), and at ss and -40 °C band 3 at code 31 reaches only 204 MHz, so no band spans 225 to 275 MHz.
     - breaks tune_high inside the specified range
     - The vctrl-to-current converter became a degenerated PMOS pair with headroom at every corner, and the band legs step the stage current by about 1.38, so the bands step by about 1.25 in frequency with a per-band ratio of 1.56 to 1.97.
     - Rows tune_low, tune_high, tune_low_crossings and tune_high_crossings of the ring bench. The crossings of passives against transistors were run once by hand, outside CI (note "Ring tuning over corners and crossings").
   * - 12
     - At slow, band 3, code 31, the 0.42 µm reset NMOS does not hold stage 0, so ph0 rises while rst is high and the start-up row passes without testing the reset.
     - start-up row and its fault prove nothing at slow
     - Stage 0's starved rails are clamped while rst is high, so its reset devices hold it at band 3, code 31.
     - Rows startup_reset_edges and ring_startup (at most 1 ns) with their crossing rows, and the fault reset_unwired_edges.
   * - 13
     - Weights of 4 and 8 at distances 3 and 4 in the fine-phase detector let one or two far transitions balance the majority, so a steady offset of 1 to 2 % with deterministic jitter inserts a bit.
     - breaks the PRBS rows under drift with jitter
     - Weights 2^(d-1) for d of 1 and 2, and 2 beyond.
     - tests/test_fine_phase.py, test_cases on tests/cases/fine_phase.txt (cases where one far transition used to win), and logic bench cases offset_plus_0p5 to offset_minus_2 with deterministic and random jitter, each printing its slips.
   * - 14
     - After the first FIFO overflow or underflow the pointers wrap, the flags repeat, nothing re-centres the FIFO and the checker stays locked while its error count saturates.
     - loses data for good after one slip
     - Flag once and hold. Training re-centres and returns to PRBS_LOCK, and three slips in a row end in FAIL with cause fifo.
     - tests/test_logic_rtl.py, test_fifo_error_is_held_until_recentre and test_three_fifo_errors_in_a_period_fail, and logic bench case ring_step (a ring step of -6 % overflows the FIFO, which is re-centred and relocks, row logic_lock).
   * - 15
     - The vctrl-to-current converter is outside its linear range at code 0, so the first code moves the current by 0.11 µA at fast against 1.2 µA in mid range, and the DAC's pedestal switch leaves its source out of saturation at slow, code 31.
     - margin of the tuning rows and the loop gain
     - The converter is linear over the whole DAC range (note "Control converter out of its range"), and the DAC's switches are sized for their currents. The sources are one instance each with m and mult (note "DAC sources as multiplied instances").
     - Ring bench figures dac_step_min_pct, dac_step_max_pct and mhz_per_code at every corner and crossing (0.84 to 3.14 % a code), which no row judges. Rows tune_low and tune_high hold the range.
   * - 16
     - The sampler's input pair is lvt with no shown need, although lvt matches about 1.6 times worse.
     - offset margin
     - Regular nfet_01v8 input pair, because a slow and cold run showed no need for lvt (note "Sampler input pair device").
     - Offset bench with ten mismatch samples (row sampler_offset) and without mismatch at both ends of temperature and supply (row sampler_offset_crossings).
   * - 17
     - Several passives have sizes that the kit's generators cannot draw, and one resistor is mostly head resistance.
     - no layout could match the schematic
     - Kit widths of res_high_po and arrayed MIM units of at most 30 µm.
     - Not covered by any test for the blocks that are not drawn. Their changed netlists (term, ctle, bias and filter) were read against the kit's widths (notes "CTLE passives at drawable sizes" and "Filter capacitor as an array"). The ring's res_high_po is drawn by the kit's generator and matched by LVS in signoff/ring.toml.
   * - 18
     - The start-up bench loads the phases with 10 fF, and band, code and reset are ideal sources in every bench.
     - bench loads differ from the lane
     - Lane loads on every phase, and control inputs through a source resistance with real edges.
     - Start-up, ring, offset, blocks and lane benches drive band, code, reset and clocks through 1 kΩ with real edges, and load every phase with the 20 samplers and the retimer. No test checks the bench loads, which were read in the decks.
   * - 19
     - An idle line reads a fixed pattern of sampler offsets that repeats every ring cycle, and its runs of three and four samples make no window idle under a rule of runs of one or two samples only, so a line that drops in LOCKED stays LOCKED.
     - breaks logic_no_transitions
     - Idle means no transition, or two or more interior runs of one or two samples.
     - tests/test_watchdog_sweep.py, test_idle_draws_expire (detector, picker and watchdog over 1000 seeded idle-line draws), and logic bench cases idle_start, idle_after_lock, alternating and prbs_jitter (rows logic_no_transitions and logic_lock).
   * - 20
     - The reset device stops the ring and ckl is a ring tap, so training on ckl that raises rst stops its own clock.
     - the slice never leaves RESET
     - The reset pulse is timed by a counter on the reference clock, and a ring with no ckl after release ends in FAIL with cause ring.
     - Logic bench cases dead_ring (row logic_ring_fail) and restart.
   * - 21
     - Acquisition that stops at the first band whose mid code exceeds 250 MHz keeps a band whose code 0 can lie above 248.7 MHz once the band step exceeds about 1.22.
     - false FAIL acquisition or FIFO underflow with a wider band grid
     - Keep band b or b-1 by comparing count(b-1) x count(b) with the target count squared.
     - tests/test_acquire.py, test_band_nearer_in_ratio, logic bench cases with band steps of 1.2 (grid_step_1p2), of 1.3 with code 0 of the first band past the target at 250 MHz (grid_step_1p3) and of the designed grid, and the fault acquisition_band_rule, which reverses the rule and must fail logic_lock.
   * - 22
     - Bimodal jitter two phases apart, closing the eye by 0.4 UI, leaves only the centre sample safe, and the picker slips 300 to 1000 times in 8000 bits.
     - the picker needs more eye than the specification's row
     - The design target of 0.7 UI at slow is the detector's requirement.
     - Logic bench case bimodal_0p4ui, a listed miss: it stays LOCKED but slips 27 times in its run of 100 µs.
   * - 23
     - The ring's schematic estimates 4 fF of wire on each ring node, and the drawn ring carries 19 to 21 fF, couplings to the complementary and next nodes included, so the extracted ring reaches only 192 MHz at band 3 at tt.
     - the drawn ring cannot be tuned to 250 MHz, and every ring and lane figure on the schematic is optimistic
     - The stage was resized for a lumped 24 fF a node. Inverters, keepers and node reset devices became 2.5 times wider, starved devices and clamps 1.5 times, the rails run at 4.4 times the band leg current and the band 3 leg was widened (note "Ring resized for its drawn node load"). The wider devices were drawn in height at the old stage width, so the extracted nodes carry 19.9 to 21.7 fF (note "Ring layout after the resize"). The ring's schematic lost its wire estimates and the slice simulates the extraction. Two rules of the ring budget stay missed after five recorded changes, at best f(31)/f(0) of 1.53 at slow against 1.55 and 1.14 times the largest band step at ss, -40 °C, 1.71 V against 1.22 (note "Ring band budget", row ring_band_budget in signoff/pending). The smallest phase step under mismatch is finding 26.
     - Rows phase_step_error of signoff/ring.toml and tune_low, tune_high, the phase-step rows, their crossing and mismatch rows and the lane rows of signoff/barso.toml, all on the extracted ring.

Review of the drawn ring
------------------------

The slice with the drawn ring was read and run outside CI: the ring's circuit and notes, the front end at operating points, DC sweeps, AC and .noise at crossings of devices, passives, temperature and supply, the receive logic closed around a ring and far-end model, the held-out open-loop streams fed to the picker again, and the whole transistor lane at crossings with a far end off the ring's rate. Findings 33 to 35 came from a further reading of the answers to findings 24 to 32 with bit-true scripts and ngspice runs.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - A line that goes idle in LOCKED, whose samplers read fixed offsets such as 00111000011100011100 plus noise, holds transitions and runs of three to five samples, so no cycle is idle under the run rule and the slice stays LOCKED with wrong words while the loop walks the base code.
     - breaks logic_no_transitions on a few percent of dies
     - Transitions on fine phases that fit in no three adjacent phases make a window idle, and the base code holds while the watchdog counts.
     - Logic bench cases offsets_start and offsets_after_lock (row logic_no_transitions), tests/test_logic_rtl.py (test_idle_expires_after_32_ring_cycles for each idle reason, test_valid_window_takes_one_from_the_count and test_base_holds_while_the_watchdog_counts) and the 1000-draw sweep of tests/test_watchdog_sweep.py, whose nine misses in 6000 lines read as 1110 data and are listed.
   * - 25
     - At ff or ss with low resistors, 125 °C, 1.71 V the CTLE tail current rises while its load falls, so the output level drops to 0.86 V and the conducting input device leaves saturation at the end of a long run, taking 43 % of the gain at 500 MHz.
     - eye and margin inside the specified range, and the model's agreement
     - The tail mirror takes its reference from (vdd - vgs) / R in res_high_po inside the bias block, so the load drop is a resistor ratio. The level stays between 1.14 and 1.25 V at every corner and crossing in CI, and falls to 1.116 V at the lowest crossing of passives against devices run by hand. The pair is wider (m = 12) to hold the gain at hot corners and the tails twice as wide for headroom (note "CTLE tail current from a resistor reference").
     - Front-end bench rows ctle_output_level, ctle_tail_saturation, ctle_pair_saturation and ctle_run_end_gain with their crossing rows, and lane row ctle_output_level_lane at every corner. The lane at ff, 125 °C, 1.71 V and the passives crossed against the devices were run once by hand, outside CI (note "Front end with passives crossed against devices").
   * - 26
     - On the extracted ring the smallest adjacent phase step under mismatch is 156.0 ps against 160 ps, because the phase buffer's input inverter turns threshold mismatch into timing error and the drawn a and b nodes skew by up to 16 ps.
     - breaks phase_step_min_mismatch
     - Third attempt: the phase buffer's input inverter at four times the minimum area, gate-only dummy taps and stage inverters 1.2 times wider to pay for the added load (note "Phase steps of the extracted ring under mismatch"). The smallest step under mismatch stays at 156.3 ps in sample 3, which keeps band 1, whose slower node edges turn the same threshold mismatch into more time. The two earlier attempts rebalanced the drawing (best 158.1 ps, not kept).
     - Row phase_step_min_mismatch (five samples at tt, extracted ring). It was missed after the three attempts, and is met at 168.0 ps in the CI runs of 75c8c40 and ddcc10f on the same ring, because the bias block's new devices move signoff's seeded draws to other dies. The die that gave 156.3 ps would still miss, so the row's yield is not known from five samples.
   * - 27
     - The model's eye uses 1 mV of noise and ideal 0.2 UI phases as constants, and the sampler aperture it measures is not used.
     - the model is not built from the simulations at its corner
     - Noise from a .noise run of channel, term and CTLE loaded by the samplers (10 kHz to 10 GHz at the sampler inputs) plus the sampler's own from the gm of its input pair over its window, the twenty sampling instants of the settled ring at the band and code that acquisition keeps, and the pulse averaged over the sampler's window of twice its aperture. In the CI run of ddcc10f the noise is 0.61 to 0.77 mV rms and the phase steps 187.8 to 210.3 ps over the three corners. The offset, the random jitter, the sampler's noise factor and the window's shape are the assumptions left (Lane model, section Assumptions).
     - Blocks bench figures noise_front_mv, noise_sampler_mv, noise_mv, phase_step_min_ps and phase_step_max_ps at every corner, which no row judges, and the eye bench's row model_eye_open on the simulated noise and window. Known inputs in tests/test_measure.py (test_white_density_integrates_to_its_root_bandwidth, test_sampler_noise_of_a_steady_pair), tests/test_blocks.py (test_front_end_noise_of_a_white_density, test_sampler_noise_over_twice_the_aperture, test_model_noise_and_phase_figures_follow_the_measured_blocks), tests/test_model_eye.py (test_window_averages_a_bit_over_its_edges, test_a_late_or_early_sampler_keeps_its_sign) and tests/test_eye_bench.py (test_measured_noise_and_window_enter_the_eye).
   * - 28
     - The ring draws 1.31 mA at tt (schematic), of which the stage bias mirrors, with the rails at 4.4 times their current, and 17 phase-buffer tap outputs that drive only dummies buy nothing.
     - energy
     - Stage bias diodes built of the rail fingers at a rail ratio of about 9, because narrow or stacked diodes for a ratio of 15 to 20 drift against the rails over temperature and raise code 0 by 3 to 4 %, and gate-only dummy taps. 2 pF on vbp and vbn changed nothing, so none was drawn. In the same hand-run deck the extracted ring draws 1.49 mA at tt against 1.59 mA before. The review's 1.31 mA was a schematic figure, and most of the rest is in the phase buffers that drive the sampler clocks (note "Ring supply current").
     - Ring bench figure ring_current_ma at every corner and crossing (1.49 mA at tt), which no row judges, and row energy of the lane bench at tt.
   * - 29
     - CI took 64 to 93 minutes and 370 CPU minutes, and the ring bench at fast passed its 20-minute limit under load, because the CTLE fault reran the blocks bench at every corner and the ring bench measured more points than its rows need.
     - no work lands
     - The ring bench runs only the points its rows need, reads each frequency where two successive periods agree within 0.2 % and runs two sessions at once (note "Ring bench read on settled periods"). The CTLE fault aims at the eye bench (13 CPU seconds a corner, note "Eye row for the CTLE degeneration fault"). The ring's configuration and pytest run beside the slice's, and every time-out is about three times its bench's CPU time.
     - The fresh-clone CI run of ddcc10f took 30.0 minutes on 8 cores, with every time-out at least three times its bench's longest run (Lane bring-up, section CI time).
   * - 30
     - The ring table that acquisition and the model use was measured one or two periods after each band switch inside one transient, so the lane's held ring ran 0.6 to 2.0 % above the model's value at every corner.
     - the loop gain, settled fill and jitter tolerance rest on a table 1 to 2 % off
     - Each point runs from its own release until two successive periods agree within 0.2 % and the phases within 1 %, and fails otherwise. The transient step, not the settling, carried most of the error (253.1 MHz at 50 ps against 254.65 MHz at the lane's 20 ps, note "Ring table and the transient step"), so the points now run at the lane's step.
     - Row ring_model_agreement of the lane bench (the held ring against the model's table, at most 0.75 %, 0.14 % at worst) at every corner, tests/test_measure.py (test_settled_ring_gives_its_period, test_ring_that_still_slows_is_not_settled, test_missing_or_garbled_edges_raise) and tests/test_blocks.py (test_a_ring_that_never_settles_fails_the_point).
   * - 31
     - The held ring runs fast and the far end sends at 0 ppm, so every lane run has the ring faster than the data and the 9-bit path of the down-sampler never runs on transistor samples.
     - a PRBS row that cannot fail on the insert path
     - A 60 ns probe run of the lane's own deck gives the ring's rate, the data's delay and the samplers' decision instant under data. The far end then sends at four bits a ring cycle times 1 plus 300 ppm at tt and fast and 1 minus 300 ppm at slow, with the crossings centred on the picker's wrap in the middle of the compared bits (note "Far end placed against the ring's decision instants").
     - Rows far_end_faster and far_end_slower (the offset measured over the lane's record, at least 200 ppm in the set direction) and picker_inserts and picker_drops (at least one 9 bit window at tt and fast and one 7 bit window at slow), beside the PRBS rows of the same runs. Known inputs in tests/test_measure.py (test_mean_rate_of_a_steady_clock, test_crossing_delay_of_a_delayed_pattern, test_far_end_timing_places_the_bit_and_drifts_the_right_way, test_offset_of_a_faster_far_end_is_positive) and tests/test_lane.py (test_windows_are_counted_by_size).
   * - 32
     - At ss, -40 °C, 1.71 V band 3, code 31 gave 276.02 MHz on the ring bench but 274.05 MHz in a hand-run slice deck, below 275 MHz, so the row passed only on the ring bench.
     - tune_high passes on a bench that differs from the slice
     - The two decks differ by their transient step, not by their loads: at a 30 ps bound both give 276.02 MHz, and the hand-run slice deck had used 50 ps (note "Ring bench read on settled periods"). Band 3 now reaches further with a shorter degeneration resistor and regraded band legs (note "Band grid of the changed ring"), and in CI every tuning point keeps at least 4.7 % of margin in both decks.
     - Rows tune_low and tune_high and their crossing rows, judged on the worse of the ring bench's own deck and the whole slice deck (figures tune_low_bench_mhz, tune_low_slice_mhz, tune_high_bench_mhz, tune_high_slice_mhz).
   * - 33
     - The answer to finding 24 still misses idle lines whose samplers all agree but one, and a line held by a shared offset with one sampler flipping on noise, because each flip clears the idle count. The words are then all zeros or ones, which the checker accepts.
     - breaks logic_no_transitions on a common die
     - Short runs counted over the whole 40-sample window, the spread rule read as a set of phases, a window that is not idle taking one from the count, and a window whose picked bits hold no transition counted as idle.
     - Logic bench cases dissenter_start, dissenter_zeros and dissenter_ones (row logic_no_transitions), and tests/test_watchdog_sweep.py, test_idle_draws_expire at shared offsets of 0, 0.5 and 1 sampler sigma, which misses 0, 1 and 2 draws in 1000 with noise and 1, 2 and 3 without. The nine misses are strict xfails in test_listed_miss.
   * - 34
     - A spread rule written as a distance from the chosen phase flags valid data with random jitter at the specification's eye, and ends the link in FAIL no_transitions.
     - turns slips into a FAIL that ends the link
     - The occupied phases must fit in no three adjacent phases.
     - Logic bench cases alternating, prbs_jitter and bimodal_0p4ui, which print that no_transitions was not flagged (row logic_lock), and tests/test_watchdog_sweep.py, test_prbs_never_alarms (PRBS7 streams with 0.3 UIpp of jitter, the spread and ±300 ppm), which gives no false alarm.
   * - 35
     - A CPU budget of 4 hours fills CI's 120-minute limit on 2 cores, and a bench that runs several simulations at once takes three times its 8-core time on 2 cores.
     - no work lands on a small machine
     - CPU within about 3 hours, time-outs from CPU time, and a short bench with a model row for the circuit fault.
     - The fresh-clone CI run of ddcc10f used 3.65 CPU hours, so the fix is not met. Spread over two cores that is about 110 minutes against the limit of 120, and no run on a 2-core machine was made (Lane bring-up, section CI time). The circuit fault ctle_degeneration_long is aimed at row model_eye_open of the eye bench.

Review of the routed logic
--------------------------

The slice with the logic through the stock flow was read and run outside CI: a fresh clone ran `bash .ci/run`, the receive RTL was synthesised alone and its power estimated at typical, the training was closed around a ring and far-end model in twelve cases (spread, offset, 16 UIpp of sinusoidal jitter at 10 kHz, 0.3 UIpp at 20 MHz, restart through the register port, idle lines and their recovery, band and code overrides), and the plan's answers were read again.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - The routed logic holds 1,446 flip-flops that all clock every cycle (343 of them in acquisition, which clock at the ring rate through tracking), and the flow puts it at 35.6 mW at typical, more than four times the analog lane, so the slice takes 43.2 pJ/bit against the 20 pJ/bit stretch.
     - energy, set by the logic
     - Acquisition's search on the reference clock with only the ring counter on ckl, status and counting registers clock-gated (the register block's snapshot and shadow, the checker's counts and lock search, the FIFO's entries, the ring counter's upper bits and snapshot, the loop's, training's, watchdog's and checker's counters), the detector's second stage rebuilt with 45 fewer flip-flops, and a denser floorplan with clock trees of smaller buffers.
     - Row logic_power of the flow bench (at most 10 mW at typical with the logic bench's activity), not met: 14.8 mW in the CI run of c5a8aa5 against 23.8 mW in that of 2d15ba9 and 35.6 mW before. It is listed in signoff/pending as out of reach after three recorded attempts, each a whole flow run, with the breakdown of each and what is left (note "Power of the receive logic", section Attempts). The datasheet's section Energy gives the lane, the logic and their sum, 22.4 pJ/bit at tt.
   * - 37
     - After acquisition the loop could take the ring to code 31 of the kept band (345 to 375 MHz at some crossings), above the frequency that the flow times, and a band and code override passed any clamp.
     - the logic runs outside its timed frequency
     - The loop's correction clamped to plus or minus 3 codes around the base code, which moves one code at a time in LOCKED. The ring counter runs on as a frequency monitor over windows of 16 reference cycles, and a count above the limit holds the ckl logic in reset and ends training in FAIL with cause ring_fast. The limit (344 MHz) and the flow's ckl period (2.90 ns) are generated by flow/ring_limit.py from a ring table recorded from the ring bench's 20 points (flow/ring_table.csv), and cover the 1.25 Gb/s mode's 312.5 MHz with the same reach.
     - Logic bench cases overspeed (row logic_overspeed_fail) and ring_clamp (row logic_clamp_drift, the ring model drifting 4 % over 20 µs in LOCKED, the DAC code reaching base plus 3 and the ring at most 253.2 MHz), the override case, the ring bench's row ring_bound (the highest frequency that any state allows, at most 344 MHz at every corner, crossing and sample, worst 275.1 MHz at ff, 125 °C, 1.89 V in the CI run of 2d15ba9), tests/test_ring_limit.py and tests/test_acquire.py, test_monitor_trips_above_the_limit.
   * - 38
     - The search ran the whole datapath at band mids up to 336 MHz, where a detector phase or training state captured half-way (00010 to 00100 read as 00000, ACQUIRE to FAIL read as 111) had no exit and hung training.
     - training hangs at the fast corner
     - Every ckl register except the ring counter, its synchroniser and the heartbeat held in reset during the search, which runs in the reference domain with RESET and ACQUIRE. Every state register has an exit from any value.
     - tests/test_state_exit.py (every unused training state exits, and the state registers of freq_acq and ring_control use every value) and tests/test_state_exits.py (every unused value of the detector's phase, the picker, the watchdog, the checker's segment, the FIFO's fill and the register handshake), and every case of the logic bench with the reset during the search (rows logic_lock, latency, training_time).
   * - 39
     - setup_slack_slow (-0.45 ns) and hold_slack_slow (-0.10 ns) stood in pending after eight runs of one design, while the slow-corner note named their fixes.
     - binding rows listed as out of reach while reachable
     - The window taken on the 125 MHz clock itself, so the detector's first stage has a whole 125 MHz period, with delay cells ahead of every register short of hold margin at slow, and the capture registers of s[19:0] on a clock buffer of their own on the ckl port's net.
     - The flow bench's four slack rows, all met in the CI run of c5a8aa5: setup +0.013 ns and hold +0.29 ns at slow, setup +0.66 ns and hold +0.09 ns at fast, with 0 routing and 0 antenna violations. The ring counter's upper bits are clocked through a gate that its toggle stage opens, and the detector's second stage was rebuilt, both cycle-exact with the RTL before them (tests/test_cycle_exact.py, notes "Ring counter at the ring's top rate" and "Detector's second stage at slow"). setup_slack_slow and hold_slack_slow have left signoff/pending. The setup margin at slow is thin, on the FIFO's read path and the detector's second stage (note "Logic timing at the slow corner").
   * - 40
     - The 1.25 Gb/s mode's second band needs code 31 at 350.6 MHz at every crossing, and the present stage reaches 288 MHz at ss, -40 °C, 1.71 V.
     - the mode cannot be built on the present stage
     - A faster stage or stage strength switched by the rate bit, proven in a hand-run deck at that crossing first.
     - Not covered yet. The mode's ring rows are listed in signoff/pending as not built.
   * - 41
     - Acquisition over 256 reference cycles a step at 1.25 Gb/s takes training past 100 µs.
     - training time at 1.25 Gb/s
     - Twice the count over 128 cycles against 3125.
     - Not covered yet. The mode's logic rows are listed in signoff/pending as not built.
   * - 42
     - CI took 4.24 CPU hours, and the mode adds 2 to 3 more. Timing ckl from the ring table inside the flow bench would need the ring bench's results, which benches do not share.
     - no work lands in time
     - The flow reads the recorded ring table through its generated constraint file. The ring bench runs the settings that only need a frequency without the retimer (19 % less CPU at tt), and the flow routes a smaller logic.
     - The fresh-clone CI run of 0e3bee1 took 24.8 minutes and 3.02 CPU hours on an otherwise idle 8-core machine, that of 2d15ba9 46.2 minutes and 5.63 CPU hours beside other simulations, and that of c5a8aa5 36.1 minutes and 4.55 CPU hours with the same simulations and a longer pytest (Lane bring-up, section CI time), so ci_time stands in signoff/pending. The flow routes the smaller logic in 21.4 minutes against 25.8. The lane is the largest item, because it now runs a trial of its whole record to set the far end. The mode's 2 to 3 CPU hours do not fit yet, and no run on a 2-core machine was made.
   * - 43
     - phase_step_min_mismatch passes at 168.0 ps by the draw of signoff's seeds, and a few per cent of dies would miss 160 ps.
     - yield of a binding row
     - A phase-buffer input or cross-coupling that leaves the smallest step three sigma above 160 ps, with the ring redesign of the 1.25 Gb/s band.
     - Not covered yet. It waits for the mode's ring redesign.
   * - 44
     - The lane saved only the CTLE's output, the supply current and the phases, so its record backed none of its timing figures, and a 60 ns probe set the far end 372 ppm off where 300 was meant.
     - the lane's record backs none of its timing figures
     - The lane saves the sampler outputs, s[19:0], ckl, vctrl and the common mode, and prints from its own record the worst decision time, the setup and hold of s[19:0] at the capture edge and the ring's drift. The far end's rate is set from a trial run at the lane's own step.
     - Rows lane_capture_setup and lane_capture_hold (at least 0 ps, worst 805 and 829 ps) and lane_decision_time (at most 2000 ps, worst 390 ps) of the lane bench at every corner, and rows far_end_faster and far_end_slower (300.5, 298.6 and 306.5 ppm at tt, slow and fast), in the CI run of 2d15ba9. The drift is printed (ring_drift_ppm) with no row, because at the lane's 20 ps step it is an error of the time grid (note "Lane figures at a finer step").
   * - 45
     - The lane runs with a 20 ps step cap and reltol 3e-3, and no run showed that its figures hold at a finer step.
     - accuracy of every lane figure unshown
     - One run at tt with a 5 ps cap and reltol 1e-3 compared with the lane's own (`make lane-accuracy`).
     - Note "Lane figures at a finer step": errors, picker windows, eye, margin, retiming margins and energy agree within 0.2 mV, 2 ps and 0.01 %. The decision instant under data moves 9 ps and the ring's rate 0.08 %, which is why the far end is set from a trial run at the lane's own step.
   * - 46
     - One ideal supply fed every block, so the lane's energy had no breakdown by block.
     - a datasheet without its power table
     - Each block's supply through its own zero-volt source in the slice top, and the lane prints each block's mean current over the compared record.
     - The lane's printed currents at every corner (current_ctle_ma and the others, which the bench checks to add up to the supply within 0.1 %), and the datasheet's power table.
   * - 47
     - A fresh-clone CI run took 71 minutes with other work on the machine, and the ring configuration's phases bench passed its 5-minute limit at every corner.
     - no work lands when the machine is busy
     - Every bench's time-out at least three times its longest run under CI's load (the longest run of the last CI run scaled by 1.5, or a longer loaded run where one was made).
     - The time-outs of signoff/barso.toml and signoff/ring.toml against the longest runs of the fresh-clone CI run of 2d15ba9 (Lane bring-up, section CI time). No bench reached its limit in that run, and the blocks and phases benches' limits were raised to three times their runs after it. In the run of c5a8aa5 every bench stayed within a third of its limit.

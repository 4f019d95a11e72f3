loop_dac timing at the slow corner
==================================

loop_dac computed the rounded correction with a variable shift, added it to
the base code and clamped it in the cycle in which the fill arrived. In the
same cycle it added the correction to a twenty-bit sum and compared the sum
with one code a cycle for the base code step. At ss_100C_1v60 neither chain
fits the 5.90 ns period of clk_half.

Design
------

The loop now acts on its inputs two cycles late, and every input is delayed
by the same amount, so the module behaves exactly as before with dac_code and
base_code two cycles later. The fold still meets the fill of the cycle in
which the FIFO was re-centred, because fold and fill travel together.

============================  ==================================================
Register                      Contents
============================  ==================================================
fill_q, shift_select          fill and the shift (one-hot) as they arrive
controls_early, controls      load, load_code, track, fold, follow and hold,
                              one and two cycles late
applied                       rounded correction of fill_q
low_total                     low six bits of the period's sum with the present
                              correction added, formed a cycle ahead
sum_high, carry_up,           upper bits of the sum, which take the carry out of
carry_down                    low_total a cycle later
reach_up, reach_down          the upper bits and the pending carry compared with
                              the four values around each threshold
restart                       clear of the sums, registered from the early
                              controls because it reaches every bit of them
============================  ==================================================

The rounding is the shifted error plus the bit below it, so the rounding bit
enters the low sum as a carry. The step compares low_total with three
constants and combines the result with reach_up or reach_down, so it needs no
adder. Note that a carry-select written with a multiplexer is merged back into
one adder by Yosys (opt_share), so the upper bits select their increment with
gates instead.

The correction port still gives the rounded correction of the present fill
and shift, with no register. rx_top leaves it unconnected.

Results
-------

The slack figures come from synthesis of loop_dac alone (Yosys with abc at a
5.90 ns target, sky130_fd_sc_hd) and OpenSTA at ss_100C_1v60 with a 5 % late
derate, an ideal clock, 0.3 ns input and 0.5 ns output delays, and no wire
load or buffering. They are module-level figures, not the flow's.

===============================  ==============  ==============
Quantity                         Before          After
===============================  ==============  ==============
Worst setup slack at 5.90 ns     -13.58 ns       +0.44 ns
Total negative slack             -278.9 ns       0
Cells, area                      373, 3107 um2   573, 5374 um2
Fill port to dac_code            8 ns            24 ns
Samples (s) to dac_code          44 to 48 ns     60 to 64 ns
===============================  ==============  ==============

The latencies come from Icarus testbenches of loop_dac and of rx_logic. The
samples reach the fill 36 or 40 ns after the ckl edge that launches them,
depending on which half of the 8 ns window they fall in, and the worst case
with the former loop_dac equals the 48 ns that the loop model used. The model
(model/loop.py, LOGIC_LATENCY) uses 72 ns: the 64 ns measured with this
change, plus the one 125 MHz cycle that the detector's third stage puts
between the samples and the picked bits (note Fine-phase detector timing),
which was added to the figure, not measured with both changes together. With the model's open-loop gain
at a unity-gain frequency of 150 to 300 kHz the extra 16 ns costs 0.9 to 1.7
degrees of phase margin (model function only, the blocks bench was not run).

The remaining worst path runs from shift_select through the rounding into the
low sum. Because the low sum is a recurrence, it cannot take another register.

Equivalence
-----------

A random testbench drove the former and the new module with the same inputs
(spread periods of 16, 64, 100 and 4096 cycles, all eight shifts, held
cycles, loads, folds, and fills at the thresholds) and found dac_code and
base_code of the new module equal to those of the former two cycles earlier
over 10^6 cycles a period length. The testbench is not part of the
repository.

Logic bench
-----------

The logic bench (RTL in Icarus on the ring model) was run before and after
the change.

===============================  ==============  ==============
Figure                           Before          After
===============================  ==============  ==============
lock_failures                    0               0
Listed misses                    2               2
latency_ns                       87.27           87.31
training_us                      53.51           53.51
reset_unknowns                   0               0
register_failures                0               0
fill_min, fill_max               35, 37          26, 37
slips_bimodal_0p4ui              27              29
Other slips                      0               0
===============================  ==============  ==============

The lower settled fill comes from spread_30k_plus and alternating. In both
runs the fill sat at 27 and 28 just before CENTRE, which is the rounding
boundary at a shift of 3. The former run folded a fill of 27 (correction -1),
the new run a fill of 28 (correction 0), so the base code ended one step
higher and the fill settled near 27.5 instead of 35.5. The DAC code stayed at
17 and 18 in both runs, and in LOCKED the average correction of about half a
code never steps the base code back. Both fills lie within 12 UI of the
centre.

Latency on the re-clocked logic
-------------------------------

An Icarus testbench of rx_top at commit a9c8ae1, kept out of the repository,
skips acquisition by forcing logic_rst_n high and the acquired code to 16, sets
a shift of 0 through the register port, so that a change of one in the fill
moves the DAC code by one, and sends PRBS7 at 1 Gb/s, five samples a bit, until
the lane is LOCKED. It then steps the data by 400 ps, forward and back 40 times
at different places in the window, so that the picked phase crosses the wrap
and the fill moves by one. The latency runs from the ckl edge that launches
the first changed sample, one ckl period before capture takes it, to the change
of dac_code at the port. The same testbench on the RTL of 5d69112, which first
held the loop's input stages and the detector's third stage together, checks
the model's figure; there acquisition ran in training, so its done flag is
forced as well.

===============================  ==============  ==============
Quantity                         5d69112         a9c8ae1
===============================  ==============  ==============
Samples (s) to fill              44 to 48 ns     48 to 52 ns
Fill to dac_code                 24 ns           24 ns
Samples (s) to dac_code          68 to 72 ns     72 to 76 ns
===============================  ==============  ==============

The lower figure is for a sample in the later half of the 8 ns window. The
added 4 ns come from the window, which is now loaded on a 125 MHz edge and read
by the detector's first stage on the next one, where it was loaded on the ckl
edge between two 125 MHz edges; the clamp adds no cycle. The worst case, 76 ns,
was 4 ns above the model's LOGIC_LATENCY of 72 ns, so the model now takes
76 ns. On the blocks runs of the CI run of 2d15ba9 that costs 0.36 to 0.49
degrees of phase margin (model function only): 47.3 degrees at tt, 50.1 at
slow and 54.2 at fast, against the 45 of the row. When the
first changed sample falls late in its window, the detector moves its phase one
window later and dac_code changes 8 ns later still; that delay depends on the
data, not on the pipeline, and the table leaves it out.

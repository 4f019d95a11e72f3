Power of the receive logic
==========================

A flip-flop of sky130_fd_sc_hd draws about 41 fJ from its clock pin in every
cycle whether its data moves or not, so registers that only count or hold status
are clocked through the kit's integrated clock gate (``clock_gate``,
sky130_fd_sc_hd__dlclkp under SYNTHESIS) and see only the edges on which they can
change. A gate serves a group of registers. The logic of each group is unchanged,
and the gate's enable is high in every cycle in which a register of the group
would take a new value that is read, so a stopped clock only drops edges that
would have loaded the same value, or a value that nothing reads before the
clock runs again (the PRBS7 lock search once locked, the largest count once
the detector has acquired).

Gates
-----

.. list-table::
   :header-rows: 1

   * - Gate
     - Registers
     - Enable
     - Open, nominal
   * - registers.snapshot_gate
     - holding register, control copy, clear_seen
     - ``snapshot_load``, set the cycle before ``request_sync[1]`` and ``acknowledge`` differ
     - 6.6 %
   * - registers.shadow_gate
     - shadow register and control_held, on ref_clk
     - ``shadow_load``, set the cycle before the acknowledge has crossed back, or a ring reset
     - 33 %
   * - prbs7_check.search_gate
     - word figures of the lock search, the segment
     - ``searching``, low from the cycle after lock until a restart
     - 0 %
   * - prbs7_check.high_gate
     - bit count above its low byte
     - low byte full, restart or clear
     - 0.4 %
   * - prbs7_check.error_gate
     - error count
     - ``error_pending``, set the cycle before a word brings errors, restart or clear
     - 0 %
   * - fine_phase.largest_gate
     - copy of the counts and the largest count
     - ``acquired`` low, or the largest count not one-hot
     - 0 %
   * - elastic_fifo.entry_gate
     - each of the eight entries
     - FIFO written and the write pointer on this entry or the one before
     - 25 %
   * - prbs7_check.errors_gate
     - error counts of the word and their one-hot sum
     - not locked, error bits in the word, an error count not zero, or the sum not one
     - 0 %
   * - loop_dac.control_gate
     - both stages of the delayed controls
     - the controls differ from the first stage, or the first stage from the second
     - 0 %
   * - loop_dac.applied_gate
     - clamped correction
     - the clamp of the rounded correction differs from it
     - 1.4 %
   * - loop_dac.code_gate
     - base code, DAC code, ``loaded``
     - load, fold, a period end while following, or a new clamped code while tracking
     - 1.4 %
   * - loop_dac.high_gate
     - high part of the averaged correction
     - restart, or a carry either way
     - 1.0 %
   * - loop_dac.period_gate
     - period count above its low three bits
     - restart, or the low three bits all ones
     - 12.6 %
   * - training.step_gate
     - step count above its low three bits
     - step clear, or the low three bits all ones
     - 12.4 %
   * - training.prime_gate
     - priming count
     - the count not zero
     - 0 %
   * - training.fifo_gate
     - FIFO error run, its window and the event count
     - a run in progress, or a FIFO error counted
     - 0 %
   * - watchdog.count_gate
     - idle count and ``expired``
     - disabled with either not zero, or a valid window that is idle or finds the count not zero
     - 0 %

The last column is the share of cycles with the gate open in the locked stretch
of the logic bench's nominal case. Every enable is a register or a few gates
from registers (restart is decoded from the training state, clear is a register
of the register block), so the gate's setup has most of a period.

A restart of the PRBS7 checker while it is locked finds the search's clock
stopped. ``resume`` starts a new segment on the first edge after the clock runs
again. The restart drops the words in flight, so the segment holds no word in
either case and the ports behave as before, cycle for cycle.

The gates pass their source clock's edges unchanged, so the constraints need no
generated clock for them. clk_half and ref_clk propagate through each gate, and
the enable is timed as a clock-gating check at the gate.

Registers removed
-----------------

The largest-count compares of the detector frame only the first windows after
reset, so they read a gated copy of the counts instead of the inverted copy.
The inverted copy then had no load left to share and was removed, which cost
0.15 ns in the module-level check (below). The far sums of the detector lie
between 64 and 136. They are kept less 64 in seven bits instead of eight. The
low three bits of the bit count are constant and are no longer registers.

Operand isolation
-----------------

Once locked, the checker's lock search is not clocked, and its word figures
read the word and its error bits through an AND with ``searching``, so they
hold still with it. The gate and the AND take the same register in the same
cycle.

Exits from any value
--------------------

.. list-table::
   :header-rows: 1

   * - Register
     - Exit
     - Values forced
   * - fine_phase.phase
     - a value that is not one-hot is replaced by the largest count's phase on the next edge
     - every one that is not one-hot
   * - fine_phase.largest_q
     - a value that is not one-hot runs the largest count's clock, which loads
       it from the counts on the next edge
     - every one that is not one-hot
   * - downsampler.centre_old
     - loaded from the phase on every valid window
     - every one that is not one-hot
   * - watchdog.idle_windows
     - above 16, data windows count it down and idle windows wrap it through 31
     - 17 to 31
   * - prbs7_check.segment_finish
     - a value that is not one-hot starts a new segment two edges on
     - every one that is not one-hot
   * - prbs7_check.segment_words, segment_ending
     - the segment ends within 16 words and starts again
     - all 32
   * - elastic_fifo.fill
     - a fill that differs from the write pointer less the read pointer sets overflow a cycle later, or underflow first below 8, and training re-centres the FIFO
     - every wrong fill
   * - registers, handshake
     - ``acknowledge`` follows ``request_sync[1]`` on every edge, and both enables follow the synchronisers
     - all 256 of request, its synchroniser, acknowledge, its synchroniser and both enables

tests/test_state_exits.py forces each value in Icarus between two edges and
checks the exit. Against the RTL before this change the phase 00000, the segment
end 00000000 and 47 of the 63 wrong fills had none.

Results
-------

The flip-flops come from Yosys (``read_slang``, ``synth -top rx_top`` with the
hierarchy kept, ``dfflibmap`` and ``abc`` on sky130_fd_sc_hd tt_025C_1v80).
Before is commit 1abbc02.

==============  ======  ==================  ============
Module          Before  After, every cycle  After, gated
==============  ======  ==================  ============
fine_phase      310     275                 25
prbs7_check     173     44                  133
registers       229     33                  198
elastic_fifo    94      31                  64
downsampler     18      18                  0
watchdog        25      25                  0
other modules   610     610                 0
Total           1459    1036                420
==============  ======  ==================  ============

The registers' 33 are 28 on ref_clk and 5 at 125 MHz. Of the 1036 that clock
every cycle, 437 are on ckl (acquisition 343, deserialiser 64, capture 20 and
10 in rx_top and rx_logic), 549 at 125 MHz and 50 on ref_clk.

The power is an estimate, not the flow's figure. ``scripts/logic_power.py``
reads the netlist above into OpenSTA at tt_025C_1v80 with ideal clocks (ckl at
4 ns, ref_clk at 40 ns, clk_half and every gated clock through its gate) and
annotates the activity of the logic bench's nominal case over 4 µs after lock,
recorded as the flow script records it. Every RTL bit that keeps its name in the
netlist is annotated (about 87 % of the register outputs, the rest are the detector's
unpacked arrays) and OpenSTA propagates the others. There are no wires and no
clock tree, so the figure is relative. For the RTL of commit 1abbc02 it gives
14.11 mW, against 35.6 mW for the routed design in the CI run of 396ba3c.

==================================  ========  ========
Estimate at tt_025C_1v80            Before    After
==================================  ========  ========
Whole logic                         14.11 mW  11.97 mW
fine_phase                          3.43 mW   3.14 mW
prbs7_check                         1.48 mW   0.57 mW
elastic_fifo                        1.10 mW   0.94 mW
registers                           0.72 mW   0.17 mW
watchdog                            0.51 mW   0.51 mW
downsampler                         0.14 mW   0.14 mW
clk_half net at the gate's output   0.68 mW   0.46 mW
acquisition (freq_acq)              3.59 mW   3.59 mW
deserialiser and capture            1.42 mW   1.42 mW
==================================  ========  ========

The modules of this change fall from 8.06 mW to 5.93 mW with the clk_half net.
Most of what is left in the detector is data (the count tree, the partial sums
and the window's three stages to the picker all move on every window).

Timing
------

The module-level check synthesises each module alone with Yosys and times it in
OpenSTA at ss_100C_1v60 with a 5 % late derate, an ideal clock of 5.90 ns,
0.3 ns input and 0.5 ns output budgets and no wire load. The second figure is
the same netlist after OpenROAD's repair_design to a fanout of 10, without
wires. The register block is timed on clk_half alone.

.. list-table::
   :header-rows: 1

   * - Module
     - Worst slack before, raw and repaired
     - After, raw and repaired
     - Area before
     - Area after
   * - fine_phase
     - +1.03, +1.03 ns
     - +0.98, +0.56 ns
     - 15278 µm²
     - 14664 µm²
   * - prbs7_check
     - +1.26, +0.89 ns
     - -0.02, +0.81 ns
     - 8295 µm²
     - 8583 µm²
   * - elastic_fifo
     - -0.90, +0.22 ns
     - -0.16, -0.35 ns
     - 6982 µm²
     - 7028 µm²
   * - registers
     - -4.97, +0.65 ns
     - +3.78, +3.78 ns
     - 8822 µm²
     - 7805 µm²

Without placement, repair_design put delay buffers on some high-fanout nets, so
its figures move both ways and the raw figures are the better guide. The
detector's worst raw path now runs from the held counts through a third-stage
compare to the phase.

The holding register and the control copy load on every edge their gate
passes, so the enable with a fanout of about 100 that limited the register
block is gone. The FIFO's entries take their next value with no hold
multiplexer, since the gate stops them when the FIFO is held. Its worst
repaired path runs from the write pointer's offset through the delay buffers
that repair_design put on that net to an entry. Its fill check compares read
pointer plus fill with the write pointer bit by bit against the carry that each
bit needs, so no carry ripples.

Verification
------------

A testbench that ran the detector and the FIFO of commit 1abbc02 beside those
of this change (Icarus, 150,000 cycles of random, idle and data windows with
invalid windows, resets, counts of 0, 7, 8 and 9 and random re-centres) found no
difference on any output. The checker's own tests compare every cycle with a
bit-serial model, restarts and clears included.

The logic bench (RTL in Icarus, tt) gave the same figures before and after:
lock_failures 0, register_failures 0, reset_unknowns 0, latency_ns 87.37,
training_us 53.72, fill 26 to 29, slips_bimodal_0p4ui 34 (listed miss) and 0
in the other slip cases, and each failure flagged once.

tests/test_gated_equivalence.py runs loop_dac, training, watchdog and
prbs7_check beside their versions of commit be4218f, renamed with the suffix
_before in the test's own folder, and compares every output on every cycle.
The stimulus runs for 200,000 cycles with random controls and fill, FIFO errors,
idle, noisy and data windows, PRBS7 words with bit errors, restarts, clears and
asynchronous resets, on two parameter sets of the loop and the training, and the
test requires checker locks, watchdog expiries, steps of the base code and
cycles in LOCKED to occur. A second testbench runs rx_logic beside the version
with the ungated checker for 150,000 ckl cycles of five-times oversampled PRBS7
data with slips, drift, bit errors, idle lines, re-centres and resets. Neither
found a difference. Two planted faults (tests/faults/loop_dac_period_gate.patch
and prbs7_errors_gate.patch) are found by the first testbench, and the second
by the rx_logic testbench as well.

The logic bench on the final RTL printed the same lines, case by case, as in
the CI run of 0e3bee1: lock_failures 0, register_failures 0, reset_unknowns 0,
latency_ns 97.4, training_us 53.68, fill 26 to 29, slips_bimodal_0p4ui 27
(listed miss) and 0 in the other slip cases, and each failure flagged once.
tests/test_state_exit.py and tests/test_state_exits.py pass.

Attempts
--------

The flow bench put the routed logic at 23.85 mW in the CI run of commit
0e3bee1, against the 10 mW of its row. Three changes were each measured by a
whole flow run (``make flow`` with SIGNOFF_DIR set to build/attempts/RUN, three
cores). Each run records the nominal case's activity from its own RTL. Every run
below ended with 0 routing and 0 antenna violations.

.. list-table::
   :header-rows: 1

   * - Run
     - Change
     - logic_power_mw
     - Setup, slow
     - Hold, slow
     - Setup, fast
     - Hold, fast
     - Minutes
   * - CI of 0e3bee1
     - none
     - 23.85
     - -1.076 ns
     - +0.318 ns
     - +0.639 ns
     - +0.067 ns
     - 17.2
   * - a1
     - floorplan and clock trees
     - 21.80
     - -1.054 ns
     - +0.330 ns
     - +0.700 ns
     - +0.141 ns
     - 16.6
   * - a2
     - a1 and the clock gates, first cut
     - 21.04
     - -1.617 ns
     - +0.309 ns
     - +0.649 ns
     - +0.112 ns
     - 17.3
   * - a2b
     - a2 with two enables taken from registers
     - 20.25
     - -1.091 ns
     - +0.254 ns
     - +0.640 ns
     - +0.038 ns
     - 13.8
   * - a3
     - a2b, the checker's operand isolation and a gated first half-window
     - 20.64
     - -1.059 ns
     - -0.540 ns
     - +0.660 ns
     - -0.280 ns
     - 22.8
   * - a3b
     - a3 without the half-window gate, the loop's correction gate as finally kept
     - 20.11
     - -1.111 ns
     - +0.213 ns
     - +0.577 ns
     - +0.120 ns
     - 16.4
   * - a4
     - a3b at 55 % utilisation and 0.75 density, trees without dummy loads
     - 19.53
     - -1.118 ns
     - +0.255 ns
     - +0.675 ns
     - +0.149 ns
     - 19.8

The worst setup slack at slow lies on the ring counter in every run but a2
(note "Ring counter at the ring's top rate"), and its spread of a few tens of
picoseconds between runs comes from placement. The worst hold at the fast
corner lies on the paths from the capture registers into the window, whose
delay cells are sized at slow (note "Hold repair with two corners loaded").

Attempt 1, floorplan and clock trees
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

CORE_UTILIZATION went from 35 to 50 and PLACE_DENSITY from 0.55 to 0.70, which
shrank the core from 195,400 to 136,100 µm². Left to itself the tree builder
used clkbuf_16 at every level, and each of its 60 leaf buffers on the 125 MHz
tree drew about 57 µW. The tree builder is now offered clkbuf_4 and clkbuf_8,
with clusters of up to 30 sinks within 60 µm (CTS_BUF_LIST, CTS_CLUSTER_SIZE
and CTS_CLUSTER_DIAMETER). The buffer's limit on its
load still split the 580 sinks of the 125 MHz tree into 47 clusters. Its own
run took 16.6 minutes against 17.2 for the CI run.

Run a4 took the floorplan to CORE_UTILIZATION 55 and PLACE_DENSITY 0.75 (core
125,700 µm²) and left out the dummy loads that the tree builder adds to balance
its leaves (``-dont_use_dummy_load``). The stock script passes no option for
that, so CTS_ARGS gives the whole argument list. The dummy loads drew 0.50 mW in
run a3b. With the detector's new second stage this floorplan missed setup at
slow (run flow_intA below), so the committed configuration is that of run a1.

Attempt 2, clock gates
~~~~~~~~~~~~~~~~~~~~~~

The loop, training, watchdog and checker registers that clocked every cycle
without need were put behind kit clock gates (the gates from
prbs7_check.errors_gate down to watchdog.count_gate in the table of gates). In
run a2 the watchdog's run marks and the checker's error stage had enables that
compared next values, and missed setup at slow (note "Clock gate enables formed
from next values"). Run a2b has them fixed. A check of every gate on a2b found
the loop's correction gate at -0.11 ns, below the 125 MHz clock's worst, so that
gate now takes only the clamped correction, with the rounded one on every edge.
In these four modules the flip-flops that clock every 125 MHz cycle went from
213 to 96 (loop_dac 93 to 35, training 51 to 13, watchdog 25 to 19 and
prbs7_check 44 to 29).

Attempt 3, operand isolation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once locked, the checker's lock search is not clocked, but its word figures
(the ones and error counts through and after each bit, the run and the clean
bits) still followed every word. They now read the word and its error bits
through an AND with ``searching``, so they hold still while the search's clock
is stopped. The gate and the AND take the same register in the same cycle, so
the search sees the word whenever its clock runs. A restart clears
``run_length`` on the edge that starts the search again, so its value while
not searching is never read. The estimate puts the checker at 0.48 mW against
0.55 mW before, a saving below the spread between flow runs.

Run a3 also clocked the deserialiser's first half-window only on the ckl edges
that the 125 MHz gate stops. The second gate on ckl made the 125 MHz latency
1.8 ns longer and broke hold at both corners (note "First half-window on a
gated ckl"), so that gate was removed and run a3b is the change as kept.

Breakdown
~~~~~~~~~

``scripts/logic_power.py --routed RUN`` reads each run's 6_final.odb and SPEF
at tt_025C_1v80 with that run's activity, as the flow bench does, and groups
report_power -instances by cell. Flip-flops go by module, clock buffers by the
clock they carry, buffers by the step that placed them, and every other cell is
datapath. Figures are in mW, from the routed design with the flow's extracted
SPEF, with the cell count in parentheses.

==================================  ============  ============  ============  ============  ============
Group                               CI 0e3bee1    a1            a2b           a3b           a4
==================================  ============  ============  ============  ============  ============
flip-flops fine_phase               3.11 (297)    3.16 (297)    3.10 (297)    3.18 (297)    3.16 (297)
flip-flops capture, deserialiser    1.03 (82)     1.03 (82)     1.07 (82)     1.07 (82)     1.09 (82)
flip-flops loop_dac                 0.73 (93)     0.73 (93)     0.25 (93)     0.30 (93)     0.30 (93)
flip-flops training                 0.40 (51)     0.40 (51)     0.12 (51)     0.12 (51)     0.12 (51)
flip-flops watchdog                 0.18 (23)     0.18 (23)     0.13 (23)     0.13 (23)     0.13 (23)
flip-flops prbs7_check              0.39 (177)    0.39 (177)    0.27 (177)    0.26 (177)    0.26 (177)
flip-flops elastic_fifo             0.51 (95)     0.51 (95)     0.52 (95)     0.51 (95)     0.52 (95)
flip-flops ring_counter             0.34 (31)     0.34 (31)     0.33 (31)     0.34 (31)     0.34 (31)
flip-flops, other modules           0.52 (394)    0.51 (394)    0.51 (394)    0.51 (394)    0.51 (394)
clock tree, 125 MHz                 4.64 (75)     3.11 (57)     2.63 (53)     2.47 (45)     2.08 (46)
clock tree, ckl and capture         0.98 (13)     0.67 (13)     0.64 (13)     0.71 (13)     0.64 (13)
clock tree, ref_clk                 0.17 (20)     0.12 (20)     0.12 (20)     0.11 (20)     0.10 (20)
gated clock trees                   0.24 (60)     0.16 (60)     0.17 (90)     0.17 (90)     0.17 (90)
clock gates                         0.13 (15)     0.12 (15)     0.18 (25)     0.17 (25)     0.17 (25)
dummy loads of the trees            0.72 (106)    0.44 (91)     0.41 (92)     0.50 (87)     0.00 (0)
datapath                            7.14 (5700)   7.25 (5699)   7.18 (5774)   7.12 (5843)   7.40 (5843)
placement buffers                   1.78 (426)    1.53 (376)    1.65 (416)    1.42 (403)    1.46 (419)
hold buffers and delay cells        0.63 (329)    0.77 (356)    0.72 (332)    0.72 (348)    0.79 (331)
port and repair buffers             0.20 (93)     0.38 (127)    0.23 (119)    0.31 (128)    0.30 (128)
Total                               23.85         21.80         20.25         20.11         19.53
==================================  ============  ============  ============  ============  ============

With the detector's second stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The detector's second stage was then rebuilt for setup at slow (note
"Detector's second stage at slow"), and the ring counter's upper bits and
snapshot moved behind clock gates (note "Ring counter at the ring's top
rate"). Both were merged with the gates of attempt 2 and the isolation of
attempt 3, and the merged RTL went through the flow with two floorplans.
Each is a whole flow run on three cores. The CI run of commit c5a8aa5 repeated the figures of flow_int1 exactly.

.. list-table::
   :header-rows: 1

   * - Run
     - Floorplan
     - logic_power_mw
     - Setup, slow
     - Hold, slow
     - Setup, fast
     - Hold, fast
     - Minutes
   * - flow_int1
     - a1
     - 14.79
     - +0.013 ns
     - +0.289 ns
     - +0.664 ns
     - +0.085 ns
     - 14.5
   * - flow_intA
     - a4
     - 13.66
     - -0.138 ns
     - +0.297 ns
     - +0.682 ns
     - +0.102 ns
     - 23.8
   * - flow_intB
     - a4, setup repair margin 0.2 ns
     - 14.03
     - +0.056 ns
     - -0.028 ns
     - +0.662 ns
     - -0.078 ns
     - 31.5

In flow_intA the detector's second stage (``quarter_up_q``) misses by 0.14 ns
at slow, and a wider setup repair margin in flow_intB buys setup with hold at
both corners. The floorplan of a1 is therefore kept. Its worst setup path at
slow runs from the FIFO's read pointer to ``word`` (+0.013 ns), and the
detector's second stage is not far behind, so both are thin.

==================================  ============  ============  ============
Group                               a4            flow_int1     flow_intA
==================================  ============  ============  ============
flip-flops fine_phase               3.16 (297)    2.08 (252)    2.07 (252)
flip-flops ring_counter             0.34 (31)     0.16 (32)     0.16 (32)
flip-flops, other modules           2.93 (915)    2.93 (915)    2.92 (915)
clock tree, 125 MHz                 2.08 (46)     2.52 (51)     1.97 (45)
other clock trees and gates         1.08 (148)    1.38 (241)    1.04 (153)
datapath                            7.40 (5843)   3.82 (5897)   3.80 (5898)
buffers and delay cells             2.55 (878)    1.91 (1012)   1.70 (945)
Total                               19.53         14.79         13.66
==================================  ============  ============  ============

The new second stage halves the datapath's power, because the side sums of the
five frames no longer switch with every window, and takes 45 flip-flops out of
the detector.

Where the power remains
~~~~~~~~~~~~~~~~~~~~~~~

Run flow_int1 draws 14.79 mW against the row's 10 mW, so the row is out of
reach after the three attempts and the detector's new second stage. Of it, 5.2
mW is in the flip-flops, 3.9 mW in the clock trees, their gates and dummy
loads, 3.8 mW in the datapath and 1.9 mW in buffers and delay cells. A
flip-flop that clocks on every 125 MHz cycle costs about 5 µW at its clock pin
and about 4 µW in the 125 MHz tree, so each one is worth about 9 µW before its
data moves. The 250 MHz side (the capture registers, the deserialiser's first
half-window, the ring counter, the ckl tree and the capture branch) draws about
1.7 mW, and carries the samples or the frequency monitor on every edge.

Reaching 10 mW would take about a third of what is left, and no cycle-exact
change remains that is worth that much. The detector still holds 252
flip-flops, 120 of them the window's three-stage delay line to the picker.

.. list-table::
   :header-rows: 1

   * - Change
     - Expected saving
     - Cycle-exact
   * - the floorplan of a4 with setup met in the detector's second stage
     - about 1.1 mW
     - yes
   * - the picker fed by the phase of an earlier window, without the
       window's delay line
     - about 1.2 mW, and 24 ns of latency
     - no, the picked phase lags the data by three windows
   * - a detector that evaluates every other window
     - about half of the detector's flip-flops and datapath, 1.5 to 2 mW
     - no, the loop's latency and gain change
   * - the window datapath (detector, picker, FIFO) at a quarter of the
       window rate, or on bytes rather than samples
     - most of the remaining datapath
     - no, a different receive architecture

Even with the first three the logic would draw about 10.5 to 11 mW, so the
row's 10 mW needs the receive datapath itself to change. The flip-flop counts
of the architecture's budget are met: of the logic's 1,212 flip-flops in
Yosys's netlist (1,199 in the routed design), 425 clock on every 125 MHz cycle,
51 on every ckl cycle, 174 run on the reference clock and 562 sit behind
gates, against about 600, 60 and the rest in the budget. The budget's own
terms, 65 fJ a flip-flop cycle, trees about as much again and about 2 mW of
data, add up to about 14 mW for those counts, so its 10 mW line holds only if
the trees and the datapath cost far less than the budget itself assumes.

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

Power of the receive logic
==========================

A flip-flop of sky130_fd_sc_hd draws about 41 fJ from its clock pin in every
cycle whether its data moves or not, so registers that only count or hold status
are clocked through the kit's integrated clock gate (``clock_gate``,
sky130_fd_sc_hd__dlclkp under SYNTHESIS) and see only the edges on which they can
change. A gate serves a group of registers. The logic of each group is unchanged,
and the gate's enable is high in every cycle in which a register of the group
would take a new value, so a stopped clock only drops edges that would have
loaded the same value.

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
   * - elastic_fifo.entry_gate
     - each of the eight entries
     - FIFO written and the write pointer on this entry or the one before
     - 25 %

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

The far sums of the detector lie between 64 and 136. They are kept less 64 in
seven bits instead of eight. The low three bits of the bit count are constant
and are no longer registers. The inverted copy of the counts stays, because the
module-level check without it left 0.25 ns instead of 1.12 ns at the detector's
second stage.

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
     - loaded from the counts on every edge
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

==============  ======  ==================  ===========
Module          Before  After, every cycle  After, gated
==============  ======  ==================  ===========
fine_phase      310     300                 0
prbs7_check     173     44                  133
registers       229     33                  198
elastic_fifo    94      31                  64
downsampler     18      18                  0
watchdog        25      25                  0
other modules   610     610                 0
Total           1459    1061                395
==============  ======  ==================  ===========

The registers' 33 are 28 on ref_clk and 5 at 125 MHz. Of the 1061 that clock
every cycle, 437 are on ckl (acquisition 343, deserialiser 64, capture 20 and
10 in rx_top and rx_logic), 574 at 125 MHz and 50 on ref_clk.

The power is an estimate, not the flow's figure. The netlist above, flattened,
is read by OpenSTA with ideal clocks (ckl at 4 ns and clk_half through its
gate) and the activity of the logic bench's nominal case over 4 µs after lock,
recorded and annotated as the flow script does (every RTL bit that keeps its
name, the rest propagated). There are no wires and no clock tree, so the figure
is relative. For the RTL of commit 1abbc02 the estimate is 17.4 mW, against
35.6 mW for the routed design in the CI run of 396ba3c.

==================================  ========  ========
Estimate at tt_025C_1v80            Before    After
==================================  ========  ========
Whole logic, flattened              17.43 mW  15.81 mW
fine_phase                          4.64 mW   4.64 mW
prbs7_check                         1.48 mW   0.57 mW
elastic_fifo                        1.10 mW   1.03 mW
registers                           0.72 mW   0.17 mW
watchdog                            0.51 mW   0.51 mW
downsampler                         0.14 mW   0.14 mW
clk_half net at the gate's output   0.68 mW   0.48 mW
acquisition (freq_acq)              3.59 mW   3.59 mW
==================================  ========  ========

The module rows come from the same estimate on the netlist with its hierarchy
kept (15.32 mW before, 13.59 mW after). Most of the detector's 4.6 mW is data
(the count tree, the partial sums and the window's three stages to the picker
all move on every window), and the gated registers leave it unchanged.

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
     - +0.93, +0.93 ns
     - 15278 µm²
     - 15072 µm²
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

The holding register and the control copy load on every edge their gate passes,
so the enable with a fanout of about 100 that limited the register block is
gone. The FIFO's entries take their next value with no hold multiplexer, since
the gate stops them when the FIFO is held. Its worst repaired path runs from the
write pointer's offset through the delay buffers that repair_design put on that
net to an entry, and its fill check compares read pointer plus fill with the
write pointer bit by bit against the carry each bit needs, so no carry ripples.

Logic bench
-----------

The logic bench (RTL in Icarus, tt) gave the same figures before and after:
lock_failures 0, register_failures 0, reset_unknowns 0, latency_ns 87.37,
training_us 53.72, fill 26 to 29, slips_bimodal_0p4ui 34 (listed miss) and 0
in the other slip cases, and each failure flagged once.

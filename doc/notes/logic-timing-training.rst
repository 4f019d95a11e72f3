Training state machine at the slow corner
=========================================

The training state machine missed its 125 MHz period at the slow corner. Its
state decision read 16-bit compares of the step counter (``step_cycles == 15``,
``TrackCycles - 1``, ``CentreCycles - 1``, ``LockTimeout - 1`` and
``AcquireTimeout``) and ``step_cycles != 0``, and the result cleared the same
counter. Compare, decision and clear formed one path through a weak gate with a
fanout of 13.

The compares are now registered one cycle ahead. Each limit has a flag
(``reset_end``, ``acquire_end``, ``track_end``, ``centre_end`` and ``lock_end``)
that is set when the counter's next value equals the limit, and ``step_zero``
replaces the compare with zero. A flag is read only in its own state, so the
flags other than ``acquire_end`` treat every cycle of ACQUIRE as a clear.
``acquire_done`` and ``acquire_failed`` are launched on ckl and reach the
125 MHz registers within one ckl period, and with this rule they drive only the
counter, ``step_zero``, state and cause, not the flags. The FIFO error counter
and its spread window moved into a block of their own, with the same priority
as before.

The ports behave exactly as before, with no added cycle. A testbench that ran
the old and the new module side by side on random inputs (Icarus, one million
cycles for each of four parameter sets, the default set and the unit test's
set included) found no difference on any output.

Results
-------

The module-level check synthesises the module alone with Yosys on
sky130_fd_sc_hd and times it at ss_100C_1v60 with a 5 % late derate, an ideal
clock of 5.90 ns, 0.3 ns input and 0.5 ns output budgets and no wire load. The
second row gives ``acquire_done`` and ``acquire_failed`` an input delay of
3.25 ns instead, a ckl period of 2.95 ns after the 0.3 ns budget.

==============================================  ========  ========
Module-level check                              Before    After
==============================================  ========  ========
Worst setup slack                               -1.38 ns  +1.55 ns
Worst setup slack, acquisition inputs at 3.25   -0.74 ns  +0.39 ns
Total negative slack                            -18.3 ns  0
Cell area                                       2242 µm²  2412 µm²
==============================================  ========  ========

Icarus miscounts $countones of an expression
============================================

The fine-phase detector's transition counts were first written as
``$countones(transitions & mask)`` for each phase. With a 40-bit variable
``t`` holding 3, Icarus Verilog 13 returned 8 for ``$countones(t &
40'h08421_08421)``, whose answer is 1, while the same call on a variable holding
the masked value returned 1. Every detector case in tests/test_fine_phase.py
then gave phase 0.

Each masked vector is now assigned to a variable first, and ``$countones`` is
applied to the variable. The watchdog counts its short runs the same way. The
detector was rewritten with vector operations because its loops were slow in
Icarus: the detector's testbench took 1.8 s of CPU time for 2000 windows with
the loops and 0.17 s without them.

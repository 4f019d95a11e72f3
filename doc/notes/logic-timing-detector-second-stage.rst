Detector's second stage at slow
===============================

With the window taken on the 125 MHz clock, the detector's first stage met
setup at slow, and its second stage became the worst 125 MHz path. In run
flow_i it misses by 0.94 ns: ``fine_phase.counts_qq`` to ``fine_phase.phase``
takes 6.40 ns at slow against a 5.78 ns period less a 0.29 ns setup time. Of
the 6.40 ns, 3.5 ns is a ripple of five maj3
cells in the margin sums (``margin_two``, ``margin_three``) and 1.7 ns the
one-hot choice with the check that replaces a phase that is not one-hot. In
flow_h, before that check was merged, the logic after the ripple took 1.2 ns
and the stage missed by 0.25 ns. In the final run flow_k, with three maj3
cells in its worst ripple, it misses by 0.35 ns.

The floorplan of the same netlist with ideal clocks and no wires already
misses by 0.20 ns at slow (build/try_d), and ABC gave the same design area
with a 2.89 ns delay target (build/try_e), so repair and synthesis settings
cannot close it. The margin signs must be formed a stage earlier, from the
registered side sums, or the check moved after the phase register.

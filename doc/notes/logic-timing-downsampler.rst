Down-sampler timing
===================

The down-sampler turned the one-hot phase into a pick index, shifted the window
by it and compared the index with the previous one for the gap rule. The phase
reached the bit registers through the index, a 40-bit shifter and the gap
compare. The worst setup slack in the module-level check was -1.45 ns. That
check is a hand run of Yosys and OpenSTA on this module alone at sky130_fd_sc_hd
ss_100C_1v60, 5.90 ns and a 5 % late derate, with an ideal clock and no wire
load, and is not the flow's result.

The pick position and the previous one are now kept one-hot. Each pick is an
and-or of the five samples that the positions can select, the extra sample is
chosen from the window's first five by the previous position, and the gap rule
is decoded from the three position pairs that drop a bit and the three that add
one. The down-sampler still registers its bits in the cycle after the phase.
This relies on a one-hot phase, which the detector always gives. A random
comparison with the previous RTL over 200,000 windows with one-hot phases gave
the same bits and counts.

.. list-table::
   :header-rows: 1

   * - Module-level check
     - Before
     - After
   * - Worst setup slack
     - -1.45 ns
     - +2.98 ns
   * - Area
     - 1170 um²
     - 917 um²

Ring supply current
===================

The ring's supply current is measured in a hand-run deck of the ring bench at
tt, at the band and code that the bench picks nearest 250 MHz, with the stages
on one supply source and the phase buffers and the bias on two more, averaged
over the last period. Both rings below are extracted.

==================================  ========  ===========  =======  =======  =====
Ring (extracted, tt)                MHz       Stages       Phase    Bias     Sum
                                              (mA)         buffers  (mA)     (mA)
==================================  ========  ===========  =======  =======  =====
ring before, band 2, code 10        249.6     0.521        0.708    0.365    1.594
present ring, band 2, code 11       249.7     0.585        0.686    0.215    1.486
==================================  ========  ===========  =======  =======  =====

The extracted ring drew 1.59 mA, more than the 1.31 mA measured on the
schematic with 24 fF on each node, and the present ring draws 1.49 mA, so
1.31 mA is not reached. Stage bias diodes that match the rail fingers at half
the leg current (a rail ratio of about 9) save 0.15 mA, and gate-only dummy
taps saved 0.06 mA at ss, -40 C, 1.71 V, while the wider phase buffer input and
the wider stage inverters add about 0.1 mA. The phase buffers draw most of the
current, and their clock inverters drive the sampler clocks, so a ring below
1.31 mA needs less load on the phase outputs as well.

A rail ratio of 17 would save a further 0.05 mA, but neither narrow nor
stacked diodes track the rail fingers. Against eight pmos fingers of 6 um,
one 3 um diode gave a current ratio of 0.41 to 0.88 of its width ratio from
-40 to 125 C, and two 5.4 um fingers in series gave 16.1 to 19.0 (one 5.4 um
finger 7.7 to 8.4). Stacked diodes for a ratio of 17, against diodes for a
ratio of 9 in the same netlist, raised code 0 by 3.7 % at ff, 125 C, 1.89 V and
by 3.1 % at tt, -40 C, 1.71 V, and code 31 at ss, -40 C, 1.71 V by only 0.1 %.

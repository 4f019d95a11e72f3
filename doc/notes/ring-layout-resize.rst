Ring layout after the resize
============================

The resized stage is drawn at the old stage width of 14.6 um. Its wider devices
grow in height, so the hops between stages and the node routes to the phase
buffers keep their length. The starved pmos has eight fingers of 6 um, the
starved nmos three fingers of 4 um, and the inverters, keepers, node reset
devices and clamps one finger each. The stage is 15.8 um high (11.8 um before)
and the ring 170.8 um by 98.7 um (16858 um2, against 16175 um2 before).

Node load
---------

The first redraw kept the met3 node pins over the full stage height, and each
ring node carried 22.5 to 24.6 fF of extracted capacitance (the sum of every
capacitor on the node, couplings included), against 19.0 to 21.1 fF in the
drawing of the previous sizes. The pins were 3 um longer, and each met4 lane
crossed the taller pins of every stage under it.

The node pins now stop at their gate tracks, and the top cell runs a met3 stub
from each pin only to the lane of its own node. The lanes are stacked so that
the hops that run side by side over their whole length are not neighbours, and
they stay below the upper part of the pfets, whose vdd stripes load a lane more
than a closer lane pitch does.

Every figure below is from the extraction of the ring configuration (parasitics
"c"), summed for a0 to b9.

===================================================  =========  =========  =========
Drawing                                              Least, fF  Most, fF   Mean, fF
===================================================  =========  =========  =========
previous sizes                                       18.99      21.09      20.22
resized, node pins over the full stage height        22.53      24.56      23.61
node pins stopped at their tracks                    19.69      22.56      20.76
as above, lanes 1.6 um from the stage rails          19.61      22.51      20.88
as above, lanes 3.0 um from the stage rails          19.59      22.46      21.24
lanes stacked apart, over the full height            19.82      22.61      20.66
lanes stacked apart, top lane 2.6 um below the rail  19.73      22.15      20.64
lanes stacked apart, top lane 4.6 um below the rail  19.90      21.81      20.70
gate tracks at 0.72 um pitch, stage 16.0 um high     20.19      22.41      21.04
starved nmos in fingers of 4 um (present drawing)    19.89      21.74      20.66
===================================================  =========  =========  =========

The b nodes carry 0.4 fF more than the a nodes on average, and their coupling
to the stage's top rail is 2.4 fF against 1.9 fF. The most loaded node is b6
(21.74 fF), whose lane runs highest over the pfets.

Finger widths
-------------

The kit's MOS models are binned by finger width, so a device drawn in fingers
does not carry the current of the single finger in the schematic. Hand-run
ngspice decks at tt with l = 0.3 um, at -40, 27 and 125 C and gate drives of
1.05 and 1.25 V, compared the drawn fingers with the schematic's devices.

=========================================  =============================
Drawn devices                              Current against the schematic
=========================================  =============================
xmps 8 x 6 um over xmbp 3 x 3.6 um         0.87 to 1.00 of the ratio
xmps 8 x 6 um over xmbp 2 x 5.4 um         1.01 to 1.06 of the ratio
xmns 4 x 3 um                              0.91 to 0.95
xmns 3 x 4 um                              0.95 to 0.97
=========================================  =============================

The first extraction (xmbp in three fingers, xmns in four) stopped the ring bench
at ss, -40 C, 1.71 V on its first point, because band 0 at its mid code ran at
about 90 MHz, below the bench's slowest period of 10.5 ns. xmbp is now drawn in
two fingers of 5.4 um and xmns in three of 4 um, which costs 1 um of stage
height and no node load.

Results on the extracted ring
-----------------------------

The ring bench was run with the extracted ring and the schematic of every other
block. The phases bench gives the ring alone, extracted, tuned to 250 MHz.

=====================  ==========  ==============  ==========  ============  ==============
Point                  Band, code  f(0), f(31)     f(31)/f(0)  Band steps    Phase steps
=====================  ==========  ==============  ==========  ============  ==============
tt                     2, 10       198.9, 327.7    1.65        1.24 to 1.29  187.8 to 210.1
tt, -40 C, 1.71 V      3, 7        212.2, 333.2    1.57        1.25 to 1.35  191.7 to 211.4
tt, -40 C, 1.89 V      2, 18       162.4, 297.4    1.83        1.26 to 1.38  189.9 to 212.8
tt, 125 C, 1.71 V      1, 13       190.6, 302.3    1.59        1.18 to 1.21  188.5 to 209.3
slow                   2, 14       197.9, 289.5    1.46        1.19 to 1.22  182.6 to 208.8
ss, -40 C, 1.71 V      3, 20       173.3, 276.0    1.59        1.25 to 1.37  184.3 to 210.0
ss, -40 C, 1.89 V      3, 11       194.2, 325.5    1.68        1.25 to 1.40  190.1 to 210.2
ss, 125 C, 1.89 V      1, 21       166.8, 280.1    1.68        1.22 to 1.23  186.2 to 207.3
=====================  ==========  ==============  ==========  ============  ==============

Frequencies are in MHz and phase steps in ps. Every point picks the band that it
picked on the schematic with 24 fF on each node, and every frequency is within
3.1 % of the schematic's. tune_high at ss, -40 C, 1.71 V is met by
1.0 MHz, against 3.3 MHz on the schematic.

At tt, 125 C, 1.89 V the bench stopped at band 0, code 0, where the ring ran at
161 to 163 MHz and the phases disagreed on the period by 1.1 %. Each phase had
two settled rising edges, so the period was read while the stage rails were
still settling, as described for the schematic under Bench settling in the note
on the ring resized for its drawn node load.

The phases bench at tt tuned the extracted ring to 250.9 MHz on band 2, with
adjacent steps of 187.2 to 209.6 ps and a step error of 12.8 ps.

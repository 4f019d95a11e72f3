Ring node load after extraction
===============================

The drawn ring matches its schematic and is clean in both DRC decks, but the
extracted ring runs far slower than the schematic, because each ring node
carries about five times the wire load that the schematic assumes. The sum of
every extracted capacitor on a node, couplings included, is 19.0 to 21.1 fF on
a0 to b9, against the 4 fF estimate (cw_outa) of the schematic stage.

The frequencies below are from ngspice runs of the phases bench deck at tt,
with the sampler loads of that bench and the ring held out of reset.

============================================  =========  =========  =========
Netlist                                       band 0,    band 3,    band 3,
                                              0.24 V     0.34 V     0.40 V
============================================  =========  =========  =========
schematic, 4 fF per node                      195 MHz
schematic, 8 fF per node                                 339 MHz
schematic, 12 fF per node                                281 MHz
schematic, 20 fF per node                     87 MHz                223 MHz
extracted                                     74 MHz     179 MHz    192 MHz
extracted, every extracted capacitor removed  243 MHz
============================================  =========  =========  =========

The extracted ring never reaches 250 MHz, so the phases bench stops at its
first point with "ph0 has 1 settled rising edges" and gives no step error.
The extracted ring is slower than the schematic with 20 fF lumped on each
node, because part of its load couples complementary and adjacent nodes.

In the stage cell alone the outa net carries about 10 fF, most of it in
couplings of about 1.3 fF each to vbp, ina and outb. The rest comes from the
next stage's input, the phase buffer input and the met4 lane between slices.
Five layouts were extracted: full-height pins with twenty node tracks at
0.8 um pitch (20.5 to 22 fF), node lanes shared end to end and spread to
1.8 um (about 20 fF), the stage with facing pfet and nfet columns (19.8 fF on
a0), its gate tracks at 0.8 um pitch (20.6 fF) and its drain columns moved
0.35 um from the gate columns (19.0 to 21.1 fF). None moved the load by more
than a tenth, so the load is set by the stage's size (14.6 um wide, with a
32 um starved pmos) rather than by the spacing of its wires.

The matching of the drawn ring was measured at band 3 and 0.40 V (192 MHz),
where the adjacent steps of the extracted ring lie between 232 and 286 ps
against 261 ps, a worst error of 29 ps. The steps alternate between a and b
nodes, because the b nodes carry on average 0.6 fF more than the a nodes.

With those sizes the ring reaches 250 MHz at the top of the bench's control
range (band 3, 0.34 V) only while each node carries less than about 12 fF,
lumped. The ring was therefore resized for about 20 fF of wire on each node,
with its schematic estimate raised to 24 fF, and redrawn (see Ring layout after
the resize).

Resizing for the drawn load
---------------------------

The ring bench (benches/ring.py, every phase loaded as in the lane, band and
code as acquisition picks them) was run at tt on the schematic with the wire
estimate raised to 24 fF on each node, which matches the frequency of the
extracted ring better than 20 fF lumped, and the stage scaled by a factor k.

========================================  ==========  ==================  ==========  ============
Stage scaled by k                         Band, code  f(0) to f(31) MHz   f(31)/f(0)  Band step
========================================  ==========  ==================  ==========  ============
starved devices and rail clamps, k = 2    3, 29       187.7 to 252.2      1.34
starved devices and rail clamps, k = 2.5  3, 14       215.0 to 266.1      1.24        1.09 to 1.18
starved devices and rail clamps, k = 3    2, 16       209.3 to 265.0      1.27
every stage device, k = 2                 3, 13       188.9 to 307.9      1.63        1.20 to 1.29
every stage device, k = 3                 none        no result (1)
========================================  ==========  ==================  ==========  ============

(1) The phases disagreed on the period by more than 1 %.

Widening the starved devices alone does not work, because the inverters then
set the current and the tuning range collapses to a ratio of 1.24 to 1.34,
short of the 1.55 that the ring budget needs. Scaling the whole stage by 2
keeps the ratio (1.63) and the band steps, but leaves the ring on band 3 at tt,
so the slow corner and the ss, 1.71 V, -40 C crossing would need more than the
grid has. The next attempt is the whole stage at about 2.5 with the band legs
retuned, drawn with the larger devices stacked in height so that the node
wires do not grow with the stage, and checked on the ring bench at every
corner and crossing before the layout key is set.

Phase steps of the extracted ring under mismatch
================================================

On the schematic the resized ring spreads its adjacent phase steps by about
3 ps either side of 200 ps (195.1 to 201.7 ps at tt, ring bench, 24 fF a
node). The extracted ring spreads them by about 11 ps (188.3 to 210.2 ps at
tt, 182.7 to 212.2 ps over every corner and crossing), and the five mismatch
samples of the ring bench at tt add the rest: phase_step_min_mismatch gives
156.0 to 173.2 ps against its limit of 160 ps, and phase_step_max_mismatch
224.7 to 239.4 ps against 240 ps. The old ring on the schematic gave 180.1 to
235.3 ps under the same samples.

A hand-run deck of the extracted ring at the tuning point of the phases bench
(tt, band 2, vctrl 0.1997 V, 250.5 MHz) wrote the twenty ring nodes beside the
phases. Between adjacent nodes the steps run from 193 to 209 ps, and the
phase buffers add 241.9 to 255.3 ps each (ph0 the slowest, ph10 the fastest).
The node steps come in complementary pairs (k and k + 10 sum to 392 to 407 ps), so most of the spread is a skew between the a and b nodes of a stage:
the rising edge of b lies from -16.3 ps (stage 8) to +10.9 ps (stage 0) off
half a period after that of a. The extracted load of a stage's two nodes
differs by at most 1.6 fF (stage 2), and stage 8, with the largest skew,
differs by only 0.2 fF, so the total load does not explain it alone.

Two probes on copies of the extracted netlist, same deck:

==========================================  ============  ==================
Change                                      Node steps    Frequency
==========================================  ============  ==================
none                                        193 to 209    250.5 MHz
keeper pmos, 10 of 20 keeper nmos x 1.5     208 to 225    230.5 MHz
node-to-node couplings moved to ground      182 to 194    266.5 MHz
==========================================  ============  ==================

Wider keepers slow the ring and leave the spread. Grounding the 95 couplings
between ring nodes takes away about a quarter of it, so the rest comes from the
couplings of each node to the rails, the stage's own rails and the phase
routes, and from the buffer inputs. The ring is not mended yet. The row
phase_step_min_mismatch is listed as pending with its best figure, and the
layout is to be balanced so that the a and b nodes of each stage see the same
coupled load.

Balancing the a and b nodes
---------------------------

The skew between the a and b nodes of a stage passes almost whole to the next
stage, and the crossing between stages 9 and 0 returns it with its sign turned.
A small difference between the two sides of every stage therefore builds up
along the ring. On the hand-run deck (extracted ring, tt, band 2, vctrl
0.1997 V, 250.5 MHz), the skew averaged over both edges runs from +3.1 ps at
stage 0 to -6.3 ps at stage 9, with +7.8 ps at stage 2, whose b node (lane
above that of a2) carries 21.47 fF against 19.89 fF on a2. The vss shield
below ph0 makes its buffer the slowest (255.3 ps against 241.9 to 248.1 ps for
the others), because ph0 has no earlier phase beside it.

Three changes to the drawing were tried:

- The bottom rail clamp (xmrb), or the top one (xmrt), of each stage turns its
  supply stripe, rather than its stage rail stripe, towards the b drain column.
  With xmrb turned, the coupling of the b nodes to the bottom stage rail falls
  from 1.37 to 1.47 fF to 1.09 to 1.19 fF.
- The lanes of a2, b3 and a9 and those of b2, a5 and a8 trade slots, so that
  b2 runs at mid height and a2 in the second slot from the top.
- The vss shield below ph0 is removed.

Every figure in the table is from the same deck, with node loads summed as in
Ring layout after the resize. Steps are between adjacent rising edges, and
each pair gives the least and the most value.

=========================================  ============  ============  ============  ============
Drawing                                    Node steps    Phase steps   Buffers       Node loads
=========================================  ============  ============  ============  ============
present                                    192.6, 208.9  187.6, 209.4  241.9, 255.3  19.89, 21.74
xmrt and xmrb turned                       191.7, 212.8  186.7, 214.4  242.4, 254.1  19.89, 21.76
shield below ph0 removed                   192.6, 208.9  187.6, 209.5  241.8, 248.0  19.89, 21.74
shield removed, xmrt turned                193.1, 210.1  190.3, 211.5  242.1, 248.6  19.89, 21.75
shield removed, xmrb turned                192.6, 210.4  190.9, 210.6  241.8, 248.0  19.89, 21.75
shield removed, xmrb turned, lanes traded  191.7, 207.3  192.8, 207.5  241.6, 248.6  20.11, 21.73
=========================================  ============  ============  ============  ============

Steps and buffer delays are in ps and node loads in fF. Turning both clamps
reverses the build-up (skew from -3.4 ps at stage 0 to +9.1 ps at stage 6), and
turning only xmrb, with the shield removed, leaves a skew of -3.1 to +7.9 ps.
Four other orders of the lane stack were tried with xmrb turned, and each gave
a wider range of phase steps (188.5 to 213.8 ps at worst). The traded lanes
without the turned clamp gave 191.3 to 207.2 ps.

With all three changes the skew lies between -2.9 and +6.1 ps and the ring runs
at the same 250.5 MHz. The drawing is clean in DRC and matches in LVS. The
lane trade adds load to a2 (0.73 fF), a9 (0.68 fF) and b3 (1.13 fF, to
21.58 fF), although no node exceeds 21.74 fF.

=======================================  ==========================================================
Run (extracted ring)                     Result
=======================================  ==========================================================
phases bench, tt                         steps 192.7 to 207.5 ps, step error 7.5 ps
ring bench, tt                           band 2, code 10, 249.7 MHz, steps 192.6 to 208.2 ps
ring bench, ss, -40 C, 1.71 V            tune_high 276.0 MHz, steps 191.1 to 207.0 ps
ring bench, tt, five mismatch samples    least steps 158.1 to 174.8 ps, most steps 225.1 to 235.8 ps
=======================================  ==========================================================

The ring bench used the schematic of every other block. The drawing is not
adopted, because phase_step_min_mismatch is still missed (158.1 ps in sample 1
against 160 ps), and the lane trade adds load to three nodes. Sample 1 loses
34.5 ps against the nominal least step, so the nominal least step would have to
reach about 194.5 ps.

Wider phase buffer input
------------------------

The third attempt widened the input inverter of every phase buffer to 1.68 um
and 3.36 um (four times the minimum area) and paid for its node load in the
stage. It is the present ring, because it meets every row that the ring before
it met and adds to the tuning margin, but phase_step_min_mismatch is still
missed (see Results of the third attempt).

The sizes were chosen on hand-run decks built from the extracted netlist of
the ring before, with device widths edited in a copy and the loads of the ring
bench, band and code held and the period read once two successive periods
agree within 0.2 %. Mismatch was drawn with the kit's own switch and five
seeds of the deck, which are not the ring bench's draws. Each smallest step is
scaled to 250 MHz, because the draws move the frequency by up to 12 %.

=====================================  ===================================  =============
Change (extracted netlist, tt,         Smallest step, ps, seeds 1 to 5      Largest step
band 2)                                                                     ps, worst
=====================================  ===================================  =============
none                                   181.0, 174.5, 172.1, 175.6, 161.1    238.2
input inverter four times the minimum  186.5, 185.3, 183.6, 183.4, 174.2    229.7
middle nodes of k and k + 10 crossed   185.9, 177.3, 178.8, 184.9, 169.6    231.7
=====================================  ===================================  =============

The crossed middle nodes used a pair of minimum inverters between the middle
nodes of buffers k and k + 10. They left the nominal steps at 188.5 to 205.6 ps
(189.2 to 210.0 ps without them), because phase k rises on a falling edge of
its middle node and phase k + 10 on the other edge, so the skew between the a
and b nodes does not cancel. The wider input inverter gained 13 ps on the worst
seed and was drawn.

Its extra gate load slowed band 3, code 31 at ss, -40 C, 1.71 V from 275.9 to
259.9 MHz and band 2, code 10 at tt from 249.6 to 232.7 MHz. The rest of the
ring was sized on the same decks:

=========================================  ==============  ==============  ==============
Netlist (extracted, hand-run deck, MHz)    ss, -40 C,      tt, -40 C,      ff, 125 C,
                                           1.71 V, b3 c31  1.71 V, b3 c0   1.89 V, b0 c0
=========================================  ==============  ==============  ==============
ring before                                275.9           211.9           206.8
wider input, gate-only dummy taps,         272.7           222.3           222.0
stacked stage bias diodes (ratio 17)
as above, diodes at a ratio of 9           272.4           215.7           214.1
as above, stage inverters 1.2 times wider  289.4           212.1           207.6
and xrdeg of 4 um
=========================================  ==============  ==============  ==============

The gate-only dummy taps alone moved band 3, code 31 at ss, -40 C, 1.71 V by
0.1 MHz. Stage rails 8 % wider lifted that point by 4.2 % but code 0 at
tt, -40 C, 1.71 V by 6.1 %, and a shorter xrdeg (4 um) lowered code 0 by 3 to
4 % while it lifted code 31 by only 0.7 %, because the inverters limit the top
of a band. A further 2 pF from vbp to vdd and from vbn to vss changed nothing
(289.3 against 289.1 MHz, the same steps), since the gates of the eighty
starved pmos fingers already hold about 1.3 pF on vbp, so no capacitor was
drawn. The band legs were then set as described in the note on the band grid
of the changed ring.

Results of the third attempt
----------------------------

The ring bench was run on the extraction of the present ring at every corner
and crossing, with the schematic of every other block. Frequencies are in MHz
and steps in ps.

=====================  ==========  ==============  ==============
Point                  Band, code  f(0), f(31)     Phase steps
=====================  ==========  ==============  ==============
tt                     2, 11       188.5, 329.9    188.3 to 208.5
tt, -40 C, 1.71 V      3, 7        210.8, 345.0    187.4 to 205.7
tt, -40 C, 1.89 V      2, 20       147.9, 292.5    188.4 to 208.2
tt, 125 C, 1.71 V      1, 12       189.1, 313.3    187.1 to 207.8
tt, 125 C, 1.89 V      0, 17       164.3, 303.4    185.5 to 208.1
slow                   2, 13       194.4, 296.6    185.0 to 206.1
ss, -40 C, 1.71 V      3, 17       173.9, 288.0    186.2 to 210.2
ss, -40 C, 1.89 V      3, 10       192.8, 337.3    187.8 to 207.7
ss, 125 C, 1.89 V      1, 18       165.6, 290.8    187.2 to 209.6
fast                   1, 20       141.4, 296.1    189.7 to 208.4
ff, -40 C, 1.71 V      2, 13       173.6, 325.4    189.3 to 209.4
ff, 125 C, 1.71 V      0, 9        196.5, 338.6    186.9 to 208.7
ff, 125 C, 1.89 V      0, 6        208.5, 374.9    186.6 to 209.8
=====================  ==========  ==============  ==============

The lowest code 31 is 288.0 MHz (ss, -40 C, 1.71 V, 276.0 MHz before) and the
highest code 0 is 210.8 MHz (tt, -40 C, 1.71 V). A hand-run deck of the whole
slice with the same extraction (pads held at 1.2 V through 50 ohm, band, code
and rst through 1 kohm) gave 287.6 MHz at band 3, code 31, ss, -40 C, 1.71 V,
and 206.6 MHz at band 0, code 0, ff, 125 C, 1.89 V, each settled after its own
release. f(31)/f(0) of the kept band is at least 1.53 (slow, 1.46 before) and
at least 1.14 times the largest band step (ss, -40 C, 1.71 V), so both rules
of the ring budget are still missed.

The start-up bench met every row at tt, slow and fast and their crossings:
the first ph0 edge came 0.17 to 0.40 ns after release, no ph0 edge came while
rst was high, and iring was at least 33.2 uA.

The five mismatch samples of the ring bench at tt gave the following, with the
ring before at 156.0 to 173.2 ps and 224.7 to 239.4 ps:

======  ==========  ====================  ====================
Sample  Band, code  Smallest step, ps     Largest step, ps
======  ==========  ====================  ====================
1       2, 12       171.3                 214.7
2       2, 21       182.4                 223.0
3       1, 22       156.0                 238.3
4       2, 14       180.9                 217.5
5       1, 20       175.3                 213.8
======  ==========  ====================  ====================

Four samples gained 5 to 10 ps, but sample 3 still gives 156.0 ps against
160 ps, so phase_step_min_mismatch is missed after three recorded attempts. A
hand-run deck with the header of sample 3, band 1, code 22, read after the
period had settled, gave 242.7 MHz and steps of 178.9 to 232.1 ps, while the
bench reads its steps in the second cycle after release. The next attempt
should compare the two readings of that sample before it sizes anything.

Draws after the CTLE reference was added
----------------------------------------

The CI run of commit 75c8c40 met phase_step_min_mismatch on the same ring
layout. The CTLE's new resistor reference added devices to the bias block, and
signoff's seeded mismatch draws follow the devices of the netlist, so the five
samples are five other dies. Their bias currents moved the ring's bands (band
0's mid code from 150 to 201 MHz over the samples), and acquisition kept band 1
or 2 in each:

======  ==========  ====================  ====================
Sample  Band, code  Smallest step, ps     Largest step, ps
======  ==========  ====================  ====================
1       2, 12       182.5                 217.9
2       2, 20       168.0                 229.9
3       2, 12       180.7                 220.7
4       1, 22       184.1                 219.5
5       1, 18       183.7                 227.1
======  ==========  ====================  ====================

The row is met in that run and its pending entry is gone. Nothing in the ring
changed, so the die of the earlier sample 3 (156.3 ps in band 1) would still
miss, and five samples cannot tell the two sets of dies apart. A run of more
samples would give the yield of the row; none was made.

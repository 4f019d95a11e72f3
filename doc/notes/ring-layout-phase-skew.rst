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

Phase step spread with mismatch
===============================

Without mismatch the ring bench (ring, DAC, filter and bias, every phase loaded by its sampler and the retimer on cka and ckb) gave adjacent phase steps of 198.4 ps to 200.5 ps at tt on the schematic. With the kit's mismatch (five fixed-seed samples at tt) the smallest step per sample was 138.7 ps to 169.5 ps and the largest 230.2 ps to 247.1 ps, so phase_step_min_mismatch and phase_step_max_mismatch both failed. The standard deviation of the twenty steps in one sample was 17.3 ps to 25.6 ps.

Cause
-----

The steps of a sample did not alternate between the two sides of the pseudo-differential stages. Adjacent steps were anti-correlated instead (a long step followed by a short one), which points to an error in the timing of single phases rather than in the stage delays or the a/b skew. Every phase passed through its own clock buffer, whose input inverter was of minimum size (0.42 um and 0.84 um at l = 0.15). The kit's threshold mismatch is large at that size, and the starved ring node crosses the buffer threshold slowly, so the offset turns into a large delay error.

Two runs on samples 1 and 2 at tt, schematic, separated the causes. Keepers as wide as the inverters (2 um and 1 um) left the steps at 149.3 ps to 239.1 ps (standard deviation 19.7 ps and 22.6 ps). Buffer input devices four times as wide (1.68 um and 3.36 um) brought them to 184.2 ps to 220.9 ps (6.4 ps and 9.5 ps), but the added gate load slowed the ring so much that band 3 had to be kept at tt. The buffer input inverter was therefore taken as the cause, with a fix that must keep the load on the ring node unchanged, because the tuning rows have about 2 % of margin at the thin crossings.

Fix
---

Each ring node drove the input inverters of a clock buffer and a tap buffer, both of minimum size, and the tap buffers on 17 of the 20 nodes were dummies. The two are now one phase buffer (ring_phasebuf) with one input inverter of 0.84 um and 1.68 um, which drives both the sampler clock inverter and the tap inverter. The ring node sees the same gate width and length as before, and the input inverter has twice the area of the old clock buffer input. The clock and tap output inverters keep their sizes. The blocks bench measures the sampler's aperture through the same phase buffer with its tap unloaded. The first version kept a wrapper subcircuit for that bench, which the sign-off netlist of the ring leaves out because the ring does not use it, so the blocks bench failed at every corner with an unknown subcircuit until the bench instantiated ring_phasebuf itself.

Results
-------

The runs used the ring bench, schematic. The mismatch rows take five samples at tt, and the other figures are nominal.

======================  ===================  ===================  ==============  =================  ================
Design                  Smallest step, ps    Largest step, ps     tt f(0), f(31)  ss, -40 C, 1.71 V  ff, 125 C, 1.89 V
                        (five samples)       (five samples)       MHz             f(31) MHz          f(0) MHz
======================  ===================  ===================  ==============  =================  ================
Minimum buffer inputs   138.7 to 169.5       230.2 to 247.1       165.7, 297.7    280.2              219.1
Shared phase buffer     180.1 to 182.8       217.4 to 235.3       166.0, 298.2    280.2              220.1
======================  ===================  ===================  ==============  =================  ================

With the shared phase buffer the standard deviation of the steps in one sample is 9.1 ps to 14.0 ps. Without mismatch the steps are 195.9 ps to 203.4 ps at tt, 196.2 ps to 204.6 ps at ss, -40 C, 1.71 V (band 3) and 194.6 ps to 200.6 ps at ff, 125 C, 1.89 V (band 0). Note that the samples of the two designs are different draws, because the device count of the ring changed.

Ring tuning over corners and crossings
======================================

The ring bench (ring, DAC, filter and bias, every phase loaded by its sampler,
the retimer on cka and ckb) finds the band as acquisition does and measures
codes 0, 1 and 31 and the codes around 250 MHz of that band. Its rows need
f(0) at most 225 MHz and f(31) at least 275 MHz in the band kept, and adjacent
phase steps of 160 ps to 240 ps at the code nearest 250 MHz. The band grid is
gap-free for the acquisition rule while the per-band ratio f(31)/f(0) stays
above 1.22 times the largest band step.

First grid
----------

The first run of the redesigned converter had band legs of 9.16 um, 3.48 um,
8.24 um and 3.2 um. The table gives every locked corner and the twelve
crossings of temperature and supply (schematic). The band step is the ratio of
adjacent bands at code 16, the DAC step is the change of frequency per code
between measured codes, and MHz a code is taken around the code nearest
250 MHz. The tt and slow rows come from an earlier version of the bench with
a 20 ps time step, and the slow row has no code 1, so its largest DAC step is
averaged from code 0 to code 16.

=================  ==========  ========  =========  ==========  ============  ============  ==========  ==============
Point              Band, code  f(0) MHz  f(31) MHz  f(31)/f(0)  Band steps    DAC step %    MHz a code  Phase steps ps
=================  ==========  ========  =========  ==========  ============  ============  ==========  ==============
tt                 1, 19       161.7     292.4      1.81        1.19 to 1.28  1.31 to 3.07  3.97        199.3 to 201.3
tt, -40 C, 1.71 V  2, 22       155.2     281.3      1.81        1.21 to 1.33  1.26 to 3.09  3.69        198.0 to 199.9
tt, -40 C, 1.89 V  2, 15       170.8     319.1      1.87        1.21 to 1.34  1.51 to 3.24  4.88        199.4 to 200.4
tt, 125 C, 1.71 V  0, 20       163.8     282.9      1.73        1.14 to 1.22  1.16 to 2.91  3.51        199.2 to 201.8
tt, 125 C, 1.89 V  0, 16       173.1     308.1      1.78        1.16 to 1.23  1.35 to 3.02  4.56        198.7 to 200.0
slow               1, 19       174.8     284.3      1.63        1.14 to 1.22  1.04 to 2.00  3.25        198.4 to 199.9
ss, -40 C, 1.71 V  3, 23       159.0     274.9      1.73        1.21 to 1.34  1.13 to 2.87  3.28        198.5 to 200.1
ss, -40 C, 1.89 V  3, 15       176.7     316.3      1.79        1.21 to 1.35  1.40 to 3.03  4.59        198.0 to 198.5
ss, 125 C, 1.71 V  1, 19       174.7     283.8      1.62        1.14 to 1.22  1.04 to 2.61  3.23        198.2 to 200.4
ss, 125 C, 1.89 V  1, 14       185.2     311.6      1.68        1.16 to 1.23  1.23 to 2.74  4.21        198.6 to 199.7
fast               1, 17       157.7     310.6      1.97        1.21 to 1.31  1.56 to 3.48  5.00        199.5 to 202.1
ff, -40 C, 1.71 V  1, 24       143.9     276.0      1.92        1.20 to 1.31  1.31 to 3.38  3.79        198.4 to 199.5
ff, -40 C, 1.89 V  1, 17       157.7     310.7      1.97        1.21 to 1.31  1.56 to 3.48  5.00        198.9 to 201.9
ff, 125 C, 1.71 V  0, 9        200.9     341.9      1.70        1.13 to 1.21  1.21 to 2.95  5.29        198.0 to 199.5
ff, 125 C, 1.89 V  0, 6        214.3     377.3      1.76        1.14 to 1.22  1.32 to 3.06  6.19        197.0 to 198.5
=================  ==========  ========  =========  ==========  ============  ============  ==========  ==============

The point at ss, 1.71 V, -40 C missed f(31) by 0.06 MHz (274.94 MHz), so band 3
at the slow, cold and low-supply crossing was short of current. The point at
ff, 1.71 V, -40 C kept band 1 by a product of mid codes 0.1 % above 250 MHz
squared and reached only 276.0 MHz, and f(0) at ff, 1.89 V, 125 C was
214.3 MHz.

Final grid
----------

Every band leg was widened by 3 % (9.43 um, 3.58 um, 8.49 um and 3.3 um). The
points nearest a limit were run again.

=================  ==========  ========  =========  ==========  ============  ============  ==========  ==============
Point              Band, code  f(0) MHz  f(31) MHz  f(31)/f(0)  Band steps    DAC step %    MHz a code  Phase steps ps
=================  ==========  ========  =========  ==========  ============  ============  ==========  ==============
ss, -40 C, 1.71 V  3, 21       163.2     280.2      1.72        1.21 to 1.34  1.15 to 2.85  3.44        199.6 to 201.2
ff, -40 C, 1.71 V  1, 22       147.9     282.1      1.91        1.20 to 1.30  1.34 to 3.36  3.94        199.5 to 201.1
ff, 125 C, 1.89 V  0, 5        219.1     383.7      1.75        1.14 to 1.21  1.30 to 3.04  6.36        197.6 to 199.1
=================  ==========  ========  =========  ==========  ============  ============  ==========  ==============

The other points were not run again. The wider legs raise f(0) and f(31)
together, so the f(31) side only gains, and the highest f(0) of the first
table not run again was 200.9 MHz (ff, 1.71 V, 125 C). Over both tables the
band step lies between 1.13 and 1.35 and the per-band ratio between 1.62 and
1.97, and at every point the ratio is above 1.22 times the largest band step.
Every adjacent phase step lies between 197.0 ps and 202.1 ps.

Passives against transistors
----------------------------

The locked corners pair fast devices with low resistors and capacitors and
slow devices with high ones. The two other pairings were run with the final
grid through a scratch configuration (not part of the project) whose corners
are ff at 1.89 V and -40 C with high passives, and ss at 1.71 V and 125 C with
low passives. A first attempt by hand, with the fast header and its includes
swapped, failed on BSIM parameter warnings of the retimer's cells that the
signoff runs do not print.

===============================  ==========  ========  =========  ==========  ============  ============  ==========  ==============
Point                            Band, code  f(0) MHz  f(31) MHz  f(31)/f(0)  Band steps    DAC step %    MHz a code  Phase steps ps
===============================  ==========  ========  =========  ==========  ============  ============  ==========  ==============
ff, -40 C, 1.89 V, high R and C  2, 20       151.4     298.3      1.97        1.24 to 1.36  1.51 to 3.41  4.56        197.2 to 199.4
ss, 125 C, 1.71 V, low R and C   0, 13       194.2     302.5      1.56        1.08 to 1.17  0.96 to 2.57  3.74        198.4 to 199.4
===============================  ==========  ========  =========  ==========  ============  ============  ==========  ==============

Both pass. The ss point with low passives has the smallest per-band ratio met
(1.56, band steps up to 1.17), and the ff point with high passives the largest
band step (1.36, ratio 1.97).

Ring alone
----------

The phases bench of the ring's own configuration drives iring with 50 uA and
vctrl through 10 kohm, keeps the band that acquisition would pick, sweeps
vctrl to 250 MHz and loads every phase with one sampler clock pin.

======  ====  =======  ======  ==============  =============
Corner  Band  vctrl V  f MHz   Phase steps ps  Step error ps
======  ====  =======  ======  ==============  =============
tt      1     0.252    250.34  197.2 to 200.2  2.84
slow    2     0.205    250.57  198.0 to 200.1  2.03
fast    1     0.208    250.78  196.7 to 200.2  3.30
======  ====  =======  ======  ==============  =============

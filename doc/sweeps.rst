Spread-spectrum sweeps
======================

The phase-domain loop model (model/loop.py) was swept over the far end's spread rate and frequency offset at the tt, slow and fast corners. Every point carries the 5000 ppm triangular down-spread. The spread rate was swept from 20 to 40 kHz at +300 ppm, and the offset from -2000 to +2000 ppm at spread rates of 30 and 33 kHz, of which the worse is kept. The specification's operating range (30 to 33 kHz, up to ±300 ppm) lies inside both sweeps, so the points beyond it show the margin that is left.

Each point gives three figures:

- the settled fill range, the lowest and highest FIFO fill with the spread and offset alone, over two spread periods after two periods of settling,
- the FIFO margin, the distance in bits from the settled fill range to the nearer end of the usable fill (8 to 55), which is negative when the fill leaves it (model.sweeps.fifo_margin),
- the sinusoidal jitter tolerance at 10 kHz, a 1e-12 estimate with the assumptions of the lane model manual (section Parameters), which in these runs were 45 mV of sampler offset and 0.02 UI rms of random jitter, with the noise (0.61 to 0.77 mV rms), the sampler's window and the sampling instants simulated at the corner.

A point fails when its FIFO margin is negative or its tolerance is below the specification's 4 UIpp. The tolerance is the largest amplitude that passes at both jitter starting phases (0 and 90°), judged over 200 µs (200 000 UI) after the settling. It is searched on a geometric grid from 0.05 to 5000 UIpp and refined on a linear one, which resolves it to about 3 %.

Results
-------

All 66 points pass. The settled fill never leaves 27 to 36, so every FIFO margin is 19 bits. These are the first fills on either side at which the rounded correction with a shift of 3 is not zero (it is zero from 28 to 35). The least jitter tolerance is 945 UIpp, at the slow corner and +1000 ppm. At +300 ppm with both spread rates the sweeps give the same fill ranges and tolerances as the blocks bench.

Spread rate at +300 ppm:

======  ======  ==========  ===========  ================  ======
Corner  Point   Fill range  FIFO margin  Jitter tolerance  Result
======  ======  ==========  ===========  ================  ======
tt      20 kHz  27 to 29    19 bits      1312 UIpp         pass
tt      22 kHz  27 to 29    19 bits      1284 UIpp         pass
tt      24 kHz  27 to 29    19 bits      1312 UIpp         pass
tt      26 kHz  27 to 29    19 bits      1284 UIpp         pass
tt      28 kHz  27 to 29    19 bits      1312 UIpp         pass
tt      30 kHz  27 to 29    19 bits      1255 UIpp         pass
tt      32 kHz  27 to 29    19 bits      1312 UIpp         pass
tt      33 kHz  27 to 29    19 bits      1284 UIpp         pass
tt      34 kHz  27 to 29    19 bits      1255 UIpp         pass
tt      36 kHz  27 to 29    19 bits      1312 UIpp         pass
tt      38 kHz  27 to 29    19 bits      1284 UIpp         pass
tt      40 kHz  27 to 29    19 bits      1312 UIpp         pass
slow    20 kHz  35 to 36    19 bits      1081 UIpp         pass
slow    22 kHz  35 to 36    19 bits      1081 UIpp         pass
slow    24 kHz  35 to 36    19 bits      1081 UIpp         pass
slow    26 kHz  35 to 36    19 bits      1081 UIpp         pass
slow    28 kHz  35 to 36    19 bits      1081 UIpp         pass
slow    30 kHz  35 to 36    19 bits      1081 UIpp         pass
slow    32 kHz  35 to 36    19 bits      965 UIpp          pass
slow    33 kHz  35 to 36    19 bits      965 UIpp          pass
slow    34 kHz  35 to 36    19 bits      994 UIpp          pass
slow    36 kHz  35 to 36    19 bits      1052 UIpp         pass
slow    38 kHz  35 to 36    19 bits      1081 UIpp         pass
slow    40 kHz  35 to 36    19 bits      1081 UIpp         pass
fast    20 kHz  34 to 36    19 bits      1255 UIpp         pass
fast    22 kHz  34 to 36    19 bits      1139 UIpp         pass
fast    24 kHz  34 to 36    19 bits      1197 UIpp         pass
fast    26 kHz  34 to 36    19 bits      1255 UIpp         pass
fast    28 kHz  34 to 36    19 bits      1197 UIpp         pass
fast    30 kHz  34 to 36    19 bits      1139 UIpp         pass
fast    32 kHz  34 to 36    19 bits      1139 UIpp         pass
fast    33 kHz  34 to 36    19 bits      1168 UIpp         pass
fast    34 kHz  34 to 36    19 bits      1255 UIpp         pass
fast    36 kHz  34 to 36    19 bits      1255 UIpp         pass
fast    38 kHz  34 to 36    19 bits      1255 UIpp         pass
fast    40 kHz  34 to 36    19 bits      1081 UIpp         pass
======  ======  ==========  ===========  ================  ======

Offset, worse of 30 and 33 kHz:

======  =========  ==========  ===========  ================  ======
Corner  Point      Fill range  FIFO margin  Jitter tolerance  Result
======  =========  ==========  ===========  ================  ======
tt      -2000 ppm  27 to 29    19 bits      1382 UIpp         pass
tt      -1500 ppm  27 to 29    19 bits      1341 UIpp         pass
tt      -1000 ppm  27 to 29    19 bits      1341 UIpp         pass
tt      -500 ppm   27 to 29    19 bits      1312 UIpp         pass
tt      +0 ppm     27 to 29    19 bits      1284 UIpp         pass
tt      +300 ppm   27 to 29    19 bits      1255 UIpp         pass
tt      +500 ppm   27 to 29    19 bits      1255 UIpp         pass
tt      +1000 ppm  27 to 29    19 bits      1226 UIpp         pass
tt      +1500 ppm  27 to 29    19 bits      1226 UIpp         pass
tt      +2000 ppm  27 to 32    19 bits      1255 UIpp         pass
slow    -2000 ppm  34 to 36    19 bits      994 UIpp          pass
slow    -1500 ppm  35 to 36    19 bits      1023 UIpp         pass
slow    -1000 ppm  35 to 36    19 bits      1023 UIpp         pass
slow    -500 ppm   35 to 36    19 bits      1023 UIpp         pass
slow    +0 ppm     35 to 36    19 bits      994 UIpp          pass
slow    +300 ppm   35 to 36    19 bits      965 UIpp          pass
slow    +500 ppm   35 to 36    19 bits      965 UIpp          pass
slow    +1000 ppm  35 to 36    19 bits      945 UIpp          pass
slow    +1500 ppm  35 to 36    19 bits      945 UIpp          pass
slow    +2000 ppm  35 to 36    19 bits      965 UIpp          pass
fast    -2000 ppm  27 to 36    19 bits      1197 UIpp         pass
fast    -1500 ppm  27 to 36    19 bits      1197 UIpp         pass
fast    -1000 ppm  27 to 36    19 bits      1168 UIpp         pass
fast    -500 ppm   30 to 36    19 bits      1139 UIpp         pass
fast    +0 ppm     33 to 36    19 bits      1139 UIpp         pass
fast    +300 ppm   34 to 36    19 bits      1139 UIpp         pass
fast    +500 ppm   34 to 36    19 bits      1110 UIpp         pass
fast    +1000 ppm  34 to 36    19 bits      1110 UIpp         pass
fast    +1500 ppm  34 to 36    19 bits      1081 UIpp         pass
fast    +2000 ppm  34 to 36    19 bits      1081 UIpp         pass
======  =========  ==========  ===========  ================  ======

.. figure:: sweeps.png

   Settled fill range (top) and jitter tolerance at 10 kHz (bottom) against spread rate and offset at three corners, from the model on the blocks runs named below, with the extracted ring. The dashed lines are the usable fill and the specification's 4 UIpp.

Run
---

The blocks runs are those of the CI run of commit ddcc10f in a fresh clone (`bash .ci/run`), where the slice simulates the extracted ring and the schematic of every other block, with the CTLE whose tail follows the resistor reference and the model's noise, window and instants simulated at the corner. They gave jitter tolerance 1255, 965 and 1139 UIpp and settled fill 27 to 29, 35 to 36 and 34 to 36 at tt, slow and fast. The tables and doc/sweeps.png were made by the model step of `make sweeps` on that run's folder of blocks runs::

    build/venv/bin/python model/sweeps.py build/signoff/barso/spec/blocks --jobs 6

`make sweeps` as a whole, which first runs the blocks bench at the three corners in one `signoff sim`, was not run. Its model step ran the 66 points in six processes and took 5.9 CPU minutes (3.1 minutes). Against the same sweep on the runs of commit fb5c5a3 (1 mV rms of noise, no window, an even grid of instants, the beta-multiplier CTLE tail), the least tolerance (945 UIpp) and every FIFO margin are unchanged, while single points moved by one to two bits of fill or by one to seven steps of the tolerance search.

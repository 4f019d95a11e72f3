Ring frequency from the first cycle after reset
===============================================

The first blocks bench measured the ring frequency from the first period of
each phase after the reset was released, to keep the transient short. At the
typical corner the first periods agreed within about 1 % (band 1, code 31:
4.49 to 4.54 ns). At the slow corner (ss, 1.71 V, 125 C) the first cycle is
irregular. At band 3, code 31 the even phases did not rise in the first cycle
at all, ph0 rose first at 2.87 ns with the reset released at 0.3 ns, and the
first periods of the odd phases ran from 2.33 to 2.75 ns. At band 3, code 16
the first periods spread from 2.98 to 3.08 ns, while phases 5 to 13 agreed on
3.02 to 3.03 ns. The bench stopped on its own agreement check, so no wrong
frequency reached the model.

The bench now leaves out the first cycle. It runs one transient for each of
the codes 0, 16 and 31 and steps the band from 0 to 3 within it, each band
lasting 2.3 guessed periods. Periods are taken only from edges after every
phase has risen once in that band, and their median gives the frequency. A
band with fewer than four such periods runs again at twice the length.
The code 0 and code 31 runs are sized on the measured mid codes. In the
blocks bench at tt, slow and fast (schematic) every band and code measured
without a repeat, and a band switch settled to within 0.2 % of its final
period after one period at the slow corner.

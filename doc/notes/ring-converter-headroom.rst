Control converter out of its range
==================================

The ring bias turned vctrl into current with a degenerated pair of
nfet_01v8_lvt devices, comparing vctrl with vref (a copy of iring in a
res_high_po resistor). Both are products of a bias current and a resistor, so
their level follows the beta-multiplier current from 34 uA (ss, 1.89 V,
-40 C) to 84 uA (ff, 1.89 V, 125 C). At ss and -40 C vctrl spanned 0.37 V to
0.67 V against a vref of 0.54 V, which leaves the lvt sources and tails no
headroom. An operating-point sweep of band 0 (ring, bias, DAC and filter,
schematic) showed the result.

==============  ==========================  ==============================
Point           stage current per code      stage current per code
                at code 0 to 1              at code 16 to 17
==============  ==========================  ==============================
fast            0.11 uA                     1.49 uA
ss, 1.89 V,     0.005 uA                    0.36 uA
-40 C
==============  ==========================  ==============================

The converter was dead below code 15 at ss and -40 C, and a transient of the
same testbench with 12 fF on every phase gave 204 MHz at band 3, code 31.
Note that the ring itself was not the limit. Driven with a fixed stage
current of 60 uA it ran at 230 MHz at ss, 1.89 V, -40 C and at 260 MHz at ff,
1.71 V, 125 C.

An nmos pair cannot be placed anywhere in that span. Its input must stay
above the lvt threshold plus the tail's saturation voltage, which the span at
ss and -40 C never reached, while at ff, 1.71 V, 125 C the same DAC and filter
gave 0.74 V to 1.20 V. The converter is now a pmos pair (60 um by 0.5 um) with pmos tails of
0.81 of iring, which needs about 1.1 V between its sources and its gate. The
filter load was cut to 13 um (w = 0.69 um) and the DAC pedestal to 20 units,
so vctrl spans 0.13 V to 0.34 V at the typical corner and reaches 0.50 V at
ff, 1.71 V, 125 C. vref is half of iring in 18.3 um of the same resistor, which sets
it at the vctrl of code 15.5. The pair drives an nmos diode, and the band legs
are nmos mirrors of that diode into the stage bias.

The same sweep after the change:

==============  ==========================  ==============================
Point           stage current per code      stage current per code
                at code 0 to 1              at code 16 to 17
==============  ==========================  ==============================
fast            1.00 uA                     1.04 uA
ss, 1.89 V,     0.63 uA                     0.67 uA
-40 C
slow            1.00 uA                     1.02 uA
==============  ==========================  ==============================

At slow and code 31 the DAC pedestal source now has 0.75 V across it, where
it had 0.28 V before. The pedestal switch is 2.1 um for its 20 units, and the
bit switches are 0.42 um up to bit 2, 0.84 um for bit 3 and 1.68 um for bit 4.

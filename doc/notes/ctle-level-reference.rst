CTLE tail current from a resistor reference
===========================================

The CTLE's tail mirror took its reference from the beta multiplier, whose current goes as one over mobility times the square of the resistor. That keeps gm times the res_high_po load constant, but the drop across the loads rises wherever the current rises faster than the load falls. The CTLE's current went from 1.24 mA at ss, -40 C, 1.71 V to 3.0 mA at ff, 125 C, 1.71 V (2.9 mA at ss with low resistors, 125 C, 1.71 V), so the output common mode fell to 0.86 V at ff and 0.88 V at ss with low resistors, both at 125 C and 1.71 V. The pad difference of 0.4 V at the end of a long run then put the conducting input device in triode and, because the low input leaves the tails only 1.0 V less the pair's vgs, the opposite tail as well. The tail was also 33 mV into triode at the slow corner itself, where the level was still 0.99 V.

The reference now comes from a resistor in the bias block. A res_high_po of 150 um by 1.41 um from vdd into a diode-connected nfet_01v8 carries (vdd - vgs) / R, about 25 uA at tt, and two mirrors double it into ictle. The load drop is then a ratio of res_high_po values times vdd - vgs, so the output level follows the supply and stays between 1.11 and 1.25 V at every point run. A current set this way does not rise with temperature as the beta multiplier's did, so the input pair was widened from m = 10 to m = 12 to hold the gain at the hot corners, the tails were doubled in width (w = 4 um) for headroom, and the shared load resistor was shortened to about 130 ohm to put the output back at 1.2 V at tt. The first version, with the pair unchanged and 1.84 mA at tt, lost 10 % of the gain at 500 MHz at slow (2.62 against 2.92).

The table compares the two designs on the front-end bench (benches/frontend.py, schematic). The old figures are hand runs of the same bench on the previous ctle.spice and bias.spice with signoff's headers, and the new ones are `signoff sim signoff/barso.toml frontend` at each point. The run-end gain is the gain at 500 MHz at the end of a long run of 0.4 V pad difference against the gain with quiet pads. The margins are vds less vdsat of the worse device of each kind at the end of the same run.

==================  ===========  ============  =============  ============  ============
Point               Level (V)    Current (mA)  Run-end (%)    Pair (mV)     Tail (mV)
==================  ===========  ============  =============  ============  ============
tt                  1.200 1.195  1.90 2.05     -17.9 -15.6    278 265       101 163
slow                0.990 1.144  1.93 1.62     -34.1 -27.7    20 150        -33 112
fast                1.365 1.238  1.97 2.61     -13.6 -7.4     466 343       218 229
ss, -40 C, 1.71 V   1.274 1.176  1.24 1.63     -44.9 -24.9    429 322       138 144
ff, 125 C, 1.71 V   0.856 1.144  3.00 2.13     -43.7 -17.0    -83 123       -18 198
==================  ===========  ============  =============  ============  ============

Each cell gives the old figure and then the new one. The gain at 500 MHz with quiet pads is 3.07 at tt, 2.86 at slow and 2.85 at fast, against 2.86, 2.92 and 2.56 before. The CTLE draws 2.05 mA at tt, 8 % more than before.

The model's eye on the front end (eye bench, schematic) changed as follows.

==========  ===================  ===================  ===============
Corner      Best fine phase      0.4 to 0.6 UI        Open span
==========  ===================  ===================  ===============
tt          165.8 to 180.2 mV    123.4 to 134.9 mV    0.57 to 0.57 UI
slow        179.2 to 166.5 mV    126.1 to 115.4 mV    0.55 to 0.53 UI
fast        116.3 to 137.0 mV    84.2 to 101.7 mV     0.54 to 0.55 UI
==========  ===================  ===================  ===============

The slow corner gives up 11 mV because its tail current is now 16 % lower than the beta multiplier gave there, and less gm means less peaking. The lowest margin over the three corners rose from 84 to 102 mV.

The lane at slow (`signoff sim signoff/barso.toml lane --corner slow`, extracted ring, schematic front end) still carries data. The earlier figures are those of the CI run of fb5c5a3.

==================================  ====================  ===================
Figure at slow                      Beta-multiplier tail  Resistor reference
==================================  ====================  ===================
PRBS7 errors in bits compared       0 in 144              0 in 144
Eye height at the sampler inputs    571 mV                549 mV
Eye width at the sampler inputs     0.87 UI               0.86 UI
Sampling margin, lane and model     244 and 272 mV        232 and 259 mV
Energy of the transistor blocks     6.8 pJ/bit            6.4 pJ/bit
==================================  ====================  ===================

The blocks bench at tt gives a loop phase margin of 50.7 deg and retiming setup and hold of 1819 and 325 ps, against 51 deg, 1818 and 326 ps in the CI run. The lane at tt (`signoff sim signoff/barso.toml lane --corner tt`) decoded 144 bits with no error, with an eye of 508 mV and 0.88 UI, a sampling margin of 234 mV against 253 mV in the model, and 7.6 pJ/bit, against 490 mV, 0.88 UI, 216 and 236 mV and 7.3 pJ/bit in the CI run.

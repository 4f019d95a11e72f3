Bias start-up held the core at slow and cold
=============================================

The first start-up branch of the bias block pulled vp towards vn through an NMOS whose gate (st) was held high by a weak PMOS, and released it when a device mirroring vn pulled st low. At ss, 1.71 V and -40 °C this branch never released. In a hand-run testbench of the bias on a 2 µs supply ramp with its own loads (the CTLE tail diode, the DAC and the ring's reference diode), schematic, the outputs settled at 2.92 µA (ictle), 1.47 µA (idac) and 2.93 µA (iring) against 50.0, 49.9 and 50.4 µA at tt. The same low point appeared with nominal resistors, so it is the transistor corner that traps it. Because the injection device connects vp to vn, it removes the loop gain of the core while it conducts, and the core and start-up then share a stable point at a few microamperes.

The injection device (xms3) now sinks current from vp to vss, so it adds to the current of the core instead of shorting it. Its gate st is pulled up by the same weak PMOS and pulled down by xms2, a 1 to 1 copy of xmn1, so st falls once the core carries current and xms3 is fully off at the operating point (st settles at 5 to 16 mV). The bias resistor was also redrawn at the kit width of 1.41 µm with l = 28.2 µm, which gives the same current as the former 1 µm wide resistor.

In the same testbench the core started on the ramp at every combination of tt, ss and ff with -40 and 125 °C and 1.71 and 1.89 V, and at the crossings of ss devices with low resistors and ff devices with high resistors. iring ranged from 32.2 µA (ff, high resistors, -40 °C, 1.71 V) to 88.5 µA (ss, low resistors, 125 °C, 1.89 V) It was 33.2 µA at ss, high resistors, 1.71 V and -40 °C. The core also reached the same point from a DC operating point and from ramps of 100 ns and 20 µs. The startup bench repeats the check in CI with the lane's loads.

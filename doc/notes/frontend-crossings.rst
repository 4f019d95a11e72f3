Front end with passives crossed against devices
===============================================

The locked corners pair slow devices with high resistors and capacitors and fast devices with low ones, and the rows with crossings add both ends of temperature and supply to each corner. The front end was also run with the pairing reversed, which the kit allows because the resistor and capacitor corners are separate includes. A header written by signoff was copied and only its resistor and capacitor includes (parameters_res, parameters_cap and the rescap pair) were swapped, then benches/frontend.py was run by hand with SIGNOFF_HEADER, SIGNOFF_NETLIST (the schematics of term, ctle, sampler and bias), SIGNOFF_DIR and SIGNOFF_VDD set. These runs are not part of CI.

Every figure comes from the schematic, on the CTLE whose tail follows the resistor reference in the bias. The figures are defined in the note on the front-end bench. The run-end gain is given as its change against the gain with quiet pads.

=======  ========  ======  ======  ========  =======  =========  ========  =========  =========
Devices  Passives  Temp.   Supply  Level     Current  Gain at    Run-end   Pair       Tail
                                                      500 MHz    gain      margin     margin
=======  ========  ======  ======  ========  =======  =========  ========  =========  =========
ss       low       125 C   1.71 V  1.173 V   2.04 mA  2.43       -19.0 %   232 mV     91 mV
ss       low       125 C   1.89 V  1.255 V   2.40 mA  2.62       -13.7 %   309 mV     58 mV
ss       low       -40 C   1.71 V  1.195 V   2.08 mA  2.88       -15.4 %   397 mV     136 mV
ss       low       -40 C   1.89 V  1.268 V   2.51 mA  3.06       -9.8 %    467 mV     112 mV
ff       high      125 C   1.71 V  1.116 V   1.69 mA  2.65       -28.1 %   46 mV      217 mV
ff       high      125 C   1.89 V  1.192 V   1.99 mA  2.87       -18.6 %   111 mV     192 mV
ff       high      -40 C   1.71 V  1.149 V   1.70 mA  3.24       -18.9 %   205 mV     255 mV
ff       high      -40 C   1.89 V  1.217 V   2.04 mA  3.45       -12.2 %   267 mV     236 mV
=======  ========  ======  ======  ========  =======  =========  ========  =========  =========

The lowest level, 1.116 V, and the smallest pair margin, 46 mV, are both at ff with high resistors, 125 C and 1.71 V. There the low vgs of fast devices at 125 C raises vdd - vgs in the reference, so the load drop is the largest of all points, and the same low vgs leaves the pair's sources high. The smallest tail margin, 58 mV, is at ss with low resistors, 125 C and 1.89 V, where slow devices at 125 C carry 2.4 mA. With the tail copied from the beta multiplier the level was 0.882 V at ss with low resistors and 0.988 V at ff with high resistors (both at 125 C and 1.71 V), and the pair was 16 and 47 mV into triode at the end of a long run.

The lane was run once at ff, 125 C, 1.71 V with low resistors, a crossing of the fast corner that no lane row reaches, by `signoff sim signoff/barso.toml lane --corner fast --at temp=125 --at vdd=1.71`. The extracted ring and the schematic of every other block decoded 144 PRBS7 bits with no error. Acquisition chose band 0, code 9, and the ring held 250.22 MHz against 250.62 MHz in the model (0.16 %). The eye at the sampler inputs was 357 mV high and 0.87 UI wide, the sampling margin 136 mV against 156 mV in the model (12.9 %), and the transistor blocks drew 7.8 pJ/bit. The front-end bench gives 1.144 V of output level and -17.0 % of run-end gain at this point, against 0.856 V and -43.7 % with the tail copied from the beta multiplier.

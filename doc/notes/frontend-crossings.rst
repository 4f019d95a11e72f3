Front end with passives crossed against devices
===============================================

The locked corners pair slow devices with high resistors and capacitors and fast devices with low ones. The front end was also run with the pairing reversed, which the kit allows because the resistor and capacitor corners are separate includes. The model includes of a signoff header were kept and only the resistor and capacitor corner was swapped. The first three rows are the locked corners, the next two cross their temperature and supply, and the last four carry high passives on fast devices and low passives on slow devices.

Every figure comes from the schematic. The CTLE is fed by the bias block and loaded by the twenty samplers with their retimer latches, and its output level and gain are from an operating point and an AC run with the inputs at 1.2 V. The termination is the differential value at DC. The sampler figure is the longest time from the clock edge to q settling over eight cycles, with a 5 mV input that changes sign every cycle, driven at the CTLE's output level of that row. Every decision was correct.

+---------+-----------+--------+--------+--------+----------+----------+-------------+-----------+
| Devices | Passives  | Temp.  | Supply | CTLE   | CTLE     | CTLE     | Termination | 5 mV      |
|         |           |        |        | level  | gain at  | peaking  |             | clock to q|
|         |           |        |        |        | 500 MHz  |          |             |           |
+=========+===========+========+========+========+==========+==========+=============+===========+
| tt      | typical   | 27 C   | 1.80 V | 1.200 V| 9.33 dB  | 10.01 dB | 100.0 ohm   | 263 ps    |
+---------+-----------+--------+--------+--------+----------+----------+-------------+-----------+
| ss      | high      | 125 C  | 1.71 V | 0.990 V| 9.54 dB  | 10.02 dB | 127.0 ohm   | 395 ps    |
+---------+-----------+--------+--------+--------+----------+----------+-------------+-----------+
| ff      | low       | -40 C  | 1.89 V | 1.365 V| 8.33 dB  | 9.25 dB  | 82.0 ohm    | 187 ps    |
+---------+-----------+--------+--------+--------+----------+----------+-------------+-----------+
| ss      | high      | -40 C  | 1.71 V | 1.274 V| 9.80 dB  | 10.51 dB | 109.5 ohm   | 343 ps    |
+---------+-----------+--------+--------+--------+----------+----------+-------------+-----------+
| ff      | low       | 125 C  | 1.71 V | 0.856 V| 7.21 dB  | 8.32 dB  | 95.1 ohm    | 355 ps    |
+---------+-----------+--------+--------+--------+----------+----------+-------------+-----------+
| ff      | high      | -40 C  | 1.89 V | 1.440 V| 9.29 dB  | 10.25 dB | 108.3 ohm   | 185 ps    |
+---------+-----------+--------+--------+--------+----------+----------+-------------+-----------+
| ff      | high      | 125 C  | 1.71 V | 0.988 V| 8.62 dB  | 9.77 dB  | 125.6 ohm   | 291 ps    |
+---------+-----------+--------+--------+--------+----------+----------+-------------+-----------+
| ss      | low       | 125 C  | 1.71 V | 0.882 V| 8.18 dB  | 7.87 dB  | 96.2 ohm    | 463 ps    |
+---------+-----------+--------+--------+--------+----------+----------+-------------+-----------+
| ss      | low       | -40 C  | 1.71 V | 1.200 V| 8.76 dB  | 9.38 dB  | 82.9 ohm    | 345 ps    |
+---------+-----------+--------+--------+--------+----------+----------+-------------+-----------+

The CTLE output level falls to 0.86 V with fast devices at 125 C and 1.71 V, and to 0.88 V with slow devices and low resistors at the same temperature and supply. The bias current rises as the resistors fall and the temperature rises, so the drop across the loads grows faster than the supply. The input pair then nears the edge of saturation, and the gain at 500 MHz is about 2 dB below the typical corner. The samplers still decide a 5 mV input within 463 ps at every point, which is less than a quarter of their 2 ns half period.

Peaking is the gain at 500 MHz over the gain at 1 MHz. The termination depends on the device corner as well as on the resistor corner, because the poly width bias of the resistor model is one of the device parameters.

Sampler input pair device
=========================

The first sampler used nfet_01v8_lvt for its input pair. The kit's mismatch coefficient for that device is about 1.6 times that of nfet_01v8, and the CTLE's output level of 1.0 to 1.4 V leaves room for regular devices, so lvt was kept only if a slow and cold run showed the need.

The pair is now nfet_01v8 at the same size (w = 5.5 um, l = 0.3 um). The slow and cold point (ss, 1.71 V, -40 C) was run on the schematic in a single-sampler testbench. The input is driven through 330 ohm and 50 fF per side at 1.06 V, the CTLE's output level there with a fixed 50 uA reference. The bias block raises it to 1.27 V, which leaves more headroom. The clock is fed through 100 ohm with 80 ps edges, and q is loaded by a retimer latch and 4.5 fF of wire. The input changes sign every cycle, and the figure is the longest time from the clock edge to q settling over eight cycles.

+----------------+-------------+-------------------+--------+-------+-------------+
| Input pair     | SR latch    | Corner            | Level  | Input | Clock to q  |
|                | devices     |                   |        |       |             |
+================+=============+===================+========+=======+=============+
| lvt            | 2 um        | ss, 1.71 V, -40 C | 1.06 V | 5 mV  | 309 ps      |
+----------------+-------------+-------------------+--------+-------+-------------+
| regular        | 2 um        | ss, 1.71 V, -40 C | 1.06 V | 5 mV  | 335 ps      |
+----------------+-------------+-------------------+--------+-------+-------------+
| regular        | 0.64 um     | ss, 1.71 V, -40 C | 1.06 V | 5 mV  | 365 ps      |
+----------------+-------------+-------------------+--------+-------+-------------+
| regular        | 0.64 um     | ss, 1.71 V, -40 C | 0.99 V | 2 mV  | 443 ps      |
+----------------+-------------+-------------------+--------+-------+-------------+
| lvt            | 2 um        | tt, 1.8 V, 27 C   | 1.20 V | 5 mV  | 245 ps      |
+----------------+-------------+-------------------+--------+-------+-------------+
| regular        | 2 um        | tt, 1.8 V, 27 C   | 1.20 V | 5 mV  | 251 ps      |
+----------------+-------------+-------------------+--------+-------+-------------+
| regular        | 0.64 um     | tt, 1.8 V, 27 C   | 1.20 V | 5 mV  | 263 ps      |
+----------------+-------------+-------------------+--------+-------+-------------+

The SR latch devices were later reduced from 2 to 0.64 um to cut the latch memory (see the note on the sampler latch memory). The last line of each group is the present design.

Every decision was correct, and the slowest one used less than a quarter of the 2 ns half period. The other corners and crossings, with the CTLE's level from the bias block, are in the front-end crossing note. The SR latch keeps its memory-offset fix, with the outputs on the bottom device of each stack.

With mismatch at the typical corner the offset bench gave a worst offset of 11.2 to 20.8 mV over ten samples of twenty samplers, with a standard deviation of 5.5 to 9.3 mV within a sample.

CTLE passives at drawable sizes
===============================

The first CTLE drew its load and level resistors at w = 4 and 6 um, its degeneration resistor at w = 2 um, and its degeneration capacitor as one 48 um square. The res_high_po generator only draws w = 0.35, 0.69, 1.41, 2.85 and 5.73 um, and the cap_mim_m3_1 generator stops at 30 um a side, so no layout could match that schematic.

The resistors were redrawn at kit widths with the same total resistance, and the capacitor was split into four 24 um squares (m = 4) with the same area. The level resistor (xrc) is now two 5.73 um legs in parallel, which keeps its head resistance at a fifth of each leg. In a single leg of the same value the head would have been about 40 %.

+----------+-----------------------+-----------------------+-------------+
| Device   | Before                | After                 | Head share  |
+==========+=======================+=======================+=============+
| xrc      | w = 6, l = 1.5        | w = 5.73, l = 4.03,   | 20 %        |
|          |                       | m = 2                 |             |
+----------+-----------------------+-----------------------+-------------+
| xrl1/2   | w = 4, l = 2.8        | w = 2.85, l = 1.65    | 35 %        |
+----------+-----------------------+-----------------------+-------------+
| xrs      | w = 2, l = 1.7        | w = 2.85, l = 2.92    | 24 %        |
+----------+-----------------------+-----------------------+-------------+
| xcs      | 48 x 48 um            | 24 x 24 um, m = 4     |             |
+----------+-----------------------+-----------------------+-------------+

A first try with the load resistors at w = 5.73 um (l = 4.55 um) kept the gain but moved the peak at the typical corner from 944 to 891 MHz, because the wider poly adds capacitance to the substrate at the output. The 2.85 um loads are close to the original area and restore the peak.

Verification
------------

The CTLE was run on the schematic in an AC testbench before and after the change. Its inputs sit at 1.2 V, its reference current is 50 uA from a bench source, and its outputs carry the twenty samplers (clock low) with their retimer latches. Gain is differential, and peaking is the gain at 500 MHz over the gain at 1 MHz. The peak frequency is read on a grid of 40 points a decade.

+--------+--------+-------------+-----------+------------+-----------+-------------+
| Corner | Design | Output      | Gain at   | Gain at    | Peaking   | Peak        |
|        |        | level (V)   | 1 MHz (dB)| 500 MHz    | (dB)      | (dB at MHz) |
|        |        |             |           | (dB)       |           |             |
+========+========+=============+===========+============+===========+=============+
| tt     | before | 1.201       | -0.71     | 9.30       | 10.01     | 9.76 at 944 |
+--------+--------+-------------+-----------+------------+-----------+-------------+
| tt     | after  | 1.201       | -0.68     | 9.33       | 10.01     | 9.78 at 944 |
+--------+--------+-------------+-----------+------------+-----------+-------------+
| slow   | before | 1.017       | -0.48     | 9.47       | 9.95      | 9.59 at 708 |
+--------+--------+-------------+-----------+------------+-----------+-------------+
| slow   | after  | 1.015       | -0.56     | 9.44       | 10.00     | 9.56 at 708 |
+--------+--------+-------------+-----------+------------+-----------+-------------+
| fast   | before | 1.379       | -1.07     | 8.21       | 9.28      | 9.14 at 1189|
+--------+--------+-------------+-----------+------------+-----------+-------------+
| fast   | after  | 1.379       | -0.95     | 8.27       | 9.22      | 9.19 at 1189|
+--------+--------+-------------+-----------+------------+-----------+-------------+

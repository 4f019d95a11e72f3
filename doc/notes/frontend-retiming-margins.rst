Retiming margins
================

The retiming run simulates the whole slice on the schematic at a given band and code. The pads are driven through 50 ohm per side from a bench source that toggles on every rising edge of ckl, so the input of every sampler changes sign once a ring cycle and every sampler output changes state every cycle. The toggle is delayed so that the data crossing at the sampler inputs falls between two sampler clock edges (data_clearance_ps gives the distance to the nearest edge). Four ring cycles from 12 ns on are measured.

For each bank the setup margin is the closing edge of the latch (cka or ckb falling, at the latch gates) minus the last change of a sampler output of that bank before it. The hold margin is the first change of a sampler output of the bank after the closing edge minus that edge. The window is the span, in ns after the ph0 edge of a cycle, in which all twenty retimed bits of that cycle are stable together. Every crossing is taken at half the supply.

+--------+------------+----------+--------+--------+------------------+---------+----------+
| Corner | Band, code | Ring     | Setup  | Hold   | Window           | ckl     | Data     |
|        |            |          |        |        |                  | capture | clearance|
+========+============+==========+========+========+==================+=========+==========+
| tt     | 1, 19      | 248.7 MHz| 1917 ps| 264 ps | 4.22 to 6.10 ns  | 5.23 ns | 92 ps    |
+--------+------------+----------+--------+--------+------------------+---------+----------+
| slow   | 1, 19      | 251.2 MHz| 1808 ps| 320 ps | 4.33 to 6.15 ns  | 5.18 ns | 97 ps    |
+--------+------------+----------+--------+--------+------------------+---------+----------+
| fast   | 1, 17      | 248.8 MHz| 1977 ps| 218 ps | 4.11 to 6.03 ns  | 5.23 ns | 84 ps    |
+--------+------------+----------+--------+--------+------------------+---------+----------+

The band and code are the ones nearest 250 MHz from the lane's ring search at each corner. The ckl capture is the rising edge of ckl in the next ring cycle, at the slice port, in ns after the ph0 edge of the cycle whose bits it takes. The window common to the three corners runs from 4.33 to 6.03 ns, and the capture lies at least 0.80 ns inside either end of its own corner's window, before the logic's clock insertion delay is added.

The hold margin is smaller than the sampler clock-to-q plus the 200 ps phase step. The cka tap buffer falls 60 to 88 ps after ph9, and at the fast corner ph9 also stays high 50 ps longer than half a period. Each latch therefore closes only 90 to 95 ps before the next ph0 edge at every corner, and the hold margin is the sampler clock-to-q plus that remainder. The clock timings in this paragraph were read from runs with the earlier sampler (2 um SR latch), which gave 191 ps of hold at fast and 276 ps at slow. The latch's own setup and hold requirements are not subtracted from the margins.

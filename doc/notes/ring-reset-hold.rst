Reset lost to the starved stage at band 3
=========================================

While rst is high, stage 0 of the ring has outa pulled to vss by a 0.42 µm NMOS and outb pulled to vdd by a 1.68 µm PMOS. Because the ring inverts around the loop, the inputs of stage 0 always ask for the opposite state, so each reset device fights a starved inverter that carries the full rail current. In the startup testbench started from the latched state with rst held for 6 ns, schematic, at ss, 1.71 V, 125 °C and band 3, code 31, outa settled at 1.16 V and outb at 1.32 V, and ph0 rose at about 3 ns with rst still high.

Two fixes were tried first on the same bench, with the ring as it was then. A 1.68 µm reset NMOS (and its dummy on every other node) held outa at 0.11 V, but the added drain load lengthened the first period after release at tt from 2.91 ns to 3.06 ns. Shunting the rails of stage 0 to the opposite supply (top to vss, bot to vdd) held outa at 0.23 V, but the rails then took 0.91 ns to recover at ss, 1.71 V, -40 °C, close to the 1 ns allowed for the first ph0 edge.

Each stage now carries two rail clamps, xmrt (a 4 µm PMOS from top to vss, gate rstb) and xmrb (a 2 µm NMOS from bot to vdd, gate rst). On stage 0 they act as source followers that hold top near one PMOS threshold above vss and bot near one NMOS threshold below vdd, so they take most of the rail currents and the starved inverters and keepers of stage 0 cannot overpower the reset devices. Because the clamp levels follow the thresholds of the devices they starve, the hold tracks the corner. On stages 1 to 9 the clamps are off, and every rail and output node keeps the same load. With the ring as it was then, outa was held at 0.34 V (ss, 125 °C), 0.21 V (ss, -40 °C) and 0.28 V (ff, -40 °C, 1.89 V), and the first ph0 edge came 0.33 to 0.63 ns after release. Clamps of twice and four times the width lowered outa at ss and 125 °C only to 0.30 and 0.27 V.

The results with the retuned ring at every corner and crossing are given in Start-up across corners and crossings.

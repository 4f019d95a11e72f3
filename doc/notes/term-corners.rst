Termination value over the corners
==================================

The termination is two res_generic_po legs of w = 4 um and l = 4.09 um, 50 ohm each at the typical corner, with the centre tap decoupled to vss. The Magic device generator of the PDK (the sky130_fd_pr__res_generic_po defaults in the Magic technology file) sets a minimum width of 0.33 um and a minimum length of 1.65 um, gives no maximum width, and takes 48.2 ohm a square with no head term. Any width from 0.33 um up can therefore be drawn, and the 4 um legs were kept. The decoupling capacitor, first drawn as one 40 um square, is now four 20 um squares of cap_mim_m3_1 (m = 4) with the same area, because the generator stops at 30 um a side.

The sheet resistance of res_generic_po spreads by about 15 % between its resistor corners and rises with temperature, so the 100 ohm design moves with the corner. The table gives the differential value from an operating-point run of the schematic.

+---------+--------------------+--------+--------+----------------+
| Devices | Resistor corner    | Temp.  | Supply | Termination    |
+=========+====================+========+========+================+
| tt      | typical            | 27 C   | 1.80 V | 100.0 ohm      |
+---------+--------------------+--------+--------+----------------+
| ss      | high (slow corner) | 125 C  | 1.71 V | 127.0 ohm      |
+---------+--------------------+--------+--------+----------------+
| ss      | high               | -40 C  | 1.71 V | 109.5 ohm      |
+---------+--------------------+--------+--------+----------------+
| ff      | low (fast corner)  | -40 C  | 1.89 V | 82.0 ohm       |
+---------+--------------------+--------+--------+----------------+
| ff      | low                | 125 C  | 1.71 V | 95.1 ohm       |
+---------+--------------------+--------+--------+----------------+

Note that the value depends on the device corner as well as on the resistor corner, because the poly width bias of the resistor model is one of the device parameters. The values with the resistor corner crossed against the devices are in the front-end crossing note. The eye rows at the slow corner already see the 127 ohm termination, because the lane runs with the same models.

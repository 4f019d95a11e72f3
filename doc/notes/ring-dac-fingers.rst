DAC weights out of proportion
=============================

The first DAC drew each binary weight from a single PMOS whose width was the
weight times 0.5 um (L = 2 um), mirrored from a 25 um diode. The DC sweep of
vctrl at the typical corner was not monotonic: bit 4 moved vctrl only 9.1
times as far as bit 0, so code 16 sat 30 mV below code 15. In the kit's
models a single wide PMOS carries about 28 % less current per um than 1 um
fingers at the same gate voltage. Setting nf on one device does not help,
because the model bin is chosen by the total width (W = 4 um with nf = 4 fails
the parameter check).

Every source and the input diode are now built from identical 1 um by 2 um
fingers, one finger per unit. The sweep is then monotonic with steps of
12.45 mV to 12.71 mV at the typical corner (DNL within 0.02 LSB).

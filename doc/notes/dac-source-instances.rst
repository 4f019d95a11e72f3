DAC sources as multiplied instances
===================================

The DAC was drawn as 140 separate 1 um by 2 um PMOS fingers. Each source is
now one instance of the same finger with m set to its number of fingers (50
for the input diode, 1 to 16 for the bits and 20 for the pedestal). In the
kit's models m multiplies the device but leaves its mismatch draw at the
size of one finger, because the Vth offset is scaled by the model parameter
mult. Every instance therefore sets mult equal to m.

Both versions were compared with the old pedestal of 40 units, the bias and
the filter, at the typical corner (schematic). An operating point at every
code gave the same output current to the last printed digit (39.5680 uA at
code 0 to 70.2518 uA at code 31 in both). A mismatch run with the kit's
mismatch switch on and seeds 1 to 12 gave the following sigma of the
current per unit of each bit, relative to the mean unit of its own draw.

=========================  =====  =====  =====  =====  =====
Version                    bit 0  bit 1  bit 2  bit 3  bit 4
=========================  =====  =====  =====  =====  =====
Separate fingers           3.4 %  2.8 %  1.7 %  0.9 %  1.0 %
m and mult                 2.9 %  2.1 %  1.5 %  1.2 %  1.2 %
m without mult             2.9 %  2.8 %  3.2 %  3.0 %  3.1 %
=========================  =====  =====  =====  =====  =====

With m alone the wide bits match as badly as one finger. With mult the
spread falls with the weight as it does for separate fingers, within the
scatter of twelve draws.

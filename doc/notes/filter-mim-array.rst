Filter capacitor as an array
============================

The filter capacitor was one cap_mim_m3_1 square of 45.5 um, larger than the
30 um that the kit's generator draws. It is now four squares of 22.75 um
(m = 4), the same area. The load resistor was shortened to 13 um and the
series resistor lengthened to 138 um (both w = 0.69 um) so that the sum of
the two is unchanged. An ac run of the filter alone from a current source
gave a time constant of 303 ns at the typical corner (301 ns before), 405 ns
at slow and 225 ns at fast (schematic).

Sampler memory offset from the SR latch
=======================================

The first sampler decided by the previous result instead of the input. At the typical corner it returned the old value for inputs of 5 and 10 mV of either sign and followed only 100 mV.

The StrongARM outputs drove the top device of each NAND pull-down stack. The gate capacitance of that device depends on the held state, because its channel is tied to vss when its own output is low and floats near vdd when it is high. The two output nodes therefore carried unequal loads that favoured the previous decision.

The outputs now drive the bottom device of each stack, whose source is vss in both states. With this change every input from 4 mV up decided correctly at the typical and slow corners, with the sign alternating every cycle. A residual memory of about 2 to 3 mV remains. An ascending ramp in 2 mV steps switches between +2 and +4 mV at the typical corner, and -2 mV after +4 mV still reads as a one.

The residual memory was then reduced below 1 mV by drawing the latch devices at 0.64 um, as described in the note on the sampler latch memory.

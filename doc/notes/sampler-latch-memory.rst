Sampler latch memory at the fast corner
=======================================

The offset bench without mismatch showed that the sampler still remembered its last decision. With fast devices at 1.89 V the up and down thresholds were +5.2 and -5.2 mV on the bench's 3.2 mV grid, against +2.0 and -2.0 mV at the typical corner.

The StrongARM outputs still drove 2 um devices in the NAND SR latch. When a decision flips the latch, q and qb move while outn or outp is still falling, and the gate-drain capacitance of the latch devices couples that motion back into the StrongARM outputs. When the decision repeats the old value, q and qb stay still. The memory barely changed when qb was given the same retimer latch load as q, and it fell as the latch devices were made smaller, so it comes from the latch's own load on outn and outp.

The latch devices driven by outn and outp, and the NMOS of each stack, were reduced from 2 to 0.64 um. The latch only has to drive one retimer latch input and its wire, so the clock-to-q barely moves.

The memory was measured on the schematic with one sampler on a ramp of 0.4 mV a cycle, fed through 330 ohm per side at the CTLE's output level (1.365 V at ff, 1.2 V at tt). Each threshold is the first input that gave the new value, so the true threshold lies up to 0.4 mV below it.

+------------------+-----------------------------+-----------------------------+
| Latch devices    | ff, 1.89 V, -40 C           | tt, 1.8 V, 27 C             |
+==================+=============================+=============================+
| 2 um             | +3.65 and -3.65 mV          | +2.05 and -2.05 mV          |
+------------------+-----------------------------+-----------------------------+
| 1 um             | +2.05 and -2.05 mV          | +1.25 and -0.85 mV          |
+------------------+-----------------------------+-----------------------------+
| 0.64 um          | +0.85 and -0.85 mV          | +0.45 and -0.45 mV          |
+------------------+-----------------------------+-----------------------------+

With 0.64 um devices the slowest 5 mV decision, at ss, 125 C, 1.71 V with low passives and a 0.88 V input level, went from 443 to 463 ps.

In the offset bench, with twenty samplers on one input, the fast corner at 1.89 V now shows no memory within the 3.2 mV grid, but slow devices at 125 C and 1.71 V switch 2.8 to 6.0 mV early in both directions. The offset note gives these figures.

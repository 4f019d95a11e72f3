Sampler offset and memory
=========================

The offset bench holds twenty samplers on one differential input, each with its retimer latch and wire load, clocked together at 250 MHz through 50 ohm with 80 ps edges. The input level comes from a CTLE at the far end's 1.2 V with a 50 uA reference. A ramp of 3.2 mV a cycle, fed through 330 ohm per side, runs from -48 mV up to +48 mV and back down. The threshold on each pass is the midpoint of the last two input values, and the offset of a sampler is the mean of its up and down thresholds, so the memory of the SR latch cancels. The figure worst_mv is the largest magnitude of the twenty offsets. A sampler that does not switch on both passes voids the run, because its offset then lies beyond 46 mV, which is past the limit.

With mismatch at the typical corner (signoff, ten samples of the sampler_offset row) the worst offsets were as follows, for the present sampler with 0.64 um SR latch devices.

+--------+------+------+------+------+------+------+------+------+------+------+
| Sample | 1    | 2    | 3    | 4    | 5    | 6    | 7    | 8    | 9    | 10   |
+========+======+======+======+======+======+======+======+======+======+======+
| mV     | 17.6 | 17.6 | 17.6 | 14.4 | 11.2 | 14.4 | 20.8 | 20.8 | 12.8 | 14.4 |
+--------+------+------+------+------+------+------+------+------+------+------+

The standard deviation of the twenty offsets within a sample was 5.5 to 9.3 mV. The earlier sampler with 2 um latch devices gave 11.2 to 19.2 mV with the same seeds. Note that the figures fall on a 1.6 mV grid, which is half the ramp step.

Without mismatch every sampler switched on both passes at the slow and fast corners and at all four combinations of -40 and 125 C with 1.71 and 1.89 V at each of them, and the worst offset was 0 mV at each point except fast devices at 125 C, where it was 1.6 mV (one grid step) at both supplies.

The up and down thresholds also show the memory of the latch. With the 2 um latch devices they were +5.2 and -5.2 mV with fast devices at 1.89 V, so the memory there lay between 3.6 and 6.8 mV (see the note on the sampler latch memory). With the 0.64 um devices they were within one grid step of each other at every point but one, which is no memory within the grid. With slow devices at 125 C and 1.71 V they were -4.4 and +4.4 mV, so there the twenty samplers switch 2.8 to 6.0 mV early in both directions. A single sampler at the same point and on the same ramp steps switches within one grid step of zero, so the effect comes with twenty samplers sharing one input and one clock, and its cause is not yet known. It does not enter the offset figure, because the mean of the two thresholds cancels it.

One run takes about 95 CPU seconds, most of it in the 64 clock edges that the ramp needs.

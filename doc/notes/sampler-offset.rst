Sampler offset and memory
=========================

The offset bench holds twenty samplers on one differential input, each with its retimer latch and wire load, clocked together at 250 MHz through 50 ohm with 80 ps edges. The input level comes from a CTLE at the far end's 1.2 V with a 50 uA reference. A ramp of 3.2 mV a cycle, fed through 330 ohm per side, runs from -48 mV up to +48 mV and back down. The threshold on each pass is the midpoint of the last two input values, and the offset of a sampler is the mean of its up and down thresholds, so the memory of the SR latch cancels. The figure worst_mv is the largest magnitude of the twenty offsets. A sampler that does not switch on both passes voids the run, because its offset then lies beyond 46 mV, which is past the limit.

With mismatch at the typical corner (signoff, ten samples of the sampler_offset row) the worst offsets were as follows.

+--------+------+------+------+------+------+------+------+------+------+------+
| Sample | 1    | 2    | 3    | 4    | 5    | 6    | 7    | 8    | 9    | 10   |
+========+======+======+======+======+======+======+======+======+======+======+
| mV     | 16.0 | 14.4 | 16.0 | 14.4 | 11.2 | 12.8 | 17.6 | 19.2 | 12.8 | 12.8 |
+--------+------+------+------+------+------+------+------+------+------+------+

The standard deviation of the twenty offsets within a sample was 5.0 to 8.6 mV. Note that the figures fall on a 1.6 mV grid, which is half the ramp step.

Without mismatch every sampler switched on both passes at the slow and fast corners and at all four combinations of -40 and 125 C with 1.71 and 1.89 V at each of them. The worst offset was 0 mV at each point except slow devices at 125 C and 1.89 V, where it was 1.6 mV, one grid step.

The up and down thresholds also show the memory of the latch. With fast devices at 1.89 V they were +5.2 and -5.2 mV at both temperatures, so the memory there lies between 3.6 and 6.8 mV. At every other point, the typical corner included, they were at most +2.0 and -2.0 mV, so the memory is below 3.6 mV. This does not enter the offset figure, but a sampler that has read a long run of one value needs that much more input to change.

One run takes about 95 CPU seconds, most of it in the 64 clock edges that the ramp needs.

Eye row for the CTLE degeneration fault
=======================================

The eye bench runs the pulse response of channel, termination and CTLE, the
CTLE loaded by the 20 samplers, and builds the model's statistical eye on it
with the 45 mV sampler offset and 0.02 UI rms of jitter that the model
assumes. It costs 13 CPU seconds at tt (schematic front end), where the
blocks bench that the fault used to rerun takes minutes. Its row,
model_eye_open, needs a positive margin at every phase from 0.4 to 0.6 UI
after the data crossing, where the picker samples.

The row first read the best of the five fine phases. With the degeneration
resistor ten times too long (ctle_degeneration_long) that margin stayed
positive at every corner, so the fault was not caught. The picked window
closes at slow.

The table gives the eye on the present front end, the CTLE whose tail follows
the resistor reference in the bias and the model with simulated noise and the
sampler's window, with the fault's figures in parentheses. They come from
`signoff sim signoff/barso.toml eye` at each corner on the merged project and
on a copy of it with the patch applied.

==========  =================  =================  ===============
Corner      Best fine phase    0.4 to 0.6 UI      Open span
==========  =================  =================  ===============
tt          179.9 mV (31.4)    134.6 mV (13.1)    0.57 UI (0.24)
slow        165.9 mV (14.8)    114.6 mV (-41.7)   0.53 UI (0.10)
fast        137.0 mV (21.5)    101.6 mV (19.4)    0.55 UI (0.34)
==========  =================  =================  ===============

The fault narrows the open span to less than half and is caught at slow by
42 mV. It escapes at tt and fast, where the middle of the eye stays open.

Earlier front ends
------------------

With the tail copied from the beta multiplier and 1 mV rms of noise as a
constant, the same fault gave 8.0 mV at tt, -0.9 mV at slow and 11.8 mV at
fast (CI run of fb5c5a3 and the fault runs of that time), so it was caught at
slow by 0.9 mV only. The model's simulated noise (0.61 to 0.77 mV rms with
the sampler's own) and the sampler's window, twice its aperture, moved those
figures to 10.7, -2.1 and 12.0 mV on that CTLE. With the resistor reference
the slow corner's margin under the fault is -41.7 mV. The cause of that
change was not traced. The bench costs 19 to 23 CPU seconds a corner, and its
time-out is 2 minutes.

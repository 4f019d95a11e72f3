Eye row for the CTLE degeneration fault
=======================================

The eye bench runs the pulse response of channel, termination and CTLE, the
CTLE loaded by the 20 samplers, and builds the model's statistical eye on it
with the 45 mV sampler offset, 1 mV rms of noise and 0.02 UI rms of jitter
that the model assumes. It costs 13 CPU seconds at tt (schematic front end),
where the blocks bench that the fault used to rerun takes minutes. Its row,
model_eye_open, needs a positive margin at every phase from 0.4 to 0.6 UI
after the data crossing, where the picker samples.

The row first read the best of the five fine phases. With the degeneration
resistor ten times too long (ctle_degeneration_long) that margin stayed
positive at every corner, so the fault was not caught. The picked window
closes at slow.

==========  =================  =================  ===============
Corner      Best fine phase    0.4 to 0.6 UI      Open span
==========  =================  =================  ===============
tt          180.2 mV (29.3)    134.9 mV (14.6)    0.57 UI (0.24)
slow        166.5 mV (15.4)    115.4 mV (-41.0)   0.53 UI (0.10)
fast        137.0 mV (19.0)    101.7 mV (18.9)    0.55 UI (0.34)
==========  =================  =================  ===============

Figures with the fault applied are in parentheses, from `signoff sim
signoff/barso.toml eye` at each corner in a copy of the project with the patch
applied, on the CTLE whose tail follows the resistor reference in the bias. The
fault narrows the open span to less than half and is caught at slow by 41 mV.
It escapes at tt and fast, where the middle of the eye stays open.

With the earlier tail, copied from the beta multiplier, the same fault gave
8.0 mV at tt, -0.9 mV at slow and 11.8 mV at fast (CI run of fb5c5a3 and the
fault runs of that time), so it was caught at slow by 0.9 mV only.

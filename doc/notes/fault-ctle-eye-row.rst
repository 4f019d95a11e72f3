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

SIMULATED_PLACEHOLDER
Figures with the fault applied are in parentheses, from the eye bench at
every corner in a copy of the project with the patch applied. The fault narrows the
open span to less than half, while the middle of the eye stays open, so the
row catches it only at slow and by 0.9 mV.

Simulated noise and sampler window
----------------------------------

The eye then took 1 mV rms of noise as a constant. It now takes the noise of
the .noise run of the same deck and the sampler's own, 0.65 to 0.68 mV rms,
and averages the pulse over the sampler's window, twice its aperture. The
smaller noise moves the margin up by about 2 mV, while the window, 142 ps at
slow against 35 to 75 ps at the other corners, takes more than that from the
narrow eye that the fault leaves, so the fault is still caught at slow only.
The bench now costs 19 to 23 CPU seconds a corner, and its time-out is 2
minutes.

==========  ======================  ======================
Corner      1 mV, no window         simulated, window
==========  ======================  ======================
tt          123.4 mV (8.0)          123.1 mV (10.7)
slow        126.1 mV (-0.9)         124.9 mV (-2.1)
fast        84.2 mV (11.8)          84.2 mV (12.0)
==========  ======================  ======================

The margin from 0.4 to 0.6 UI after the crossing, with the fault in
parentheses, from eye bench runs at each corner with and without the patch.

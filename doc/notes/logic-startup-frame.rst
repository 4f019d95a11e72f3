Fine-phase frame at start-up
============================

The fine-phase detector forms its partial sums in a frame centred on the previous phase. After reset that phase is the reset value (phase 0), which has nothing to do with the incoming edges. With the edges near phase 2.5, their counts fell at both ends of the frame (T2 and T3 at distance +2 and -2), the sums balanced on the centre and the detector kept phase 0. The picks then landed on the edges, and in RTL simulation the first words of streams with 0.3 UIpp deterministic jitter (sinusoidal and square) held 2 to 8 errors.

The detector now holds an ``acquired`` flag, cleared by reset and set by the first window with a transition. Until it is set, the frame is centred on the largest transition count (the lowest phase on a tie) instead of the previous phase. From then on the frame follows the previous phase as before, so the frame is never absolute.

Two related start-up details are part of the same design. The first window after reset carries the capture register's reset value in its early half, so the deserialiser does not mark it valid. The first valid window has no previous pick, so the down-sampler writes 8 bits from it whatever its phase.

Masked arithmetic shift turns logical
=====================================

The one-hot rounding in loop_dac was first written as
``scaled | ({7{select[k]}} & (error >>> k))``. The replicated select is
unsigned, so the whole expression is evaluated unsigned and ``>>>`` shifts in
zeros. A negative error then gave a large positive correction, and a random
comparison against the former module in Icarus found dac_code and base_code
wrong in most cycles with a fill below 32.

The shift is now assigned to a signed variable first and masked afterwards.

Icarus rejects selects indexed by a loop variable
=================================================

The PRBS7 checker's parallel form was first written with a bit select of a
packed array element in a loop, ``taken_ones_through[i][3]`` on a ``logic
[7:0][3:0]``. Yosys with read_slang synthesised it, but Icarus Verilog 13
stops at elaboration with ``A reference to a net or variable (`i') is not
allowed in a constant expression``, so no prbs test ran. A part select with a
loop index, ``bad[7:i + 1]``, is rejected by both.

The element is now copied to a local variable first and the bit is taken from
that variable. The part select became a running flag that the loop updates
from bit 7 down.

Loop bounds that depend on an outer loop index draw a warning from Icarus that
the loop cannot be synthesised. Written instead as loops over all eight bits
with a condition, the nibble counts made the prbs tests take 50 s, and as a
loop over the two nibbles with an inner loop of four they take 31 s.

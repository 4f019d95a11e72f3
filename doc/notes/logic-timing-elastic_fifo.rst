Elastic FIFO at the slow corner
===============================

The FIFO wrote its bits through a 128-bit rotate of a 64-bit mask and of the
data by the write pointer, and read its word through a 128-bit rotate of the
memory by the read pointer. The fill was formed as write pointer minus read
pointer in front of every compare that gates the pointers and flags. These
paths missed the 125 MHz period at the slow corner. The FIFO is on the data
path, so no cycle could be added.

The write now uses the fact that a write holds at most 9 bits. The bits and a
mask of ``count`` ones are shifted by the pointer's offset within its entry
(``write_pointer[2:0]``) into two bytes. The entry at the pointer takes the low
byte and the entry after it takes the high byte, selected by a one-hot decode
of ``write_pointer[5:3]``. The read takes the entry at the read pointer and the
next one and shifts the pair by ``read_pointer[2:0]``. The fill is a register
of its own that is updated with the pointers (32 on a re-centre, unchanged while
held, otherwise plus ``count`` and minus 8 on a read), so it always equals the
pointer difference and the compares start at a register. The memory is written
only when the FIFO is re-centred or not held, as before.

The downsampler gives counts of 0, 7, 8 and 9. A count above 9 would still move
the pointer by the count but write only 9 bits, where the old FIFO wrote zeros
in the rest.

A testbench that ran the old and the new FIFO side by side (Icarus, 400 000
cycles for each of three seeds, counts of 0, 7, 8 and 9 weighted to drive the
fill both ways, random re-centres and one reset) found no difference on any
output over about 1300 cycles of overflow, 44 000 of underflow and 3400
re-centres a seed.

Results
-------

The module-level check synthesises the module alone with Yosys on
sky130_fd_sc_hd and times it at ss_100C_1v60 with a 5 % late derate, an ideal
clock of 5.90 ns, 0.3 ns input and 0.5 ns output budgets and no wire load. It
does not buffer high-fanout nets. Its worst path after the change runs through
the memory's write enable, one net with a fanout of 70, so the second row gives
the same netlist after OpenROAD's repair_design has buffered every net to a
fanout of 10 (still without wires).

====================================  ========  ========
Module-level check                    Before    After
====================================  ========  ========
Worst setup slack                     -2.48 ns  -0.99 ns
Worst setup slack, fanout buffered    +0.57 ns  +1.24 ns
Cell area                             7762 µm²  6982 µm²
====================================  ========  ========

The worst buffered path after the change is the read, from ``read_pointer``
through the entry select and the shift to ``word``.

The logic bench (``signoff sim signoff/barso.toml logic``, RTL in Icarus on the
ring model) was run on this change and that of the training state machine
alone. Every case ended as in the run before them, with the same figures,
latency 87.27 ns and training time 53.51 µs included.

Ring counter at the ring's top rate
===================================

The ring counter is timed again on the clock ckl_ring at ring_top_mhz of
flow/ring_limit.tcl (527 MHz, 1.90 ns). Synthesis turned
``if (toggle) upper <= upper + 1`` into an increment with ``toggle`` as its
carry-in, so the path from ``ring_counter.toggle`` to ``upper[9]`` was a
12-bit carry chain of one period, and the two-period exception on the upper
bits could not reach it. In the CI run of 2d15ba9 it missed setup at slow by
1.08 ns on ckl_ring and by 0.07 ns on ckl.

Fix
---

The upper bits are clocked through the kit's clock gate, enabled by the
toggle stage, on the edges after which that stage is high. Their increment is
then a path of that gated clock over two ckl periods, with no exception and no
enable multiplexer. The snapshot registers load through a second gate, whose
enable is a register set on the edge after the request's synchroniser stages
differ, so the load enable neither fans out to thirteen multiplexers nor
passes through logic before the gate. The counter gives the same count,
snapshot, acknowledge and heartbeat on every edge as that of commit be4218f
over 150,000 edges of random requests and resets (tests/test_cycle_exact.py).

The constraints create ring_upper (ckl's edges 1, 2 and 5) and ring_snapshot
on the two gates' outputs, and once the tree is built ckl_ring_upper and
ckl_ring_snapshot from ckl_ring with ``-add``. The multicycle exception on
``ring_counter.upper`` is gone. The gated registers pass no edge at the
release of their reset, so their removal checks are not timed.

Alone in Yosys and OpenSTA (ss_100C_1v60, 5 % late derate, ideal clocks at
1.90 ns) the counter's worst setup slack went from -1.70 ns to +0.28 ns.

Tree builder and the gates
--------------------------

A clock gate on ckl whose output has no clock of its own makes the tree
builder build a tree for the gates above the register tree. In flow_t1 and
flow_t2 that put the 125 MHz clock at 4.2 to 4.3 ns after the port instead of
2.3 ns, so the band and DAC code outputs missed their one-period bound by up
to 0.80 ns and the window's inputs missed hold by up to 0.80 ns. The gates'
clock pins also came 0.85 ns before the toggle and request registers, and the
gating checks at 527 MHz missed by 0.07 and 0.49 ns. With a clock created on
each gate before the tree, the builder takes the gates for roots as it does
the 125 MHz gate.

==========================================  ======  ======  ======  ======  =======  =====
Run (folder, change)                        Setup   Hold    Setup   Hold    Route,   Power
                                            slow,   slow,   fast,   fast,   antenna  mW
                                            ns      ns      ns      ns
==========================================  ======  ======  ======  ======  =======  =====
flow_t1, gated upper bits and snapshot,     -1.19   -1.05   +0.64   -0.40   1, 0     18.4
ring_upper created before the tree
flow_t2, ring_upper after the tree          -0.80   -0.29   +0.68   -0.20   0, 0     20.0
flow_t3, a clock on each gate before the    +0.19   +0.28   +0.68   +0.06   0, 0     18.0
tree, the snapshot enable registered
==========================================  ======  ======  ======  ======  =======  =====

The runs are whole runs of ``make flow`` on three threads in this branch's
build folder (build/flow_t1 to build/flow_t3). In flow_t3 the tree put ckl at
0.46 ns and the 125 MHz clock at 2.39 ns after the port, and every path group
meets setup at slow: ckl_ring by 0.33 ns (the upper bits' gating check),
ckl_ring_upper by 0.34 ns, ckl_ring_snapshot by 0.59 ns, ckl by 0.32 ns and
the band and DAC code outputs by 0.26 ns. It took 17.7 minutes and 44.2 CPU
minutes.

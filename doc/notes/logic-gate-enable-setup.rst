Clock gate enables formed from next values
==========================================

The first flow run with the gated loop, training, watchdog and checker
(run a2 in Power of the receive logic, section Attempts) gave a worst setup
slack at the slow corner of -1.62 ns against -1.05 ns without them. Two gates
missed their setup.

=================================  ============  ==========================================
Gate                               Slack, slow   Enable
=================================  ============  ==========================================
watchdog.marks_gate                -1.62 ns      next run marks differ from the registered ones
prbs7_check.errors_gate            -1.02 ns      next error counts and one-hot sum differ from the registered ones
=================================  ============  ==========================================

Cause
-----

Both enables compared each register's next value with its present one, so the
enable came after the whole next-state logic (the watchdog's short-run marks of
the 40-sample window, the checker's error counts and their sum) and a compare.
The gate's latch is clocked at the root of its own subtree, about 1.1 ns
earlier than the registers that launch those paths on the 125 MHz tree, so a
gate check has about a nanosecond less than a register on the same path.

Fix
---

The watchdog's run marks and early idle flags are clocked every cycle again.
The checker's error stage is enabled before lock, on a word with error bits, or
while either error count is not zero or the one-hot sum is not one. These are
the error bits and registers, a few gates deep, and the enable is high in every
cycle in which the stage would change.

With these two fixed (run a2b) the worst setup slack at slow returned to the
ring counter, but a check of every gate found a third below the group's worst:
loop_dac.applied_gate at -0.11 ns. Its enable compared the rounded correction
of the fill with its first stage. That first stage now takes the correction on
every edge, and only the clamped stage is gated, on its own next value, which
is a clamp of a register. In run a4 (OpenSTA report_checks to each gate's GATE
pin on the routed design at ss_100C_1v60) every gate meets its setup. The
closest is loop_dac.control_gate at +0.02 ns, whose enable compares the
training's controls and the watchdog's hold with their first stage, and the
next are the FIFO's entry gates at +0.22 ns.

An enable is therefore kept to registers and a few gates, and a gate whose
enable needs the next value of a deep function is not used. The flow prints only
the worst slack of each clock, so each gate's check is read from the routed
design at slow as well.

PRBS7 checker timing
====================

The checker ran the self-synchronising recursion, the run rule, the segment
count and the error count bit by bit over each word, eight steps in one cycle
of the 125 MHz clock. The worst setup slack in the module-level check was
-18.78 ns. That check is a hand run of Yosys and OpenSTA on this module alone
at sky130_fd_sc_hd ss_100C_1v60, 5.90 ns and a 5 % late derate, with an ideal
clock and no wire load, and is not the flow's result.

Each word's figures are now formed in parallel and the checker runs in three
stages. The lock rule, the self-synchronisation and the error counting in
LOCKED are unchanged.

1. The word stage forms the error bits from the word and the previous seven
   bits, and marks a bit bad when it is an error or ends a run longer than 7.
   A leading run adds to the stored run length, and a word of eight equal bits
   is a long run by itself. It counts ones and errors within each nibble, the
   word's ones as a one-hot value, the clean bits from bit 0 and the last bad
   bit.
2. The segment stage keeps the segment as the whole words left before the word
   in which it ends, a one-hot mark of the bit it ends on, and the ones it still
   needs (48 less its ones, negative once it has enough). A clean word takes one
   word and its ones off. A bad bit, or the segment's last bit, starts a new
   segment after it. A segment whose last bit is clean and whose ones suffice
   is passed on as a lock.
3. The count stage sets ``locked`` and adds the word to the counts. The errors
   after the lock bit of the locking word, or the whole word once locked, come
   one-hot into the low nibble of the error count and carry into the upper
   bits. The bit count is held in bytes of its word count with a registered
   all-ones flag each, so no carry waits on a wide AND.

Restart and clear act in the cycle they are asserted, as before, and drop the
words still in the pipeline. The segment is no longer cleared on lock, since
nothing reads it until a restart.

.. list-table:: Port timing against the previous RTL
   :header-rows: 1

   * - Output
     - Change
   * - ``locked``
     - sets two cycles later, clears on ``restart`` in the same cycle
   * - ``bit_count``, ``error_count``
     - count each word two cycles later, clear on ``restart`` or ``clear`` in
       the same cycle

The training step PRBS_LOCK has a time-out of 4096 cycles and sees the lock two
cycles later. Because the restart of CENTRE still clears ``locked`` at once,
PRBS_LOCK never sees a lock from before it. The register snapshot takes the
lock and the counts together, and both move by the same two cycles.

The ones rule and the exact run threshold cannot be reached from the ports. A
clean segment of 127 bits and the seven bits before it follow the recursion, so
they are either a whole period of the sequence with 64 ones or all zeros, and
all zeros break the run rule whatever the threshold. Both rules are kept as the
architecture states them, and no test can tell them apart from a variant.

Verification
------------

The prbs tests in tests/test_logic_rtl.py drive tests/tb/tb_prbs7_check.sv and
compare every cycle with a bit-serial Python model of the rule. The model
matched the previous RTL cycle for cycle with no latency (all nine tests), and
matches this RTL with the latency above. The cases are a clean stream, constant
words, isolated flipped bits (three errors each), a saturating error count and
its clear, a clear or a restart in each cycle around the locking word, and
three random streams of 20,000 cycles with flips, constant words, gaps,
restarts and clears. A hand run of 66,000 clean words, not kept as a test,
carried the bit count past 2^16 words with no mismatch. The saturation of the
bit count (2^29 words) was not simulated.

.. list-table:: Module-level check and logic bench (RTL in Icarus, tt)
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Worst setup slack
     - -18.78 ns
     - +1.26 ns
   * - Total negative slack
     - -583.0 ns
     - 0 ns
   * - Area
     - 6568 um²
     - 8573 um²
   * - Logic bench latency_ns
     - 87.27
     - 87.27
   * - Logic bench training_us
     - 53.51
     - 53.53

The logic bench gave the same outcome in every case, with the same two listed
misses (bimodal_0p4ui and far_end_step), 0 lock failures, 0 register failures,
0 reset unknowns, fill 35 to 37 and the same slips. First lock, printed to
0.1 us, moved by one step in some cases (two cycles are 16 ns), and the bit
counts read in status_read are 16 lower. The idle-window counts reported for
ring_drift, ring_step and far_end_step changed (4, 9 and 1 before, 0, 15 and 0
after, peak count at most 1 in both runs). They belong to no row. LOCKED now
starts two cycles later, which moves the loop's steps in LOCKED against the
stimulus, and the change was not traced further.

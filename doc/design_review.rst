Design review
=============

The slice plan was reviewed against the specification before design work, and a second set of cases was worked through the plan afterwards. No circuit was simulated in either review. Each finding below changed the plan or the design. The last column names the test or run that covers the finding, or says that it has not been run because its part is not built yet. Parts not built yet are listed in signoff/pending with the rule that they must follow.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Four ring bands 1.2 apart with f(31)/f(0) of only 1.4 leave a quarter of possible ring speeds in a gap between bands, so no band spans 225 to 275 MHz at an unlucky corner.
     - breaks tune_low and tune_high
     - f(31)/f(0) of at least 1.55 in every band with 1.2 spacing, about 1.4 % of frequency per DAC code.
     - The ring's band ratio and spacing were sized for it (ring f(31)/f(0) of 1.92 to 2.17 at tt and 1.59 to 1.83 at slow in the ring designer's deck). In CI the lane and blocks benches print the ring frequencies their search measured at every corner. Ring bench printing every band's f(0) and f(31), with mismatch: not yet run.
   * - 2
     - Constant or idle input reaches LOCKED, because acquisition uses only the reference, the FIFO stays centred and a self-synchronising PRBS7 checker predicts zeros without error. Reset words could also lock the checker in the lane.
     - breaks logic_no_transitions
     - Transition watchdog after ACQUIRE, PRBS lock only with at least 48 ones in 127 bits and no run over 7, and the lane compares with the sent bits at one alignment over the whole record.
     - tests/test_rx_logic.py (all-zero input never locks), tests/test_measure.py (reset words ahead of data count as errors). Logic bench cases: not yet run.
   * - 3
     - A fine-phase detector with absolute indices balances an edge between samples 4 and 5 at phase 2 and samples on the edge.
     - breaks the PRBS rows
     - Counts rotated so the previous phase is the centre, result mapped back as (k + previous - 2) mod 5.
     - tests/test_fine_phase.py (cases across the 4/0 boundary), tests/test_rx_logic.py (held offsets). Logic bench: not yet run.
   * - 4
     - A down-sampler that adds or drops a bit only on a 4/0 wrap duplicates a bit when the estimate steps by +2 without a wrap.
     - breaks the PRBS rows at slow
     - Gap rule: gap = 5 + c_new - c_old, 2 or less gives 7 bits, 8 or more gives 9.
     - tests/test_downsampler.py (all 25 pairs), tests/test_rx_logic.py (0.3 UIpp deterministic jitter).
   * - 5
     - Retimer and logic clocks hung on three sampler phases skew those phases by about 77 ps at slow.
     - breaks the phase-step rows
     - Separate tap buffer on every stage, used or dummy, and phase steps measured at the sampler clock pins.
     - Lane bench prints the sampler clock steps it saw (CI). Ring bench with the lane's loads: not yet run.
   * - 6
     - Retiming on ph10 and ph0 left the bare sampler clock-to-q as hold margin, and no constraint covered the capture at slow.
     - eats the timing margins
     - Retime on ph9 and ph19, capture on a tap of ph6 or ph7, window written as the input delay of s[19:0].
     - Lane bench at every corner (CI). Retiming margins in the blocks bench and the flow's slack rows: not yet run.
   * - 7
     - Truncated loop shift and code search park the fill 16 UI from centre with +300 ppm, outside a usable fill of 8 to 55.
     - eats the FIFO margin
     - Rounding in loop_dac and in the acquisition search.
     - Not yet run (loop and acquisition not built).
   * - 8
     - The plan did not say how the extracted ring reaches the ring, mismatch and lane rows.
     - rows could pass on the schematic
     - Layout key of the ring in signoff/barso.toml once drawn, and signoff/ring.toml for its own row.
     - Not yet run (ring not drawn).
   * - 9
     - The lane's energy covers only transistors while the budget counted the logic, leaving 1 % margin.
     - minor
     - Transistor energy from the lane, logic power from the flow, both and their sum in the datasheet.
     - Lane energy figure (CI). Flow power: not yet run.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - After lock, a ring drift of 6 % at a fixed code needs more than the three or four codes of correction that the usable fill allows, because the base code is updated only in CENTRE. The FIFO overflows although the DAC has range left.
     - breaks reception over temperature and supply drift
     - In LOCKED, step the base code by one towards the correction whenever its average over a full spread period reaches one code.
     - Not yet run (loop and training not built). Rule and a slow-drift case are listed with the loop in signoff/pending.
   * - R2
     - Frequency acquisition measures the mid code of every band, so at a slow corner the logic clock, taken from the ring, reaches 300 to 430 MHz while the logic is timed at 250 MHz.
     - wrong band or bad state during acquisition
     - Measure bands from the slowest upwards and stop at the first whose mid code exceeds 250 MHz, and time ckl in the flow at about 300 MHz.
     - Not yet run (acquisition and flow not built). Rule listed with acquisition in signoff/pending.
   * - R3
     - The watchdog's repeat test fails valid 1010 data when the spread holds the edges still for a microsecond, and misses an idle line whose samplers toggle at random.
     - false FAIL on good data, missed idle line
     - Count a cycle as idle when it has no transition or holds a run of only one or two samples.
     - Not yet run (training not built). Rule and both cases listed with training in signoff/pending.
   * - R4
     - A ring of 20 inversions has a latched state with equal outputs in every stage, held by the main devices against the keepers, so a supply ramp can leave the ring stopped with no logic clock.
     - no clock, no failure flagged
     - A reset-driven device forces one stage differential, and the ring starts when reset is released.
     - Row ring_startup of signoff/barso.toml (benches/ring_startup.sp, the ring started from its latched state at band 3, code 31) at tt, slow and fast in CI, and the fault tests/faults/ring_reset_unwired.patch, which leaves stage 0 without its reset device and must fail that row. The ring bench with the lane's loads: not yet run.

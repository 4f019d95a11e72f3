Idle lines that read as data
============================

An idle line leaves every sampler reading its own offset plus noise, and the
twenty offsets repeat each ring cycle. The first watchdog judged each ring
cycle on its own and called it idle only with no transition or with two or
more interior runs of one or two samples, and any other cycle cleared the
count. Offsets whose signs read 00111000011100011100 give runs of three to five
samples, and a line whose samplers all agree but one (00000001000000000000)
gives a single short run a cycle. Neither makes a cycle idle. The logic bench
(RTL in Icarus on the ring model, no corner) ran both patterns with 0.1 sampler
sigma of noise on the previous RTL:

.. list-table::
   :header-rows: 1

   * - Case
     - End state, previous watchdog
     - Checker errors
   * - offsets_after_lock, dissenter_zeros, dissenter_ones
     - LOCKED, base code walked from 18 to 17
     - 255
   * - offsets_start, dissenter_start
     - PRBS_LOCK at 70 us, a lock time-out to come
     - 0

The watchdog now judges each 40-sample window together with the previous
window's last sample. A window is idle when it holds no transition, two or
more interior runs of one or two samples over the whole window, transitions on
phases that fit in no three adjacent phases of the five (read from the
detector's per-phase counts as a set), or picked bits that are all equal. An
idle window adds one to the count and any other window takes one away, so a
sampler that flips on noise cannot keep a dead line alive. Sixteen idle windows
(32 ring cycles) end training in FAIL with cause no_transitions. While the
count is above zero the loop's base code holds, and its averaging period pauses.
All five cases now end in FAIL with cause no_transitions, and every case that
must lock still locks.

The watchdog sweep in tests/test_watchdog_sweep.py runs the detector, the
down-sampler and the watchdog on 1000 seeded draws of twenty offsets of one
sampler sigma, with a shared offset added, for at most 64 windows without noise
and 512 with it:

.. list-table::
   :header-rows: 1

   * - Shared offset
     - Missed, no noise
     - Missed, 0.1 sigma of noise
     - Latest alarm with noise
   * - 0
     - 1
     - 0
     - 33 windows
   * - 0.5 sigma
     - 2
     - 1
     - 266 windows
   * - 1 sigma
     - 3
     - 2
     - 111 windows

Every missed draw has a single run of three to five opposite samples a ring
cycle. It reads as the data 1110 repeated, with two transitions on one or two
phases and picks that change every cycle, so no rule that passes valid data
can call it idle. The draws stay in the sweep as listed misses.

The set rule leaves valid data little room at the specification's 0.6 UI eye.
PRBS7 with 0.4 UI of bimodal jitter and 0.01 UI rms of random jitter, held
still with its edges on a phase boundary, fills four phases in about 37 % of
its windows. The sweep's stream of 4000 windows peaks at a count of 11, and
hand runs of the same testbench peaked at 11 to 14 in four seeds of 25000
windows with no alarm. With 0.02 UI rms, which closes the eye below 0.6 UI,
one run of 25000 windows gave one alarm. In the closed loop the DAC steps and
the spread keep the edges moving across the phases, and the bench's bimodal
case counted 368 idle windows with a peak of 5. The limit therefore stays at
16 windows.

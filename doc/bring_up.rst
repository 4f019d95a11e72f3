Lane bring-up
=============

The lane bench was first closed on behavioural stand-ins for all eight blocks (benches/stand_ins.spice): ideal phases for the ring, a linear CTLE with a zero at 120 MHz, XSPICE flip-flops and latches for the samplers and the retimer, and a current source for the DAC. That run proved the channel, the far end, the d_cosim decoding through rx_logic and the bit comparison before any transistor was in the lane. The transistor blocks were then put in one at a time, and the lane was run at the typical corner after each step, with `benches/lane.py lane --stand-ins LIST`, where LIST names the blocks still standing in.

Every run below is at tt, from the schematic, with the far end at 0 ppm (PRBS7, seed 0x5A). Bits are the decoded bits compared with those sent at one alignment. Eye figures are at the sampler inputs (CTLE output). The runs up to the CTLE used a ring stand-in with exact 200 ps phases, so their phase steps are not figures of the ring. The rows marked reltol 1e-3 ran with ngspice's default tolerance and a 290 ns record, the others with the lane's current settings (reltol 3e-3, KLU, 250 ns).

.. list-table::
   :header-rows: 1

   * - Transistor blocks in the lane
     - Errors
     - Bits
     - Eye height (mV)
     - Eye width (UI)
     - Run
   * - none (all stand-ins)
     - 0
     - 224
     - 424
     - 0.87
     - stand-ins, reltol 1e-3, 360 ns
   * - sampler
     - 0
     - 184
     - 430
     - 0.87
     - reltol 1e-3
   * - sampler, retimer
     - 0
     - 184
     - 430
     - 0.88
     - reltol 1e-3
   * - sampler, retimer, term
     - 0
     - 184
     - 430
     - 0.88
     - reltol 1e-3
   * - sampler, retimer, term, ctle
     - 0
     - 152
     - 490
     - 0.88
     - bias stood in as ideal 50 uA sources
   * - sampler, retimer, term, ctle, bias
     - 0
     - 184
     - 490
     - 0.88
     - reltol 1e-3
   * - and ring (band 2, code 19, 252.4 MHz, clock steps 196.9 to 198.7 ps)
     - 0
     - 176
     - 490
     - 0.88
     - reltol 1e-3, DAC and filter stood in
   * - and dac (band 2, code 19, 249.0 MHz, clock steps 199.6 to 201.5 ps)
     - 0
     - 184
     - 490
     - 0.88
     - reltol 1e-3, filter stood in
   * - all eight (band 2, code 19, 248.4 MHz, clock steps 200.2 to 202.3 ps)
     - 0
     - 144
     - 491
     - 0.88
     - signoff run, lane at tt

Faults met on the way are in the notes beside this file. Three belonged to the bench and not to the design: a bridge threshold band that doubled the decoder clock, XSPICE's default 1 ns output delays in the stand-in sampler and latch, and stand-ins for the bias and DAC that did not match the real blocks' currents (an empty bias left the transistor CTLE without tail current and closed the eye, and a DAC stand-in without the pedestal ran the transistor ring below its band).

CI time
-------

`bash .ci/run` ran whole in a fresh clone of commit ddcc10f, with a copy of the shared documents beside it, an empty HOME and CI=true, on an 8-core machine. It ended with exit code 0 in 1798 s of wall time (29.97 minutes) and used 13141 s of CPU time (3.65 hours, user and system time of every process it waited for). The slice's configuration took 1654 s for its specification rows and 109 s for its three faults, and the ring's configuration (DRC 176 s, its own rows 508 s) and pytest (141 s) ran beside it. The run before it, of commit 75c8c40, gave the same figures in both configurations and ended in SIGNOFF FAIL only because phase_step_min_mismatch was met while still listed in signoff/pending. It took 2001 s (33.3 minutes) and 14998 s (4.17 hours), so the same simulations cost 14 % more CPU time in one run than in the other on this machine. By their run folders the front-end bench, the lane's probe runs and the blocks bench's noise runs, all new since the runs of the ring layout (2.85 to 3.6 hours), take about 20 CPU minutes. No run on a 2-core machine was made. The same CPU time spread over two cores comes to 110 to 125 minutes against CI's limit of 120 minutes, so CI would not land on such a machine in the slower case.

Each bench runs one ngspice process at a time, because each process holds the kit's models in up to 2 GB and signoff runs a bench on every core. The wall time of each run below was taken from its run folder in the run of ddcc10f, from its first file to its last, with every core busy, so it is close to the run's CPU time.

=========  ====  ===========  ==============  ============
Bench      Runs  Sum of runs  Longest run     Time-out
=========  ====  ===========  ==============  ============
ring       20    113 min      8.1 min         28 min
lane       3     45 min       17.1 min        60 min
offset     22    21 min       1.2 min         30 min, default
blocks     3     18 min       6.5 min         25 min
startup    15    8.6 min      0.8 min         30 min, default
frontend   15    5.4 min      0.5 min         1.5 min
logic      1     1.7 min      1.7 min         8 min
eye        3     1.5 min      0.5 min         2 min
=========  ====  ===========  ==============  ============

The ring bench's twenty runs are its three corners, twelve crossings and five mismatch samples, and the front-end bench's fifteen its three corners and twelve crossings. Signoff runs a corner again where it equals a crossing (slow is ss at 125 °C and 1.71 V, fast is ff at -40 °C and 1.89 V), so in this run two runs of each of the ring, start-up and front-end benches repeated others, about 15 CPU minutes in all, with the same figures. Benches share no results, so these runs stay.

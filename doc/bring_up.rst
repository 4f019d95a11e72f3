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

`bash .ci/run` ran whole in a fresh clone of commit 396ba3c, with a copy of the shared documents beside it, an empty HOME and CI=true, on an 8-core machine. It ended with exit code 0 in 2054 s of wall time (34.2 minutes) and used 15269 s of CPU time (4.24 hours, user and system time of every process it waited for), against the 30 minutes that the specification aims at. The slice's configuration took 1868 s for its specification rows and 154 s for its three faults, and the ring's configuration (DRC 334 s, its own rows 500 s) and pytest (200 s) ran beside it. The run of ddcc10f, before the flow bench, took 29.97 minutes and 3.65 CPU hours. The flow bench added 39 CPU minutes (detailed routing 26 of them) and the lane's longer record about 6. No run on a 2-core machine was made. The same CPU time spread over two cores comes to about 130 minutes, over CI's limit of 120 minutes, so CI would not land on such a machine.

Each bench runs one ngspice process at a time, because each process holds the kit's models in up to 2 GB and signoff runs a bench on every core. The wall time of each run below was taken from its run folder in the run of 396ba3c, from its first file to its last, with every core busy, so it is close to the run's CPU time, except for the flow, which runs four threads.

=========  ====  ===========  ==============
Bench      Runs  Sum of runs  Longest run
=========  ====  ===========  ==============
ring       20    116 min      7.9 min
lane       3     51 min       19.2 min
flow       1     19 min       19.1 min
blocks     3     20 min       7.3 min
offset     22    16 min       0.9 min
startup    15    8 min        0.9 min
frontend   15    4 min        0.4 min
logic      1     3.9 min      3.9 min
eye        3     1 min        0.4 min
=========  ====  ===========  ==============

The ring bench's twenty runs are its three corners, twelve crossings and five mismatch samples, and the front-end bench's fifteen its three corners and twelve crossings. Signoff runs a corner again where it equals a crossing (slow is ss at 125 °C and 1.71 V, fast is ff at -40 °C and 1.89 V), so in this run two runs of each of the ring, start-up and front-end benches repeated others, about 15 CPU minutes in all, with the same figures. Benches share no results, so these runs stay.

Every bench's time-out is at least three times its longest run in the table above scaled by 1.5 for CI's load, because the review's fresh-clone run, with other simulations beside CI, took the ring configuration's phases bench past its 5 minutes at every corner. Where a later run on this machine was longer, that run was taken. The offset and start-up benches keep signoff's default of 30 minutes, more than three times either.

=========  ===========  ================  ========
Bench      Longest run  Scaled by 1.5     Time-out
=========  ===========  ================  ========
ring       10.5 min     15.8 min          48 min
lane       19.2 min     28.8 min          87 min
flow       19.1 min     28.7 min          86 min
blocks     7.3 min      11.0 min          33 min
offset     0.9 min      1.4 min           30 min
startup    0.9 min      1.4 min           30 min
frontend   0.4 min      0.6 min           2 min
logic      3.9 min      5.9 min           18 min
eye        0.4 min      0.6 min           2 min
phases     4.7 min      7.1 min           22 min
=========  ===========  ================  ========

The ring bench's longest run is the point at tt, -40 °C, 1.89 V of run ring_limit_run, three points at once beside other simulations, which also prints the bound and top settings. The frequency deck later took 19 % off the bench's CPU time at tt (note "Ring bench run time"). The phases bench's run is run phases_tt at tt beside other simulations, 198 CPU seconds. In the CI run of 396ba3c the ring configuration's own rows took 500 s for its three corners.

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

`bash .ci/run` ran whole in a fresh clone of commit fb5c5a3, with a copy of the shared documents beside it, an empty HOME and CI=true, on the 8-core machine of this workplace. It ended with exit code 0 in 1384 s of wall time (23.1 minutes) and used 10246 s of CPU time (2.85 hours, user and system time of every process it waited for). The slice's configuration took 1313 s for its specification rows and 42 s for its three faults, and the ring's configuration and pytest ran beside it on one core. It ran again in the same way at commit c0ceb5a, which changes only how the benches hold an ngspice session, and at commit b17420c, which builds the same decks from one helper. Every figure of both configurations was the same in all three runs. The run of c0ceb5a took 1443 s of wall time (24.1 minutes) and 10814 s of CPU time (3.0 hours), and that of b17420c took 1722 s (28.7 minutes) and 13070 s (3.6 hours) for the same simulations, so the machine's speed varied by about a quarter between runs. No run on a 2-core machine was made. At one core a bench, the same CPU time spread over two cores comes to 86 to 109 minutes, within CI's limit of 120 minutes but with little room in the slowest case.

Each bench runs one ngspice process at a time, because each process holds the kit's models in up to 2 GB and signoff runs a bench on every core. The wall time of each run below was taken from its run folder in the run of fb5c5a3, with every core busy, so it is close to the run's CPU time.

=======  ====  ===========  ==============  ============
Bench    Runs  Sum of runs  Longest run     Time-out
=======  ====  ===========  ==============  ============
ring     20    89 min       6.6 min         15 min
lane     3     36 min       13.2 min        32 min
offset   22    17 min       1.0 min         30 min, default
blocks   3     16 min       5.6 min         12 min
startup  15    7.5 min      0.7 min         30 min, default
logic    1     0.9 min      0.9 min         8 min
eye      3     0.6 min      0.2 min         1 min
=======  ====  ===========  ==============  ============

The ring bench's twenty runs are its three corners, twelve crossings and five mismatch samples. It reads each frequency where two successive periods agree within 0.2 % and runs only the points its rows need (doc/notes/ring-bench-settled-read.rst). The CTLE fault aims at the eye bench, whose three runs take seconds, instead of the blocks bench.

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

`bash .ci/run` ran whole in a fresh clone of commit c5a8aa5, with a copy of the shared documents beside it, an empty HOME and CI=true, on an 8-core machine with about two minutes of other work beside it. It ended with exit code 0 in 2165 s of wall time (36.1 minutes) and used 16384 s of CPU time (4.55 hours), above the 30 minutes that the specification aims at and the plan's 3 CPU hours, so ci_time stands in signoff/pending. Spread over two cores that CPU time comes to about 137 minutes, over CI's limit of 120 minutes. The slice's configuration took 2028 s for its specification rows and 95 s for its faults, the ring's configuration 543 s for its rows, and pytest 907 s for 880 tests, of which the new side-by-side tests of the re-clocked RTL against its earlier modules (tests/test_cycle_exact.py, tests/test_gated_equivalence.py) take about 400 s alone. The longest chain was the lane at fast, 33.7 minutes with its trial run, and the flow took 21.4 minutes. Every figure of the lane, ring, logic, offset, start-up and front-end benches equalled that of the run of 2d15ba9, so the same simulations took about 1.5 times the wall and CPU time of the run of 0e3bee1 below. The new tests add about 12 CPU minutes, which does not explain it, and no other cause was found. Every bench stayed within a third of its time-out.

The run of 0e3bee1 was made in a fresh clone of that commit, with a copy of the shared documents beside it, an empty HOME and CI=true, on an 8-core machine with nothing else running. It ended with exit code 0 in 1491 s of wall time (24.8 minutes) and used 10885 s of CPU time (3.02 hours), within the 30 minutes that the specification aims at and about the plan's 3 CPU hours. Spread over two cores that CPU time comes to about 91 minutes, under CI's limit of 120 minutes, but no run on a 2-core machine was made. The slice's configuration took 1391 s for its specification rows and 73 s for its faults, the ring's configuration 290 s for its rows, and pytest 159 s. Every figure equalled that of the run of 2d15ba9 below, which differs from 0e3bee1 only in documents and time-outs.

The run of 2d15ba9 was made with other simulations on the machine and shows what CI costs under load. It ran in a fresh clone of commit 2d15ba9, with a copy of the shared documents beside it, an empty HOME and CI=true, on an 8-core machine. It ended with exit code 0 in 2770 s of wall time (46.2 minutes) and used 20278 s of CPU time (5.63 hours, user and system time of every process it waited for), so the same simulations took nearly twice the CPU time beside other work. The slice's configuration took 2653 s for its specification rows and 75 s for its three faults, and the ring's configuration (DRC 273 s, its own rows 682 s) and pytest (253 s, 850 tests) ran beside it. The run of 396ba3c took 34.2 minutes and 4.24 CPU hours. On a 2-core machine as loaded as that, CI would pass its limit of 120 minutes.

Each bench runs one ngspice process at a time, because each process holds the kit's models in up to 2 GB and signoff runs a bench on every core. The wall time of each run below was taken from its run folder in the loaded run of 2d15ba9, which sets the time-outs, from its first file to its last, with every core busy and the flow's three threads beside them, so it is close to the run's CPU time, except for the flow (48.9 CPU minutes).

=========  ====  ===========  ===========  ========
Bench      Runs  Sum of runs  Longest run  Time-out
=========  ====  ===========  ===========  ========
ring       20    137 min      15.4 min     48 min
lane       3     109 min      44.1 min     140 min
flow       1     26 min       25.8 min     130 min
blocks     3     38 min       18.9 min     57 min
offset     22    18 min       1.4 min      30 min
startup    15    13 min       1.2 min      30 min
frontend   15    3 min        0.3 min      2 min
logic      1     2.6 min      2.6 min      18 min
eye        3     1.2 min      0.4 min      2 min
phases     3     19 min       7.8 min      24 min
=========  ====  ===========  ===========  ========

The phases bench is the ring configuration's. Every time-out is at least three times the longest run above, and the offset and start-up benches keep signoff's default of 30 minutes. The time-outs of the blocks and phases benches were raised to that after this run, which none of them reached.

The lane is the largest item and grew most: each corner now runs the 60 ns probe, a trial of the whole record at the set offset, whose settled rate sets the far end, and the lane itself, and it saves the sampler outputs, s[19:0] and each block's current (note "Far end placed against the ring's decision instants"). The ring bench's twenty runs are its three corners, twelve crossings and five mismatch samples, and it now also runs the bound and top settings; its frequency deck without the retimer took 19 % off its CPU time at tt (note "Ring bench run time"). Signoff runs a corner again where it equals a crossing (slow is ss at 125 °C and 1.71 V, fast is ff at -40 °C and 1.89 V), so two runs of each of the ring, start-up and front-end benches repeat others. Benches share no results, so these runs stay.

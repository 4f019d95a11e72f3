Far end placed against the ring's decision instants
===================================================

With the far end at 1 Gb/s and the held ring within 0.15 % of 250 MHz, the data drifts against the ring by about 0.1 UI in the 250 ns of a lane run. The fine-phase detector then changes phase at most once, and the picker's wrap (fine phases 2 and 3, where the pick moves from sample 0 to sample 4 of the next unit interval) is met only when the run happens to start near it. Every earlier lane made 7 and 8 bit windows only.

The lane now runs twice. A 60 ns probe at 0 ppm gives the ring's mean rate over its last 40 ns, the delay from launch to crossing at the sampler inputs, and the edge of ph2. The lane then sends at four bits a ring cycle times 1 plus or minus 300 ppm, and starts the far end so that bit 40 crosses 0.03 UI on the far side of sampler 2's decision instant, so the crossings move through the wrap while the run lasts.

The first try placed bit 40 against the clock edge of ph2, not against the decision. The StrongARM decides about 38 ps after its clock's mid-swing at tt (the aperture the blocks bench measures), so the data already sat past the wrap: the tt run at +300 ppm made one 9 bit and one 7 bit window near the start and 8 bit windows after. With the aperture added, tt made two 9 bit windows and one 7 bit window as the crossings passed the wrap, but slow at -300 ppm reached the wrap only in its last window and made no 7 bit window.

The probe now reads the decision instant under data itself: every sampler edge within 0.3 ns of a data crossing is an event, its output 1 ns after the edge tells whether it took the level before or after the crossing, and the delay is the middle of the span that the fewest events contradict (benches.measure.decision_delay). It gave 41.2, 62.8 and 20.5 ps at tt, slow and fast on the present front end, close to the apertures. The crossings are centred on the wrap at bit 135, the middle of the compared bits, so the drift of about 0.035 UI either way covers an error of that size in the placement. The ring held in the lane runs 30 to 90 ppm off the probe's 40 ns mean, which moves the ring's instants by up to 10 ps by the middle of the run, and the detector's phase changed up to about 0.03 UI away from the estimated wrap, so the placement is not exact.

Near the wrap the detector's phase dithers between fine phases 2 and 3, and each step there makes one 7 bit and one 9 bit window, with 0 errors in 144 bits at tt and slow and in 136 at fast (schematic blocks and extracted ring, hand runs with signoff sim before the commit):

========  =========  ==================  ======================
Corner    Set        Measured            7 / 8 / 9 bit windows
========  =========  ==================  ======================
tt        +300 ppm   +364 ppm            2 / 18 / 3
slow      -300 ppm   -264 ppm            1 / 21 / 1
fast      +300 ppm   +328 ppm            2 / 19 / 2
========  =========  ==================  ======================

The data's offset against the ring is measured again over the lane's own record and printed as data_faster_ppm. The rows on it ask for 200 ppm in the set direction, and the rows on the window counts ask for one 9 bit window where the data is faster (tt and fast) and one 7 bit window where it is slower (slow).

Ring rate under the lane's step
-------------------------------

With the DAC code held, the ring in the lane ran 70 to 100 ppm slower than the probe had read it, so the far end set to +300 ppm at tt came out at +372 ppm in the CI run of 396ba3c. Two errors add up here.

The probe read the ring from 20 to 60 ns, while the ring was still settling from its release at 2 ns. Over that span its rate lay 92 to 107 ppm above its rate from 40 ns on, at the lane's own step and at a 5 ps step alike, and from 40 to 80 ns it lay within 3 ppm of it at 5 ps. vctrl held to the microvolt, so the settling is the ring's own and not the filter's.

The second error belongs to the lane's 20 ps step cap. At a 5 ps cap and reltol 1e-3 (note "Lane figures at a finer step") the ring's rate in 40 ns windows held within 2 ppm from 70 ns to the end of the record, wherever the data crossed. At 20 ps it fell by about 110 ppm over the lane's record as the data crossings moved onto the sampler clock edges, where the lane places them so that the picker wraps, while the probe's crossings lay elsewhere. The step cap sets the ring's period on the simulator's time grid (note "Ring table and the transient step"), and the far end's edges and the samplers' decisions change that grid where they fall. This pull is not a property of the circuit. The drift of about 200 ppm that was read with the code held is the sum of the two errors.

A probe of 200 ns read from 120 ns on removed the first error only. At 5 ps it set the far end at +301.0 ppm, and at 20 ps at +395.1 ppm. The lane now sets its far end from a trial run instead. The 60 ns probe places a first far end at the set offset, a trial of the lane's whole length runs with it, and the ring's rate over the trial from 40 ns on sets the unit interval of the lane. The ph2 edge of the trial nearest the crossing of bit 135, with the decision instant added, places it. The lane's far end then moves against the ring as the trial's did, and its offset is measured over the same span, from 40 ns on. The trial adds 280 ns of simulation, and the lane at tt took 24.8 minutes beside one other simulation, against 17 minutes in the CI run of 396ba3c.

======================================  ======  ==================  ==================
Far end set from                        Step    Offset in the lane  7 / 8 / 9 windows
======================================  ======  ==================  ==================
60 ns probe, 20 to 60 ns (trial)        20 ps   +391.8 ppm          2 / 21 / 3
60 ns probe, 20 to 60 ns (trial)        5 ps    +395.7 ppm          1 / 23 / 2
200 ns probe, 120 ns to the end         20 ps   +395.1 ppm          2 / 21 / 3
200 ns probe, 120 ns to the end         5 ps    +301.0 ppm          2 / 21 / 3
trial at the set offset                 20 ps   +300.5 ppm          3 / 19 / 4
======================================  ======  ==================  ==================

Every row is a run of `signoff sim signoff/barso.toml lane --corner tt` on the extracted ring and the schematic of every other block. The trials' offsets were read from their own records with the lane's measurement, and their window counts from their decoders. The 5 ps run of the present bench was stopped by the lane's time-out of the time, 60 minutes, in its lane after its trial. Every run, the trials included, decoded 168 bits with 0 errors.

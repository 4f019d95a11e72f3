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

With the DAC code held, the ring in the lane ran 70 to 100 ppm slower than the probe had read it, so the far end set to +300 ppm at tt came out at +372 ppm in the CI run of 396ba3c. The probe read the ring from 20 to 60 ns, and a slow settling of the ring was first suspected. A probe of 200 ns, read from 120 ns on, did not help. At tt it gave +395 ppm against the lane's ring read over the same span (run 1 in the table below). Its record showed that the ring had settled about 30 ns after its release and then held its rate within 40 ppm at 0 ppm of data, with vctrl flat to the microvolt. In the lane, however, the rate fell by about 110 ppm as the data crossings moved onto the sampler clock edges, where the lane places them on purpose so that the picker wraps.

The run at a 5 ps step cap and reltol 1e-3 (note "Lane figures at a finer step") shows the cause. There the ring's rate in 40 ns windows held within 2 ppm from 70 ns to the end, in the probe and in the lane alike, at every position of the crossings. The pull is therefore an error of the 20 ps step cap, which sets the ring's period on the simulator's time grid (note "Ring table and the transient step"). The far end's edges and the samplers' decisions change that grid where they fall, so the rate of the simulated ring depends on where the data crosses. It is not a property of the circuit, and the drift of about 200 ppm that was read with the code held includes it.

The lane now sets its far end from a trial run. The 60 ns probe places a first far end at the set offset, and a trial of the lane's whole length runs with it. The ring's rate over the trial from 40 ns on then sets the unit interval of the lane. The ph2 edge of the trial nearest the crossing of bit 135, with the decision instant added, places it. The lane's far end then moves against the ring as the trial's did, and its offset is measured over the same span. The trial adds 280 ns of simulation, and the lane at tt took 24.8 minutes against 17.

=====  ==================================  ==================  ==================
Run    Far end set from                    Offset in the lane  7 / 8 / 9 windows
=====  ==================================  ==================  ==================
1      200 ns probe, 120 ns to the end     +395.1 ppm          2 / 21 / 3
2      trial at the set offset             +300.5 ppm          3 / 19 / 4
=====  ==================================  ==================  ==================

Both runs are `signoff sim signoff/barso.toml lane --corner tt` on the extracted ring and the schematic of every other block, with 0 errors in 168 bits. The trial of run 2 itself read +391.8 ppm, which is what the probe alone would have given.

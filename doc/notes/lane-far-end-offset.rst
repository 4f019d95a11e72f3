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

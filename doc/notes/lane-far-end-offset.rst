Far end placed against the ring's decision instants
===================================================

With the far end at 1 Gb/s and the held ring within 0.15 % of 250 MHz, the data drifts against the ring by about 0.1 UI in the 250 ns of a lane run. The fine-phase detector then changes phase at most once, and the picker's wrap (fine phases 2 and 3, where the pick moves from sample 0 to sample 4 of the next unit interval) is met only when the run happens to start near it. Every earlier lane made 7 and 8 bit windows only.

The lane now runs twice. A 60 ns probe at 0 ppm gives the ring's mean rate over its last 40 ns, the delay from launch to crossing at the sampler inputs, and the edge of ph2. The lane then sends at four bits a ring cycle times 1 plus or minus 300 ppm, and starts the far end so that bit 40 crosses 0.03 UI on the far side of sampler 2's decision instant, so the crossings move through the wrap while the run lasts.

The first try placed bit 40 against the clock edge of ph2, not against the decision. The StrongARM decides about 38 ps after its clock's mid-swing at tt (the aperture the blocks bench measures), so the data already sat past the wrap: the tt run at +300 ppm made one 9 bit and one 7 bit window near the start and 8 bit windows after. With the aperture added, the same corner made two 9 bit windows and one 7 bit window as the crossings passed the wrap, with 0 errors in 144 bits (schematic blocks and extracted ring, tt, hand run with signoff sim before the commit that added the rows).

The data's offset against the ring is measured again over the lane's own record and printed as data_faster_ppm. It reads 388 ppm at tt where 300 ppm was set, because the probe's 40 ns window and the whole record average the held ring differently by about 90 ppm. The rows on it ask for 200 ppm in the set direction, and the rows on the window counts ask for one 9 bit window where the data is faster (tt and fast) and one 7 bit window where it is slower (slow).

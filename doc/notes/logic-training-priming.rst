Datapath released with the training
===================================

With the ckl logic held in reset during the search, the capture, the
deserialiser, the detector, the picker and the FIFO leave reset together with
the training, which starts in TRACK. TRACK re-centred the FIFO on its first
cycle only, when the picker had not yet written a bit, and the FIFO then read a
word every cycle from an empty pipeline. In the nominal case of the logic bench
the fill fell from 32 to 8 within four 125 MHz cycles, and the loop drove the
DAC code 3 codes below the acquired code (18 to 15) and took several
microseconds to return. The ring, 5.7 % slow, spread the transitions over the
fine phases, and the bimodal_0p4ui case ended in FAIL with cause
no_transitions 5 µs into TRACK instead of reaching LOCKED.

Before the change the datapath ran through the whole search, so the pipeline
was full when TRACK re-centred the FIFO.

The training now holds the FIFO centred and the loop on the acquired code for
its first PrimeCycles (16) cycles out of reset. The first picked bits reach the
FIFO in the seventh cycle. With the change the nominal case keeps the fill at
32 and the DAC code at the acquired 18 through the priming, and bimodal_0p4ui
reaches LOCKED again (a listed miss for its slips, as before).

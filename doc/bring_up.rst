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

Decoder clock doubled by the bridge
===================================

The first lane on stand-in blocks decoded noise: the 125 MHz log showed cycles 4 ns apart. The adc_bridge into d_cosim had in_low and in_high 0.1 V apart, and a time point inside that band gives the digital value x. A ckl edge that passes 0, x and 1 is two posedges in Verilog, so the divide-by-two in the logic slipped. The bridge now has one threshold at vdd/2.

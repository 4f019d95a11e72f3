Start-up across corners and crossings
=====================================

The startup testbench ramps the supply from 0 to vdd in 2 µs through 1 Ω with rst high, releases rst at 3.5 µs and reads the bias currents through sense sources in series with their own loads. A second pass starts at full supply from the latched state of the ring and releases rst after 4 ns. Both passes run at band 3, code 31 with the DAC, filter, CTLE, twenty samplers and the retimer of the lane, and band, code and rst are driven through 1 kΩ. edges_in_reset counts the edges of both passes, startup_ns is the later of the two starts, and iring_ua is read at the end of the ramp pass.

Every point below was run on the schematic with the retuned ring. The locked corners and their crossings of temperature and supply were run with signoff sim.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (°C)
     - vdd (V)
     - edges_in_reset
     - startup_ns
     - iring_ua
   * - tt
     - 27
     - 1.80
     - 0
     - 0.252
     - 50.5
   * - slow
     - 125
     - 1.71
     - 0
     - 0.293
     - 52.5
   * - fast
     - -40
     - 1.89
     - 0
     - 0.218
     - 51.7
   * - tt
     - -40
     - 1.71
     - 0
     - 0.307
     - 39.7
   * - tt
     - -40
     - 1.89
     - 0
     - 0.266
     - 41.0
   * - tt
     - 125
     - 1.71
     - 0
     - 0.242
     - 63.5
   * - tt
     - 125
     - 1.89
     - 0
     - 0.216
     - 65.2
   * - slow
     - -40
     - 1.71
     - 0
     - 0.381
     - 33.2
   * - slow
     - -40
     - 1.89
     - 0
     - 0.326
     - 34.3
   * - slow
     - 125
     - 1.89
     - 0
     - 0.263
     - 53.8
   * - fast
     - -40
     - 1.71
     - 0
     - 0.249
     - 50.0
   * - fast
     - 125
     - 1.71
     - 0
     - 0.202
     - 82.0
   * - fast
     - 125
     - 1.89
     - 0
     - 0.182
     - 84.2

The slow corner pairs ss devices with high resistors and capacitors, and the fast corner pairs ff devices with low ones. The opposite pairings were run by hand from the header of a signoff sim run with the resistor and capacitor includes swapped.

.. list-table::
   :header-rows: 1

   * - Devices
     - Resistors and capacitors
     - Temp (°C)
     - vdd (V)
     - edges_in_reset
     - startup_ns
     - iring_ua
   * - ff
     - high
     - -40
     - 1.89
     - 0
     - 0.261
     - 33.3
   * - ff
     - high
     - 125
     - 1.89
     - 0
     - 0.211
     - 51.9
   * - ss
     - low
     - 125
     - 1.71
     - 0
     - 0.257
     - 86.1
   * - ss
     - low
     - -40
     - 1.71
     - 0
     - 0.318
     - 51.9

The slowest start is 0.381 ns at ss, 1.71 V and -40 °C, and the lowest reference is 33.2 µA at the same point. A run costs 40 to 70 CPU seconds, most of it in the supply ramp.

With the reset fault applied to a copy (stage 0 wired like the other stages), the ramp pass ends at a ph0 edge while rst is high at tt, slow and fast, and in the latched pass the ring stays latched at tt and slow and gives its first ph0 edge 1.93 ns after release at fast. The run is void at every corner, so every row on the testbench fails.

BARSO receiver slice
====================

BARSO is a 1.0 Gb/s NRZ receiver slice on SKY130 (sky130A) for a host-link port. The differential pad pair is terminated in 100 Ω and equalised by a one-stage CTLE, and twenty StrongARM samplers, each clocked by one phase of a 20-phase current-starved ring at 250 MHz, sample every bit five times. A bank of twenty latches retimes the samples on two opposite ring phases. The receive logic finds the transition phase of each 8 UI window, picks the bits and writes them into an elastic FIFO, which delivers 8-bit words at 125 MHz (the ring frequency divided by two). The FIFO fill steers the ring through a 5-bit DAC and an RC filter of about 300 ns, so the ring follows the far end's average frequency, down-spread included, while the FIFO and the blind picker absorb fast jitter. The slice trains itself from a 25 MHz reference clock and needs no external bias.

Operating conditions
--------------------

=============================  ==========================================================
Condition                      Value
=============================  ==========================================================
Supply (vdd)                   1.71 to 1.89 V, 1.8 V nominal
Temperature                    -40 to 125 °C
Data                           1.0 Gb/s NRZ
Far-end clock                  5000 ppm triangular down-spread at 30 to 33 kHz, offset
                               up to ±300 ppm
Far-end launch                 800 mVppd into 100 Ω, 80 ps edges
Input common mode              set by the far end (1.2 V in every testbench), because the
                               termination's centre tap is decoupled to vss
Channel                        the project's RLGC model of package, 20 cm of FR-4 and 3 m
                               of 30 AWG twinax, 14 dB loss at 500 MHz, 200 fF per pad
Reference clock (ref_clk)      25 MHz
=============================  ==========================================================

The results are given at three corners. Rows marked as crossings were also run at -40 and 125 °C and at 1.71 and 1.89 V within each corner, because the corners pair slow with hot and fast with cold only.

======  =======  ======  ===========  ===================
Corner  Process  vdd     Temperature  Resistor, capacitor
======  =======  ======  ===========  ===================
tt      tt       1.8 V   27 °C        typical
slow    ss       1.71 V  125 °C       high
fast    ff       1.89 V  -40 °C       low
======  =======  ======  ===========  ===================

Ports
-----

The analog slice (circuits/rx_slice.spice) has these ports.

=================  =========  ================================================================
Port               Direction  Function
=================  =========  ================================================================
padp, padn         in         pad pair, 50 Ω each to the decoupled centre tap
band0, band1       in         ring band, from band[1:0] of the logic
d0 to d4           in         DAC code, from dac_code[4:0] of the logic
rst                in         ring reset, holds stage 0 while high, from ring_reset
s0 to s19          out        retimed samples of one ring cycle, to s[19:0] of the logic
ckl                out        logic clock, a ring tap near ph6
vdd, vss           supply     1.8 V supply and ground
=================  =========  ================================================================

The bias currents (ictle, idac, iring), the ring phases (ph0 to ph19), the retimer clocks (cka, ckb) and the control voltage (vctrl) are internal nets of the slice and have no pins. The ring and DAC currents come from a beta multiplier with its own start-up branch. The CTLE's current comes from a resistor reference in res_high_po, so the drop across its load is a resistor ratio and its output level follows the supply.

The receive logic (rtl/rx_top.sv) has these ports.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Port
     - Direction
     - Function
   * - ckl
     - in
     - logic clock from the slice
   * - ref_clk
     - in
     - 25 MHz reference for acquisition, the ring reset and the register port
   * - rst_n
     - in
     - asynchronous reset, active low
   * - s[19:0]
     - in
     - retimed samples from the slice
   * - reg_address[7:0]
     - in
     - register address, on ref_clk
   * - reg_write_data[7:0]
     - in
     - register write data
   * - reg_write
     - in
     - register write strobe
   * - reg_read_data[7:0]
     - out
     - register read data, the ref_clk cycle after the address
   * - ring_reset
     - out
     - reset of the ring's stage 0, to rst
   * - band[1:0]
     - out
     - ring band, to band0 and band1
   * - dac_code[4:0]
     - out
     - DAC code, to d0 to d4
   * - word[7:0], word_valid
     - out
     - parallel word at 125 MHz, changing on the rising edge of word_clock
   * - word_clock
     - out
     - the 125 MHz clock of the logic, ckl passed through a clock gate on every other edge
   * - locked
     - out
     - asserted in LOCKED

Registers
---------

Enable, restart, the loop shift of the FIFO-to-DAC loop (3 by default), the band and code overrides and the training's status (state and cause, band and codes, fill, FIFO events, PRBS7 bit and error counts) are registers on the 8-bit port, which runs on ref_clk and keeps working when the ring is dead. The addresses, fields, reset values and the crossing of the status into the reference domain are given in Register map.

Training
--------

The logic holds ring_reset while the enable bit of the CONTROL register is clear (it is set by reset) and releases it from the reference clock domain, because the reset stops the ring and with it ckl. Frequency acquisition then counts ring cycles over 128 reference cycles at the mid code of each band from the slowest upwards, keeps the first band above 250 MHz or the band below it, whichever lies nearer in ratio, and searches the DAC code to the nearest. The search runs in the reference domain on counts handed over from a small ring counter on ckl, and every other ckl register is held in reset until it ends, because the band mids run the ring above the frequency at which the logic is timed. The FIFO loop then takes over (TRACK), its correction is folded into the base code while the FIFO is centred at fill 32 (CENTRE), and the PRBS7 checker confirms lock (PRBS_LOCK). In LOCKED the base code follows the loop's correction averaged over 32 µs, so slow drift of temperature and supply builds no standing fill error. The loop's correction moves the DAC code at most 3 codes from the base code, and the ring counter keeps counting as a frequency monitor: a count above the limit of rtl/ring_limit_pkg.sv (344 MHz) in any window of 16 reference cycles (640 ns) after the search holds the ckl logic in reset and ends in FAIL with cause ring_fast, whether a band and code override, a drift or a runaway loop took the ring there.

Every step has a time-out. A transition watchdog runs in every state after acquisition. It judges each window of 40 samples with the previous window's last sample, and calls it idle when it holds no transition, two or more runs of one or two samples, transitions on fine phases that fit in no three adjacent phases, or picked bits that are all equal. An idle window adds one to the watchdog's count and any other window takes one away, and a count of 16 windows (32 ring cycles) ends in FAIL with cause no_transitions. The base code holds while the count is above zero. A FIFO overflow or underflow in LOCKED is counted, re-centres the FIFO and returns to PRBS_LOCK, and three within one spread period end in FAIL with cause fifo.

Results
-------

Every figure in this section comes from the CI run of commit c5a8aa5 in a fresh clone (`bash .ci/run`, 36.1 minutes on 8 cores), unless a row names another run. The slice's configuration ended in SIGNOFF OPEN, with only logic_power of the logic's flow and the rows of the 1.25 Gb/s mode failing, all in signoff/pending, and the ring's configuration ended in SIGNOFF OPEN, with only the mode's phase_step_error_1g25 failing. The circuits are those of the CI run of 396ba3c. The lane, ring, logic, offset, start-up and front-end benches gave the same figures as in the CI run of 2d15ba9, because the re-clocked RTL is cycle-exact with the one before it, and the blocks bench's loop figures moved with the loop model's logic latency of 76 ns. The ring bench now runs the settings that only need a frequency without the retimer, which moved its phase steps by at most 0.4 ps.

The source of each figure is marked in the last column, followed by the bench that printed it.

- extracted: the ring is its Magic extraction (capacitance only) and every other block is its schematic.
- schematic: no drawn block takes part.
- model: an estimate of the lane model built from the blocks bench at the same corner, with 45 mV of sampler offset and 0.02 UI rms of random jitter assumed and the noise, the sampler's window and the sampling instants simulated at the corner (Lane model, section Assumptions).

Note that signoff's own results table marks every row of the slice as met on the schematic, also where the ring is its extraction. Its run notes name the blocks that were simulated from their SPICE netlists, and the ring is never among them.

The lane run first reads the ring's rate, the data's delay and the samplers' decision instant from 60 ns of the whole slice. A trial of the lane's whole length with the far end at the set offset then gives the ring's rate from 40 ns on, which sets the far end of the lane itself (note "Far end placed against the ring's decision instants"). The lane holds the DAC code that the logic's acquisition found on the ring model of its corner, simulates 280 ns of the whole transistor slice with the channel and a far end sending a seeded PRBS7 at four bits a ring cycle times 1 plus 300 ppm (tt, fast) or 1 minus 300 ppm (slow), decodes the retimed samples through the receive logic in d_cosim, and compares 152 to 160 bits at each corner. A run of that length shows that the lane carries data. It proves no error rate.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 16 12

   * - Figure
     - tt
     - slow
     - fast
     - Limit
     - Source, bench
   * - PRBS7 errors in bits compared
     - 0 in 160
     - 0 in 160
     - 0 in 152
     - 0 in at least 127
     - extracted, lane
   * - Far end against the held ring, set and measured from 40 ns
     - +300, +300.5 ppm
     - -300, -298.6 ppm
     - +300, +306.5 ppm
     - at least 200 ppm in the set direction (own row)
     - extracted, lane
   * - Picker windows of 7, 8 and 9 bits
     - 3, 18, 4
     - 2, 22, 1
     - 2, 21, 2
     - a 9 at tt and fast, a 7 at slow (own row)
     - extracted and RTL, lane
   * - Band and code from acquisition on the ring model
     - 2, 11
     - 2, 12
     - 1, 20
     -
     - extracted and RTL, lane
   * - Ring held in the lane against the model's table
     - 249.92 against 250.27 MHz (0.14 %)
     - 248.01 against 248.34 MHz (0.13 %)
     - 248.66 against 248.95 MHz (0.11 %)
     - within 0.75 % (own row)
     - extracted and model, lane
   * - Eye height at the sampler inputs
     - 510 mV
     - 551 mV
     - 396 mV
     - at least 140 mV at slow
     - extracted, lane
   * - Eye width at the sampler inputs
     - 0.88 UI
     - 0.86 UI
     - 0.88 UI
     - at least 0.6 UI at slow
     - extracted, lane
   * - Sampling margin, lane against model
     - 234, 253 mV (7.4 %)
     - 233, 262 mV (10.8 %)
     - 159, 178 mV (10.5 %)
     - within 20 %
     - extracted and model, lane
   * - CTLE output level in the lane
     - 1.195 V
     - 1.144 V
     - 1.238 V
     - at least 1.0 V (own row)
     - extracted, lane
   * - Energy of the transistor blocks
     - 7.63 pJ/bit
     - 6.41 pJ/bit
     - 9.26 pJ/bit
     - at most 20 pJ/bit at tt (stretch)
     - extracted, lane
   * - Worst sampler decision time, clock edge to output at half the supply, over the lane's record
     - 295 ps (sampler 7)
     - 390 ps (sampler 7)
     - 221 ps (sampler 7)
     - at most 2000 ps (own row)
     - extracted, lane
   * - Setup and hold of s[19:0] at the rising ckl edge of the slice port, over the lane's record
     - 946, 897 ps
     - 805, 1011 ps
     - 1069, 829 ps
     - at least 0 (own row)
     - extracted, lane
   * - Ring drift with the code held, 40 to 80 ns against the last 40 ns, at the lane's 20 ps step
     - -91 ppm
     - +44 ppm
     - +39 ppm
     - none, an error of the time grid (note "Lane figures at a finer step")
     - extracted, lane
   * - CTLE output level with quiet pads
     - 1.195 V
     - 1.144 V
     - 1.238 V
     - at least 1.0 V (own row)
     - schematic, frontend
   * - CTLE output level with quiet pads, crossings (worst of 12)
     - 1.144 V
     -
     -
     - at least 1.0 V (own row)
     - schematic, frontend
   * - CTLE tail and input device, vds less vdsat after a long run
     - 162.5, 264.7 mV
     - 112.2, 150.0 mV
     - 228.7, 342.6 mV
     - at least 0 (own row)
     - schematic, frontend
   * - CTLE tail and input device, vds less vdsat after a long run, crossings (worst of 12)
     - 80.8, 122.9 mV
     -
     -
     - at least 0 (own row)
     - schematic, frontend
   * - CTLE gain at 500 MHz after a long run against quiet pads
     - -15.6 %
     - -27.7 %
     - -7.4 %
     - at least -30 % (own row)
     - schematic, frontend
   * - CTLE gain at 500 MHz after a long run against quiet pads, crossings (worst of 12)
     - -27.7 %
     -
     -
     - at least -30 % (own row)
     - schematic, frontend
   * - CTLE supply current with quiet pads
     - 2.05 mA
     - 1.62 mA
     - 2.61 mA
     -
     - schematic, frontend
   * - Ring at code 0 and 31 of the band acquisition keeps, worse of ring bench and slice deck
     - 188.1, 329.9 MHz
     - 194.2, 296.8 MHz
     - 141.0, 296.0 MHz
     - at most 225, at least 275 MHz
     - extracted, ring
   * - Ring at code 0 and 31, crossings (worst of 12)
     - 210.7, 288.1 MHz
     -
     -
     - at most 225, at least 275 MHz (own row)
     - extracted, ring
   * - Ring supply current near 250 MHz
     - 1.49 mA
     - 1.45 mA
     - 1.56 mA
     -
     - extracted, ring
   * - Adjacent phase steps at 250 MHz
     - 187.8 to 208.0 ps
     - 185.0 to 206.1 ps
     - 190.7 to 210.5 ps
     - 160 to 240 ps
     - extracted, ring
   * - Adjacent phase steps, 5 mismatch samples
     - 167.8 to 229.9 ps
     -
     -
     - 160 to 240 ps
     - extracted, ring
   * - Adjacent phase steps, crossings (worst of 12)
     - 185.0 to 210.5 ps
     -
     -
     - 160 to 240 ps (own row)
     - extracted, ring
   * - Phase step error, ring alone at 250 MHz
     - 12.7 ps
     - 13.8 ps
     - 12.9 ps
     - at most 40 ps
     - extracted, phases (ring configuration)
   * - Ring start after a supply ramp and from the latched state
     - 0.27 ns
     - 0.27 ns
     - 0.24 ns
     - at most 1 ns (own row)
     - extracted, startup
   * - Ring reference current after a supply ramp
     - 50.4 µA
     - 52.5 µA
     - 51.7 µA
     - at least 25 µA (own row)
     - extracted, startup
   * - Start-up crossings (worst of 12): ring start, ph0 edges in reset, ring reference current
     - 0.40 ns, 0 edges, 33.2 µA
     -
     -
     - 1 ns, 0 edges, 25 µA (own row)
     - extracted, startup
   * - Sampler offset, worst of 20, 10 mismatch samples
     - 20.8 mV
     -
     -
     - at most 45 mV
     - schematic, offset
   * - Sampler offset without mismatch, crossings (worst of 12)
     - 1.6 mV
     -
     -
     - at most 45 mV (own row)
     - schematic, offset
   * - Noise at the sampler input, term and CTLE with the sampler's own
     - 0.68 mV rms
     - 0.77 mV rms
     - 0.61 mV rms
     -
     - schematic, blocks (.noise and sampler transient)
   * - Retiming setup and hold margin
     - 1819, 325 ps
     - 1780, 359 ps
     - 1877, 285 ps
     - at least 0 (own row)
     - extracted, blocks
   * - Model eye margin from 0.4 to 0.6 UI after the data crossing
     - 135 mV
     - 115 mV
     - 102 mV
     - above 0 (own row)
     - model on the schematic front end, eye
   * - Jitter tolerance at 10 kHz with down-spread and +300 ppm
     - 1255 UIpp
     - 965 UIpp
     - 1110 UIpp
     - at least 4 UIpp (16 stretch)
     - model, blocks (1e-12 estimate)
   * - Settled FIFO fill with down-spread and +300 ppm
     - 27 to 30
     - 34 to 36
     - 33 to 36
     - 8 to 55 (own row)
     - model, blocks
   * - Loop phase margin with 76 ns of logic latency, the worst that the re-clocked logic measures (note "loop_dac timing at the slow corner", section Latency on the re-clocked logic)
     - 47 deg
     - 50 deg
     - 54 deg
     - at least 45 deg (own row)
     - model, blocks

In the crossing rows the worst value of the twelve points is given in the tt column. A limit marked own row belongs to the project's configuration, and the others are the specification's. The ring's tuning rows keep at least 4.7 % of margin at every corner and crossing, and code 31 of the kept band reaches 282.0 MHz in the worst of the five mismatch samples, which no row judges.

The logic bench runs the RTL in Icarus with a model of the analog side in the loop, so no transistor corner bears on it. Its figures are these.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Result
     - Limit
   * - Training cases that must lock and did not
     - 0
     - 0
   * - Input with no transitions ends in FAIL with cause no_transitions
     - flagged
     - flagged
   * - A ring that no band brings to 250 MHz ends in FAIL with cause acquisition
     - flagged
     - flagged (own row)
   * - A ring that never starts ends in FAIL with cause ring
     - flagged
     - flagged (own row)
   * - A band and code override above the monitor's limit ends in FAIL with cause ring_fast
     - flagged
     - flagged (own row)
   * - The ring model drifting 4 % in LOCKED takes the DAC code to the clamp, 3 codes from the base code, and stays locked
     - held, ring at most 253.6 MHz
     - held (own row)
   * - Latency from pad to word with the FIFO centred
     - 97.4 ns
     - at most 100 ns
   * - Output bits unknown after reset (Icarus)
     - 0
     - 0
   * - Power-on to LOCKED, nominal case
     - 53.7 µs
     - at most 100 µs (own row)
   * - Settled FIFO fill, spread cases at +300 ppm
     - 26 to 29
     -

Receive logic through the flow
------------------------------

The receive logic goes through the stock OpenROAD flow for sky130hd (flow/flow.py, bench flow) with the slow corner ss, 100 °C, 1.60 V and the fast corner ff, -40 °C, 1.95 V, which bound the slice's 1.71 to 1.89 V and -40 to 125 °C from the kit's views, and a 5 % derate. ckl is timed at 2.90 ns, the period of the frequency monitor's 344 MHz limit, and the 125 MHz domain is its gated clock at twice that. The ring counter, which runs during the search and as the monitor, is timed again on a clock of its own at the ring's top rate of 527 MHz (band 3, code 31 at ff, 125 °C, 1.89 V). Its upper count bits and its snapshot are clocked through kit clock gates, each timed on a clock of its own, so the upper bits' increment has two ckl periods with no timing exception. Both figures come from flow/ring_limit.tcl, which flow/ring_limit.py generates from the ring table recorded from the ring bench's 20 points (flow/ring_table.csv). The reference clock is asynchronous. The input delays of s[19:0] come from the retiming window of the blocks bench at slow and fast (flow/retiming_window.tcl). The window of 40 samples is taken on the 125 MHz clock itself, and the capture registers of s[19:0] hang on a clock buffer of their own on the ckl port's net, so their clock arrives about 0.2 ns after the port. Each corner is timed alone on the routed design with its extracted parasitics. The figures come from the flow bench of the CI run of commit c5a8aa5, which repeated those of the hand run flow_int1 exactly.

.. list-table::
   :header-rows: 1
   :widths: 55 25 20

   * - Figure
     - Result
     - Limit
   * - Worst setup slack, slow corner
     - +0.013 ns
     - at least 0
   * - Worst hold slack, slow corner
     - +0.29 ns
     - at least 0
   * - Worst setup slack, fast corner
     - +0.66 ns
     - at least 0
   * - Worst hold slack, fast corner
     - +0.09 ns
     - at least 0
   * - Detailed-route DRC violations
     - 0
     - 0
   * - Antenna violations after routing
     - 0
     - 0
   * - Cells, core area
     - 8400, 138002 µm²
     -
   * - Power at typical (tt, 25 °C, 1.80 V) with the logic bench's activity
     - 14.8 mW
     - at most 10 mW (own row)

Every slack is met (note "Logic timing at the slow corner", which gives every flow run). The setup margin at slow is thin: the worst path runs from the FIFO's read pointer to ``word`` (+0.013 ns), followed by the deserialiser's first half-window (+0.11 ns) and the detector's second stage (+0.19 ns). A denser floorplan, which would save about 1.1 mW, missed by 0.14 ns in the detector's second stage (note "Power of the receive logic"). The power is an estimate of the flow's power analysis with the activity of the nominal case after lock, which OpenSTA propagates through the pins that it does not annotate.

Energy
------

The lane's figure covers the transistor blocks only (termination, CTLE, samplers, ring, DAC, filter, bias and retimer), because the logic runs in d_cosim and draws no current. The logic's energy comes from the OpenROAD flow at typical with the logic bench's activity, and the slice's energy is the sum of the two.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure at tt
     - Value
     - Source
   * - Transistor blocks of the lane
     - 7.63 pJ/bit
     - extracted, lane
   * - Receive logic, 14.8 mW at 1 Gb/s
     - 14.8 pJ/bit
     - routed layout with extracted wires at typical, flow, activity of the logic bench's nominal case
   * - Slice, sum of the two
     - 22.4 pJ/bit
     - 

The specification's stretch row allows 20 pJ/bit at typical on transistors, and its locked row judges the lane's figure alone, which it meets. With the logic the slice takes 22.4 pJ/bit. The logic's own row of at most 10 mW is not met, and after three recorded attempts it is out of reach without a different receive datapath (note "Power of the receive logic", section Attempts). Moving acquisition's search to the reference clock took 312 flip-flops off ckl, and clock gates on the status snapshot, the checker's counts and lock search, the FIFO's entries, the ring counter and the loop, training, watchdog and checker registers stop about 560 flip-flops while they hold. With the detector's new second stage, a denser floorplan and clock trees of smaller buffers, the logic came from 35.6 mW (CI run of 396ba3c) and 23.8 mW (CI run of 2d15ba9) to the figure above. Of the 14.8 mW, 5.2 mW is in 1,199 flip-flops, 3.9 mW in the clock trees and gates, 3.8 mW in the datapath and 1.9 mW in buffers and delay cells. The figures in this paragraph are estimates of the flow's power analysis with the activity described above.

Each block's supply runs through a zero-volt meter of its own in the slice top (circuits/rx_slice.spice), and the lane prints each block's mean current from the logic's reset release to the end of its record (20 to 280 ns), the span of the energy figure. The termination and the filter draw from no supply. The currents below come from runs of `signoff sim signoff/barso.toml lane`, one corner each, with the extracted ring and the schematic of every other block, of the bench at commit e2f3ced (fast at dd83188, whose change to the log check moves no figure). The rows of the lane marked e2f3ced in Results come from the same runs. The budget is that of the architecture at typical.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 27

   * - Block
     - tt
     - slow
     - fast
     - Budget at typical
   * - CTLE
     - 2.048 mA
     - 1.623 mA
     - 2.613 mA
     - 2 mA
   * - Samplers, 20
     - 0.363 mA
     - 0.376 mA
     - 0.352 mA
     - 1 mA
   * - Ring with its phase and tap buffers
     - 1.487 mA
     - 1.450 mA
     - 1.557 mA
     - 3 mA
   * - DAC
     - 0.101 mA
     - 0.105 mA
     - 0.103 mA
     - 0.3 mA with the bias
   * - Bias
     - 0.184 mA
     - 0.164 mA
     - 0.217 mA
     - 0.3 mA with the DAC
   * - Retimer, 20 latches
     - 0.055 mA
     - 0.053 mA
     - 0.058 mA
     - 0.2 mA
   * - Total
     - 4.238 mA
     - 3.772 mA
     - 4.901 mA
     - 10 mA with the logic
   * - Energy of the transistor blocks
     - 7.63 pJ/bit
     - 6.45 pJ/bit
     - 9.26 pJ/bit
     - 20 pJ/bit (stretch)

At tt the CTLE draws 2.05 mA against its 2 mA, and every other block stays within its budget. The block currents add up to the supply's current within 0.1 % at every corner, which the lane checks.

Layout
------

The ring is drawn in Magic Tcl from the kit's device generators (layout/ring.tcl) and takes 17063 µm². In the CI run of 396ba3c it passed DRC in the kit's KLayout deck and in Magic's rules, and LVS matched its 308 devices and 30 ports. Antenna and density rules were not run. A slip in the layout script that leaves the reset ties of stages 1 to 9 open is caught by LVS. The phase buffers take an input inverter of four times the minimum area and the unused taps are gate-only dummies (notes "Phase steps of the extracted ring under mismatch" and "Ring supply current"). Every other block is a schematic, simulated with junction areas and estimated wire loads.

Spread-spectrum tracking
------------------------

The loop model was swept over the far end's spread rate (20 to 40 kHz at +300 ppm) and offset (-2000 to +2000 ppm at 30 and 33 kHz) with the 5000 ppm down-spread applied at every point, on the blocks runs of the CI run of commit ddcc10f at tt, slow and fast. At every corner and point the settled fill stayed within 27 to 36, which leaves 19 bits to either end of the usable fill, and the least jitter tolerance at 10 kHz was 945 UIpp (slow, +1000 ppm), a model estimate at 1e-12 with the assumptions given above. All 66 points pass. The sweep is a model run made by hand on that run's folder, and its tables and command are in Spread-spectrum sweeps. At +300 ppm it gave the same figures as the blocks bench of that run. The sweep used the loop model's logic latency of 48 ns at the time and has not been run since the latency became 76 ns.

Not met or not built
--------------------

These rows stand in signoff/pending.

- The logic's power at typical is 14.8 mW against the 10 mW of its own row, out of reach after three recorded attempts without a receive datapath that does less work a window (section Energy, note "Power of the receive logic").
- The whole CI run took 36.1 minutes and 4.55 CPU hours on 8 cores, above the 30 minutes aimed at, and its CPU time would take about 137 minutes on a 2-core machine, beyond CI's 120 minutes (Lane bring-up, section CI time).
- The 1.25 Gb/s mode, with a second band of ring tuning and a 10-bit word, is later work. Its locked rows are listed one by one as not built.

The ring misses two rules of its budget in the plan, out of reach after five recorded changes to the ring (note "Ring band budget"). f(31)/f(0) of the kept band is 1.53 at slow against 1.55, and it is 1.14 times the largest band step at ss, -40 °C, 1.71 V against 1.22. The tuning rows that these rules protect are met.

The smallest adjacent phase step under mismatch is met at 167.8 ps (168.0 ps before the ring bench's frequency deck). The ring is the one that gave 156.3 ps in sample 3 after three recorded attempts (note "Phase steps of the extracted ring under mismatch"), and the row passes now because the bias block gained the devices of the CTLE's reference, so signoff's seeded draws fall on other dies. Five samples cannot tell the two sets apart, and the die of the earlier sample 3 would still miss.

Two cases of the logic bench are listed misses. Bimodal jitter of 0.4 UI gives 27 slips. A 5 % step of the far-end frequency gave one FIFO event before the loop relocked in this run, and has passed in others, so it stays listed. The listed misses of pytest are a stream with 0.3 UIpp of jitter at 1/24 of the bit rate and -1.5 % offset, which moves the edge by more than the 2/5 UI per window that the blind picker resolves, and nine of the watchdog sweep's 6000 idle lines (1000 draws of sampler offsets at three shared offsets, with and without noise). Each of these lines holds one run of three to five opposite samples a ring cycle and reads as the data 1110 repeated.

The passives crossed against the devices, and the lane at ff, 125 °C, 1.71 V, were run by hand only, outside CI (notes "Front end with passives crossed against devices", "Ring tuning over corners and crossings" and "Start-up across corners and crossings").

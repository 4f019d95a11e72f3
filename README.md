# BARSO receiver slice

BARSO is a 1.0 Gb/s NRZ receiver slice on SKY130 (sky130A) for a host-link port. It takes a differential pad pair through a 100 Ω termination and a one-stage CTLE to twenty StrongARM samplers, each clocked by one phase of a 20-phase, 250 MHz current-starved ring, so every bit is sampled five times. A bank of twenty latches retimes the samples, and the receive logic finds the transition phase in each 8 UI window, picks the bits, and writes them into an elastic FIFO that delivers 8-bit words at 125 MHz. The FIFO fill steers the ring through a 5-bit DAC and an RC filter of about 300 ns (semi-blind oversampling clock and data recovery), after the logic has chosen the ring's band and DAC code by counting ring cycles against a reference clock.

```
 far end --- channel ---+ padp/padn
                        |
                      term --- ctle ---+--- sampler x20 (clk = ph[k]) --- retimer --- s[19:0] ---> logic (ckl)
                                       |                                     ^ cka, ckb (taps of ph9, ph19)
  bias ---> ictle, idac, iring         |                                     |
                                     ring (10 stages, ph[19:0], cka, ckb, ckl) <--- vctrl --- filter <--- dac <--- code[4:0]
                                       ^ band[1:0], rst
  logic: capture, 1:2 deserialiser -> fine phase -> down-sampler -> elastic FIFO -> word[7:0] at 125 MHz
         frequency acquisition (ref_clk), FIFO-to-DAC loop, training, watchdog -> band[1:0], code[4:0], rst
```

## Training

The receive logic (rtl/rx_top.sv) trains the slice from power-on. The ring's reset pulse is timed on the 25 MHz reference clock, because the reset stops the ring and with it ckl, the clock of the rest of the logic. Frequency acquisition then counts ring cycles over 128 reference cycles at the mid code of each band from the slowest upwards, keeps the first band above 250 MHz or the one below it, whichever lies nearer in ratio, and searches the code to the nearest. The FIFO loop then takes over (TRACK), its correction is folded into the base code as the FIFO is centred (CENTRE), and the PRBS7 checker confirms lock (PRBS_LOCK, then LOCKED). A transition watchdog runs in every state after acquisition, and every step has a time-out, so training ends in LOCKED or in FAIL with one of the causes below.

| Port | Direction | Function |
|---|---|---|
| ckl | in | logic clock, a ring tap near ph6 |
| ref_clk | in | 25 MHz reference for acquisition and the ring reset |
| rst_n | in | asynchronous reset |
| s[19:0] | in | retimed samples, one ring cycle |
| enable, restart | in | start training, and start it again from any state |
| shift[2:0] | in | loop shift of the FIFO-to-DAC loop (3) |
| ring_reset | out | reset of the ring's stage 0 |
| band[1:0], dac_code[4:0] | out | ring band and DAC code |
| word[7:0], word_valid | out | parallel word at 125 MHz |
| state[2:0] | out | 0 RESET, 1 ACQUIRE, 2 TRACK, 3 CENTRE, 4 PRBS_LOCK, 5 LOCKED, 6 FAIL |
| cause[2:0] | out | 1 acquisition, 2 ring, 3 no_transitions, 4 fifo, 5 acquisition time-out, 6 PRBS lock time-out |
| fill[5:0], locked, error_count[7:0], fifo_events[7:0] | out | status |

The control inputs are ports until the register block is built.

## Results

The slice simulates the drawn ring, extracted by Magic from layout/ring.tcl, and the schematic of every other block. Every figure below comes from the CI run of commit fb5c5a3 in a fresh clone (`bash .ci/run`, doc/bring_up.rst), and the CI runs at commits c0ceb5a and b17420c gave the same figures, whose slice configuration ended in SIGNOFF OPEN with every failing item listed in signoff/pending, and whose ring configuration ended in SIGNOFF PASS. The lane starts the filter at the voltage of the DAC code that the receive logic's frequency acquisition found on a model of the ring measured at the same corner, holds that code, runs 250 ns of the whole transistor slice with the channel and a far end at 0 ppm sending a seeded PRBS7 (seed 0x5A), decodes the retimed samples through the receive logic in d_cosim, and compares 144 decoded bits with those sent. A run of 144 bits shows that the lane carries data at each corner; it proves no error rate. Model figures are estimates with the assumptions listed in model/README.rst, which in that run were 45 mV sampler offset, 1 mV rms noise, an even grid of sampling instants and 0.02 UI rms random jitter. The model now takes the noise, the sampler's window and the sampling instants from simulation at the corner (model/README.rst, section Results).

| Figure | tt | slow | fast | Limit | Run |
|---|---|---|---|---|---|
| PRBS7 errors in bits compared | 0 in 144 | 0 in 144 | 0 in 144 | 0 in at least 127 | lane, extracted ring |
| Band and code from the logic's acquisition on the ring model | 2, 11 | 2, 12 | 1, 20 |  | lane, extracted ring and RTL |
| Ring held in the lane against the model's table | 249.93 against 250.27 MHz (0.14 %) | 248.01 against 248.34 MHz (0.13 %) | 248.66 against 248.86 MHz (0.08 %) | within 0.75 % (own row) | lane, extracted ring, and model |
| Eye height at the sampler inputs | 490 mV | 571 mV | 363 mV | at least 140 mV at slow | lane, schematic front end |
| Eye width at the sampler inputs | 0.88 UI | 0.87 UI | 0.87 UI | at least 0.6 UI at slow | lane, schematic front end |
| Sampling margin, lane against model | 216 against 236 mV (8.3 %) | 244 against 272 mV (10.4 %) | 138 against 156 mV (11.7 %) | within 20 % | lane, extracted ring, and model |
| Energy of the transistor blocks | 7.3 pJ/bit | 6.8 pJ/bit | 7.9 pJ/bit | at most 20 pJ/bit at tt (stretch) | lane, extracted ring |
| Ring at code 0 and 31 of the band acquisition keeps, worse of ring bench and slice deck | 188.1, 329.9 MHz | 194.2, 296.8 MHz | 141.0, 296.0 MHz | at most 225, at least 275 MHz | ring, extracted |
| Ring tuning, crossings (worst of 12) | 210.7, 288.1 MHz |  |  | at most 225, at least 275 MHz | ring, extracted |
| Ring supply current near 250 MHz | 1.49 mA | 1.45 mA | 1.56 mA |  | ring, extracted |
| Adjacent phase steps at 250 MHz | 187.5 to 208.2 ps | 185.0 to 206.1 ps | 190.3 to 210.5 ps | 160 to 240 ps | ring, extracted |
| Adjacent phase steps, 5 mismatch samples | 156.3 to 238.5 ps (missed) |  |  | 160 to 240 ps | ring, extracted |
| Adjacent phase steps, crossings (worst of 12) | 185.0 to 210.5 ps |  |  | 160 to 240 ps | ring, extracted |
| Phase step error, ring alone at 250 MHz | 12.7 ps | 13.8 ps | 12.9 ps | at most 40 ps | phases, extracted |
| Sampler offset, worst of 20, 10 mismatch samples | 20.8 mV |  |  | at most 45 mV | offset, schematic |
| Ring start after a supply ramp and from the latched state | 0.27 ns | 0.27 ns | 0.24 ns | at most 1 ns (own row) | startup, extracted ring |
| Start-up crossings: ring start, ph0 edges in reset, ring reference | 0.40 ns, 0 edges, 33.2 uA |  |  | 1 ns, 0 edges, 25 uA (own rows) | startup, extracted ring |
| Model eye margin 0.4 to 0.6 UI after the data crossing | 123 mV | 126 mV | 84 mV | above 0 (own row) | eye, model on the schematic front end |
| Jitter tolerance at 10 kHz with down-spread and +300 ppm | 1255 UIpp | 965 UIpp | 1139 UIpp | at least 4 UIpp (16 stretch) | blocks, model estimate at 1e-12 |
| Settled FIFO fill with down-spread and +300 ppm | 27 to 29 | 35 to 36 | 34 to 36 | 8 to 55 (own rows) | blocks, model |
| Loop phase margin | 51 deg | 53 deg | 58 deg | at least 45 deg (own row) | blocks, model |
| Retiming setup and hold margin | 1818, 326 ps | 1779, 360 ps | 1876, 286 ps | at least 0 (own rows) | blocks, extracted ring |

Rows marked "crossings" were also run at -40 and 125 °C and at 1.71 and 1.89 V within each corner; their worst value over the twelve points is in the tt column. The ring bench measures codes 0 and 31 both in its own deck and in the whole slice deck, and the rows judge the worse of the two. The logic bench has no corner: every case that must lock did (0 lock failures), every input with no transitions ended in FAIL with cause no_transitions, the latency from pad to word with the FIFO centred is 87.3 ns (limit 100 ns), the Icarus reset test found 0 unknown output bits, the nominal case reached LOCKED after 53.5 µs, and the settled fill with the spread and +300 ppm stayed within 35 to 37. Two of its cases are listed misses: 0.4 UI of bimodal jitter (27 slips, the case for which the plan sets its eye target of 0.7 UI at slow) and a 5 % far-end step (one FIFO event).

The ring is drawn in Magic from the kit's device generators (layout/ring.tcl, `make layout`, plot in doc/ring_layout.png, 17063 µm²). It passes DRC in the kit's KLayout deck and Magic's rules and matches its schematic in LVS (signoff/ring.toml), and a slip in the script that leaves the reset ties of nine stages open is caught by LVS. Its phase buffers take an input inverter of four times the minimum area, the unused taps are gate-only dummies, and the stage bias diodes run the rails at about nine times their current (doc/notes/ring-current.rst, doc/notes/ring-band-grid.rst). Every tuning point keeps at least 2 % of margin in both decks. One row is missed on the extracted ring: under mismatch the smallest phase step is 156.3 ps against 160 ps in sample 3, after three recorded attempts (doc/notes/ring-layout-phase-skew.rst), and two rules of the plan's ring budget are missed; both are listed in signoff/pending. The ring draws 1.49 mA at tt, more than the 1.31 mA that the schematic drew before it was drawn, because most of its current goes to the phase buffers that drive the sampler clocks.

The energy covers the transistor blocks only, because d_cosim draws no current; the logic's power will come from the flow. The eyes at tt and slow are in doc/eye_tt.png and doc/eye_slow.png (scripts/plot_eye.py), from the CI run above, the margin scan and the jitter tolerance curve at tt in doc/margin_scan.png and doc/jitter_tolerance.png (model/plots.py) from the blocks run at tt of the lane model manual, and the nominal training trace in doc/training_trace.png (benches/logic.py) from the logic bench. The channel's loss is in doc/channel_loss.png (channel/gen_channel.py). Every part of the specification not built yet is listed in signoff/pending.

## Bring-up

The lane bench (benches/lane.py) was first closed on behavioural stand-ins for every block (benches/stand_ins.spice), which proved the channel, the d_cosim decoding and the bit comparison before any transistor. The blocks were then put in as transistors, and the lane was run at the typical corner after each step. The runs are listed in doc/bring_up.rst.

## Use

Two commands set up and run everything on a fresh machine of this kind, from the repository root:

| command | what it does |
|---|---|
| `make lane` | builds the Python environment, the channel and the logic for d_cosim, and runs the lane bench at the typical corner: the ring measured at the corner, the logic's acquisition on its model, and the whole transistor lane, printing its figures |
| `make test` | builds the same, runs the tests (pytest), runs `signoff run` on each configuration in signoff/ and prints signoff/pending |

`make test` is the command that CI runs (`.ci/run`, which also installs what it uses).

The project needs these tools on the PATH: `signoff` (the sign-off command of this workplace), ngspice 45 with XSPICE and d_cosim for Icarus, Icarus Verilog 13, and Python 3.11 (the packages in requirements.txt are installed into build/venv). The sky130A kit must be under `$PDK_ROOT`. The sign-off verdict is the last line that `signoff run` prints, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which is the list of every figure not yet met and every part of the specification not built yet.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit for each block, and the slice top rx_slice.spice that only connects them |
| rtl/ | receive logic in SystemVerilog, one module a file |
| channel/ | the channel generator (scikit-rf) and the subcircuit it writes |
| benches/ | the lane, blocks, eye, front-end, ring, start-up, offset, retiming and logic benches, the far end, the d_cosim wrapper, SystemVerilog models of the analog side for the logic bench (benches/sv/), behavioural stand-ins for closing the lane, and the measurements |
| model/ | the statistical eye and the phase-domain loop model, with its manual (model/README.rst) |
| signoff/ | the locked limits, the configurations of the slice (barso.toml) and of the ring alone (ring.toml), and the pending list |
| tests/ | pytest tests, Icarus testbenches, and the cases the project writes (tests/cases/) |
| doc/ | design review table, notes on each design failure met, plots |

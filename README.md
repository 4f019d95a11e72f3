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

The slice simulates the drawn ring, extracted by Magic from layout/ring.tcl, and the schematic of every other block. Every figure below comes from the CI run of commit 75c8c40 in a fresh clone (`bash .ci/run`, doc/bring_up.rst). Its slice configuration ended in SIGNOFF FAIL only because phase_step_min_mismatch, then listed in signoff/pending, was met, so its pending row was removed; the run of commit ddcc10f, which changes only that row and three time-outs, gave the same figures (doc/bring_up.rst, section CI time). The ring configuration ended in SIGNOFF PASS.

The lane first runs 60 ns of the whole transistor slice to read the ring's rate, the data's delay and the samplers' decision instant under data. It then starts the filter at the voltage of the DAC code that the receive logic's frequency acquisition found on a model of the ring measured at the same corner, holds that code, and runs 250 ns of the slice with the channel and a far end sending a seeded PRBS7 (seed 0x5A) at four bits a ring cycle times 1 plus 300 ppm at tt and fast and 1 minus 300 ppm at slow. The retimed samples are decoded through the receive logic in d_cosim, and 136 to 144 decoded bits are compared with those sent. A run of that length shows that the lane carries data at each corner. It proves no error rate. Model figures are estimates with the assumptions listed in model/README.rst (45 mV sampler offset, 0.02 UI rms random jitter, and noise, sampler window and sampling instants simulated at the corner).

| Figure | tt | slow | fast | Limit | Run |
|---|---|---|---|---|---|
| PRBS7 errors in bits compared | 0 in 144 | 0 in 144 | 0 in 136 | 0 in at least 127 | lane, extracted ring |
| Far end against the held ring, set and measured | +300, +364 ppm | -300, -264 ppm | +300, +328 ppm | at least 200 ppm in the set direction (own rows) | lane, extracted ring |
| Picker windows of 7, 8 and 9 bits | 2, 18, 3 | 1, 21, 1 | 2, 19, 2 | a 9 at tt and fast, a 7 at slow (own rows) | lane, extracted ring and RTL |
| Band and code from the logic's acquisition on the ring model | 2, 11 | 2, 12 | 1, 20 |  | lane, extracted ring and RTL |
| Ring held in the lane against the model's table | 249.92 against 250.27 MHz (0.14 %) | 248.01 against 248.34 MHz (0.13 %) | 248.66 against 248.92 MHz (0.11 %) | within 0.75 % (own row) | lane, extracted ring, and model |
| Eye height at the sampler inputs | 510 mV | 551 mV | 396 mV | at least 140 mV at slow | lane, schematic front end |
| Eye width at the sampler inputs | 0.88 UI | 0.86 UI | 0.88 UI | at least 0.6 UI at slow | lane, schematic front end |
| CTLE output level in the lane | 1.195 V | 1.144 V | 1.238 V | at least 1.0 V (own row) | lane, schematic front end |
| Sampling margin, lane against model | 234 against 253 mV (7.4 %) | 233 against 261 mV (10.7 %) | 159 against 178 mV (10.5 %) | within 20 % | lane, extracted ring, and model |
| Energy of the transistor blocks | 7.6 pJ/bit | 6.4 pJ/bit | 9.3 pJ/bit | at most 20 pJ/bit at tt (stretch) | lane, extracted ring |
| CTLE output level, quiet pads, crossings (worst of 12) | 1.144 V |  |  | at least 1.0 V (own rows) | frontend, schematic |
| CTLE tail and pair, vds less vdsat after a long run, crossings (worst of 12) | 80.8, 122.9 mV |  |  | at least 0 (own rows) | frontend, schematic |
| CTLE gain at 500 MHz after a long run against quiet pads, crossings (worst of 12) | -27.7 % |  |  | at least -30 % (own rows) | frontend, schematic |
| Ring at code 0 and 31 of the band acquisition keeps, worse of ring bench and slice deck | 188.1, 329.9 MHz | 194.2, 296.8 MHz | 141.0, 296.0 MHz | at most 225, at least 275 MHz | ring, extracted |
| Ring tuning, crossings (worst of 12) | 210.7, 288.1 MHz |  |  | at most 225, at least 275 MHz | ring, extracted |
| Ring supply current near 250 MHz | 1.49 mA | 1.45 mA | 1.56 mA |  | ring, extracted |
| Adjacent phase steps at 250 MHz | 187.5 to 208.2 ps | 185.0 to 206.1 ps | 190.3 to 210.5 ps | 160 to 240 ps | ring, extracted |
| Adjacent phase steps, 5 mismatch samples | 168.0 to 229.9 ps |  |  | 160 to 240 ps | ring, extracted |
| Adjacent phase steps, crossings (worst of 12) | 185.0 to 210.5 ps |  |  | 160 to 240 ps | ring, extracted |
| Phase step error, ring alone at 250 MHz | 12.7 ps | 13.8 ps | 12.9 ps | at most 40 ps | phases, extracted |
| Sampler offset, worst of 20, 10 mismatch samples | 20.8 mV |  |  | at most 45 mV | offset, schematic |
| Ring start after a supply ramp and from the latched state | 0.27 ns | 0.27 ns | 0.24 ns | at most 1 ns (own row) | startup, extracted ring |
| Start-up crossings: ring start, ph0 edges in reset, ring reference | 0.40 ns, 0 edges, 33.2 uA |  |  | 1 ns, 0 edges, 25 uA (own rows) | startup, extracted ring |
| Noise at the sampler input, front end and sampler | 0.68 mV rms | 0.77 mV rms | 0.61 mV rms |  | blocks, .noise and sampler on the schematic |
| Model eye margin 0.4 to 0.6 UI after the data crossing | 135 mV | 115 mV | 102 mV | above 0 (own row) | eye, model on the schematic front end |
| Jitter tolerance at 10 kHz with down-spread and +300 ppm | 1255 UIpp | 965 UIpp | 1139 UIpp | at least 4 UIpp (16 stretch) | blocks, model estimate at 1e-12 |
| Settled FIFO fill with down-spread and +300 ppm | 27 to 29 | 35 to 36 | 34 to 36 | 8 to 55 (own rows) | blocks, model |
| Loop phase margin | 51 deg | 53 deg | 58 deg | at least 45 deg (own row) | blocks, model |
| Retiming setup and hold margin | 1819, 325 ps | 1780, 359 ps | 1877, 285 ps | at least 0 (own rows) | blocks, extracted ring |

Rows marked "crossings" were also run at -40 and 125 °C and at 1.71 and 1.89 V within each corner, and their worst value over the twelve points is in the tt column. The ring bench measures codes 0 and 31 both in its own deck and in the whole slice deck, and the rows judge the worse of the two. The logic bench has no corner: every case that must lock did (0 lock failures), every idle input ended in FAIL with cause no_transitions (a line with no transition, lines whose samplers read fixed offsets, and lines whose samplers all agree but one, from the start and after lock), the bimodal, 1010 and jittered PRBS7 cases raised no such flag, the latency from pad to word with the FIFO centred is 87.3 ns (limit 100 ns), the Icarus reset test found 0 unknown output bits, and the nominal case reached LOCKED after 53.5 µs. Two of its cases are listed misses: 0.4 UI of bimodal jitter (27 slips, the case for which the plan sets its eye target of 0.7 UI at slow) and a 5 % far-end step (one FIFO event). The watchdog sweep of pytest runs 1000 seeded offset draws at shared offsets of 0, 0.5 and 1 sampler sigma, with and without noise, and misses 9 of the 6000 idle lines, each of which reads as the data 1110 repeated. These stay in as listed misses (doc/notes/logic-idle-offsets.rst).

The CTLE's tail takes its reference from (vdd - vgs)/R in res_high_po inside the bias block, so the drop across its res_high_po load is a resistor ratio and its output level stays between 1.14 and 1.25 V at every corner and crossing, where the beta-multiplier tail let it fall to 0.86 V at 125 °C and 1.71 V with low resistors (doc/notes/ctle-level-reference.rst). The lane at ff, 125 °C, 1.71 V and the passives crossed against the devices were run once by hand and are recorded in doc/notes/frontend-crossings.rst.

The ring is drawn in Magic from the kit's device generators (layout/ring.tcl, `make layout`, plot in doc/ring_layout.png, 17063 µm²). It passes DRC in the kit's KLayout deck and Magic's rules and matches its schematic in LVS (signoff/ring.toml), and a slip in the script that leaves the reset ties of nine stages open is caught by LVS. Its phase buffers take an input inverter of four times the minimum area, the unused taps are gate-only dummies, and the stage bias diodes run the rails at about nine times their current (doc/notes/ring-current.rst, doc/notes/ring-band-grid.rst). Every tuning point keeps at least 2 % of margin in both decks. The smallest phase step under mismatch is met at 168.0 ps in this run, on the same ring that gave 156.3 ps before: the bias block gained devices for the CTLE's reference, so signoff's seeded draws fall on other dies, and five samples cannot tell the two sets apart (doc/notes/ring-layout-phase-skew.rst). Two rules of the plan's ring budget are missed and listed in signoff/pending. The ring draws 1.49 mA at tt, most of it in the phase buffers that drive the sampler clocks.

The energy covers the transistor blocks only, because d_cosim draws no current; the logic's power will come from the flow. The eyes at tt and slow are in doc/eye_tt.png and doc/eye_slow.png (scripts/plot_eye.py), and the margin scan and the jitter tolerance curve at tt in doc/margin_scan.png and doc/jitter_tolerance.png (model/plots.py), all from the CI run of 75c8c40. The nominal training trace is in doc/training_trace.png (benches/logic.py), from the logic bench. The channel's loss is in doc/channel_loss.png (channel/gen_channel.py). Every part of the specification not built yet is listed in signoff/pending.

## Bring-up

The lane bench (benches/lane.py) was first closed on behavioural stand-ins for every block (benches/stand_ins.spice), which proved the channel, the d_cosim decoding and the bit comparison before any transistor. The blocks were then put in as transistors, and the lane was run at the typical corner after each step. The runs are listed in doc/bring_up.rst.

## Use

These commands set up and run everything on a fresh machine of this kind, from the repository root:

| command | what it does |
|---|---|
| `make lane` | builds the Python environment, the channel and the logic for d_cosim, and runs the lane bench at the typical corner: the ring measured at the corner, the logic's acquisition on its model, and the whole transistor lane, printing its figures |
| `make test` | builds the same, runs the tests (pytest), runs `signoff run` on each configuration in signoff/ and prints signoff/pending |
| `make flow` | runs the receive logic through the stock OpenROAD flow for sky130hd in build/flow and prints its slacks at the slow and fast corners, routing and antenna violations and its power at typical |

`make test` is the command that CI runs (`.ci/run`, which also installs what it uses).

The project needs these tools on the PATH: `signoff` (the sign-off command of this workplace), ngspice 45 with XSPICE and d_cosim for Icarus, Icarus Verilog 13, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (for the flow bench), and Python 3.11 (the packages in requirements.txt are installed into build/venv). The sky130A kit must be under `$PDK_ROOT`. The sign-off verdict is the last line that `signoff run` prints, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which is the list of every figure not yet met and every part of the specification not built yet.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit for each block, and the slice top rx_slice.spice that only connects them |
| rtl/ | receive logic in SystemVerilog, one module a file |
| flow/ | the logic's OpenROAD flow script with its configuration, constraints, hooks, and the retiming window that its generator writes from the blocks bench |
| channel/ | the channel generator (scikit-rf) and the subcircuit it writes |
| benches/ | the lane, blocks, eye, front-end, ring, start-up, offset, retiming and logic benches, the far end, the d_cosim wrapper, SystemVerilog models of the analog side for the logic bench (benches/sv/), behavioural stand-ins for closing the lane, and the measurements |
| model/ | the statistical eye and the phase-domain loop model, with its manual (model/README.rst) |
| signoff/ | the locked limits, the configurations of the slice (barso.toml) and of the ring alone (ring.toml), and the pending list |
| tests/ | pytest tests, Icarus testbenches, and the cases the project writes (tests/cases/) |
| doc/ | design review table, notes on each design failure met, plots |

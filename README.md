# BARSO receiver slice

BARSO is a 1.0 Gb/s NRZ receiver slice on SKY130 (sky130A) for a host-link port. It takes a differential pad pair through a 100 Ω termination and a one-stage CTLE to twenty StrongARM samplers, each clocked by one phase of a 20-phase, 250 MHz current-starved ring, so every bit is sampled five times. A bank of twenty latches retimes the samples, and the receive logic finds the transition phase in each 8 UI window, picks the bits, and writes them into an elastic FIFO that delivers 8-bit words at 125 MHz. The FIFO fill steers the ring through a 5-bit DAC and an RC filter of about 300 ns (semi-blind oversampling clock and data recovery), after the logic has chosen the ring's band and DAC code by counting ring cycles against a reference clock.

```
 far end --- channel ---+ padp/padn
                        |
                      term --- ctle ---+--- sampler x20 (clk = ph[k]) --- retimer --- s[19:0] ---> logic (ckl)
                                       |                                     ^ cka, ckb (taps of ph9, ph19)
  bias ---> ictle, idac, iring         |                                     |
                                     ring (10 stages, ph[19:0], cka, ckb, ckl) <--- vctrl --- filter <--- dac <--- dac_code[4:0]
                                       ^ band[1:0], rst
  logic: capture, 1:2 deserialiser -> fine phase -> down-sampler -> elastic FIFO -> word[7:0] at 125 MHz
         frequency acquisition (ref_clk), FIFO-to-DAC loop, training, watchdog -> band[1:0], dac_code[4:0], rst
```

## Results

The table gives the headline figures of the CI run of commit c5a8aa5 in a fresh clone at the three locked corners (tt, slow: ss at 125 °C and 1.71 V with high passives, fast: ff at -40 °C and 1.89 V with low passives). In the source column, extracted means the ring is its Magic extraction and every other block its schematic, and model means an estimate of the lane model built from block simulations at the same corner. The datasheet (BARSO receiver slice) gives every figure with its bench, and the crossings of temperature and supply.

| Figure | tt | slow | fast | Limit | Source, bench |
|---|---|---|---|---|---|
| PRBS7 errors in bits compared | 0 in 160 | 0 in 160 | 0 in 152 | 0 in at least 127 | extracted, lane |
| Eye at the sampler inputs | 510 mV, 0.88 UI | 551 mV, 0.86 UI | 396 mV, 0.88 UI | 140 mV, 0.6 UI at slow | extracted, lane |
| Ring at codes 0 and 31 of the kept band | 188.1 to 329.9 MHz | 194.2 to 296.8 MHz | 141.0 to 296.0 MHz | at most 225, at least 275 MHz | extracted, ring |
| Adjacent phase steps at 250 MHz | 187.8 to 208.0 ps | 185.0 to 206.1 ps | 190.7 to 210.5 ps | 160 to 240 ps | extracted, ring |
| Adjacent phase steps, 5 mismatch samples | 167.8 to 229.9 ps | | | 160 to 240 ps | extracted, ring |
| Sampler offset, worst of 20, 10 mismatch samples | 20.8 mV | | | at most 45 mV | schematic, offset |
| Jitter tolerance at 10 kHz, down-spread and +300 ppm | 1255 UIpp | 965 UIpp | 1110 UIpp | at least 4 UIpp | model, blocks (1e-12 estimate, 0.02 UI rms random jitter) |
| Latency from pad to word, FIFO centred | 97.4 ns | | | at most 100 ns | RTL on the model, logic |
| Energy of the lane's transistor blocks | 7.63 pJ/bit | 6.41 pJ/bit | 9.26 pJ/bit | 20 pJ/bit at tt (stretch) | extracted, lane |
| Energy of the receive logic at typical | 14.8 pJ/bit (14.8 mW) | | | 10 mW (own row) | routed logic, flow |
| Setup and hold slack, flow's slow corner | setup +0.013 ns, hold +0.29 ns | | | at least 0 | routed logic, flow |
| Setup and hold slack, flow's fast corner | setup +0.66 ns, hold +0.09 ns | | | at least 0 | routed logic, flow |

A transistor run of under 200 bits shows that the lane carries data and proves no error rate. The logic's energy is the flow's power estimate at typical with the activity of the logic bench's nominal case, and the slice takes the sum of the two energies at tt, 22.4 pJ/bit. The rows not met are listed under Use.

## Training

The receive logic (rtl/rx_top.sv) trains the slice from power-on. The ring's reset pulse, the frequency search and the release of the rest of the logic are sequenced on the 25 MHz reference clock, because the reset stops the ring and with it ckl, the clock of everything else. During the search only the ring counter runs on ckl, and every other ckl register is held in reset, because the search runs the ring at band mids above the frequency at which the logic is timed. The counter hands its counts to the reference domain, where the search measures the mid code of each band from the slowest upwards over 128 reference cycles, keeps the first band above 250 MHz or the one below it, whichever lies nearer in ratio, and searches the code to the nearest. The FIFO loop then takes over (TRACK), its correction, clamped to 3 codes either side of the base code, is folded into the base code as the FIFO is centred (CENTRE), and the PRBS7 checker confirms lock (PRBS_LOCK, then LOCKED). A transition watchdog runs in every state after acquisition, and every step has a time-out, so training ends in LOCKED or in FAIL with a cause.

The ring counter goes on counting in every state as a frequency monitor. A count above 344 MHz over a window of 16 reference cycles holds the ckl logic in reset and ends training in FAIL with cause ring_fast, whatever took the ring there (a band or code override, a drift, a runaway loop). The limit and the flow's ckl period of 2.90 ns come from a ring table recorded from the ring bench's 20 points (flow/ring_table.csv, flow/ring_limit.py), and the highest frequency that any state of the logic allows is held below the limit by the ring bench's row ring_bound.

The ports of the slice and of the logic, the operating conditions and every result are in the datasheet (BARSO receiver slice). Enable, restart, the loop's shift, band and code overrides and the training's status are reached through an 8-bit register port on the reference clock, which keeps working when the ring is dead (Register map).

The eyes at tt and slow are in doc/eye_tt.png and doc/eye_slow.png (scripts/plot_eye.py), and the margin scan and the jitter tolerance curve at tt in doc/margin_scan.png and doc/jitter_tolerance.png (model/plots.py), all from the CI run of 75c8c40, whose figures the run of ddcc10f repeated. The nominal training trace is in doc/training_trace.png (benches/logic.py), from the logic bench of the CI run of 2d15ba9. The channel's loss is in doc/channel_loss.png (channel/gen_channel.py), and the ring's layout in doc/ring_layout.png (layout/render.py).

## Use

Two commands run the project from the repository root.

| Command | What it does |
|---|---|
| `make lane` | builds the Python environment in build/venv from requirements.txt, the RTL for d_cosim (build/rtl/rx_cosim.vvp), the channel (build/channel/channel.spice) and the ring's layout (build/layout/ring.gds, drawn again on every call), then runs the lane bench at tt through `signoff sim`. The bench measures the ring at the corner, runs the logic's acquisition on its model and simulates the whole transistor lane, prints its figures and leaves its runs in build/signoff/barso.sim.lane/. The bench first reads the ring from a 60 ns probe and sets the far end from a trial of the whole record, and the lane run at tt took 24 minutes in the CI run of c5a8aa5. |
| `bash .ci/run` | the CI command. It installs make and python3-venv with apt-get, checks that ngspice, iverilog, vvp, magic, netgen, klayout, yosys, openroad and signoff are on the PATH, and runs `make test`. That builds the same as `make lane`, then runs pytest and `signoff run` on each configuration in signoff/ at once, prints their logs and signoff/pending, and fails if pytest or any configuration fails. It took 36.1 minutes and 4.55 CPU hours on 8 cores for commit c5a8aa5, with about two minutes of other work beside it, above the 30 minutes aimed at, against 24.8 minutes and 3.02 CPU hours for commit 0e3bee1 (Lane bring-up, section CI time). |
| `make flow` | runs the receive logic through the stock OpenROAD flow for sky130hd in build/flow and prints its slacks at the slow and fast corners, routing and antenna violations and its power at typical |

On a fresh machine `bash .ci/run` does all of its own set-up, but it needs root and a package mirror for apt-get. `make lane` installs no system package, so make and python3-venv must be installed first (running `bash .ci/run` once does it).

The project needs these tools on the PATH: `signoff` (the project's sign-off tool), ngspice 45 with XSPICE and d_cosim for Icarus, Icarus Verilog 13 (iverilog and vvp), Magic 8.3, netgen 1.5, KLayout 0.30, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (for the flow bench) and Python 3.11 with venv. The packages in requirements.txt are installed into build/venv. The sky130A kit must be under `$PDK_ROOT`.

The sign-off verdict of a configuration is the last line that `signoff run` prints, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in signoff/pending, and it exits 0. SIGNOFF FAIL exits 1. A key of the form NAME:CHECK:ITEM in signoff/pending names an item that signoff judges and that fails for the reason given, and a key without a colon is the project's own, for a part of the specification not built yet or a rule of the plan that is not met. The rows pending at this commit are these.

| Row | Meaning |
|---|---|
| barso:spec:logic_power | the logic's power at typical with the logic bench's activity, 14.8 mW in the CI run of c5a8aa5 against the 10 mW of its row, out of reach after three recorded attempts (note "Power of the receive logic", section Attempts) |
| ci_time | the whole CI run within 30 minutes on 8 cores, 36.1 minutes and 4.55 CPU hours in a fresh clone of c5a8aa5 (Lane bring-up, section CI time) |
| ring_band_budget | two rules of the plan's ring budget (f(31)/f(0) of the kept band at least 1.55, and at least 1.22 times the largest band step), out of reach after five recorded changes to the ring, with best figures of 1.53 and 1.14 (note "Ring band budget"). The tuning rows that these rules protect are met. |
| mode_1g25 | the 1.25 Gb/s mode with a second ring band and a 10-bit word, later work. Each of its locked rows is listed under its own key (barso:spec:..._1g25, ring:spec:phase_step_error_1g25) as not built, and energy_1g25 stands for its stretch row, which signoff prints as not measured |

## Bring-up

The lane bench (benches/lane.py) was first closed on behavioural stand-ins for every block (benches/stand_ins.spice), which proved the channel, the d_cosim decoding and the bit comparison before any transistor. The blocks were then put in as transistors, and the lane was run at the typical corner after each step. The runs are listed in Lane bring-up.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit for each block, and the slice top rx_slice.spice that only connects them |
| rtl/ | receive logic in SystemVerilog, one module a file |
| flow/ | the logic's OpenROAD flow script with its configuration, constraints, hooks, and the retiming window that its generator writes from the blocks bench |
| channel/ | the channel generator (scikit-rf) and the subcircuit it writes |
| benches/ | the lane, blocks, eye, front-end, ring, start-up, offset, retiming and logic benches, the far end, the d_cosim wrapper, SystemVerilog models of the analog side for the logic bench (benches/sv/), behavioural stand-ins for closing the lane, and the measurements |
| model/ | the statistical eye and the phase-domain loop model, with its manual (Lane model) |
| signoff/ | the locked limits, the configurations of the slice (barso.toml) and of the ring alone (ring.toml), and the pending list |
| tests/ | pytest tests, Icarus testbenches, and the cases the project writes (tests/cases/) |
| doc/ | the datasheet, the register map, the design review, Lane bring-up, Spread-spectrum sweeps, a note on each design failure met (doc/notes/), and plots |

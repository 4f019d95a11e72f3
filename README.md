# BARSO receiver slice

BARSO is a 1.0 Gb/s NRZ receiver slice on SKY130 (sky130A) for a host-link port. It takes a differential pad pair through a 100 Ω termination and a one-stage CTLE to twenty StrongARM samplers, each clocked by one phase of a 20-phase, 250 MHz current-starved ring, so every bit is sampled five times. A bank of twenty latches retimes the samples, and the receive logic finds the transition phase in each 8 UI window, picks the bits, and writes them into an elastic FIFO that delivers 8-bit words at 125 MHz. The FIFO fill steers the ring through a 5-bit DAC and an RC filter of about 300 ns (semi-blind oversampling clock and data recovery).

```
 far end --- channel ---+ padp/padn
                        |
                      term --- ctle ---+--- sampler x20 (clk = ph[k]) --- retimer --- s[19:0] ---> logic (ckl)
                                       |                                     ^ cka, ckb (taps of ph9, ph19)
  bias ---> ictle, idac, iring         |                                     |
                                     ring (10 stages, ph[19:0], cka, ckb, ckl) <--- vctrl --- filter <--- dac <--- code[4:0]
                                       ^ band[1:0], rst
  logic: capture, 1:2 deserialiser -> fine phase -> down-sampler -> elastic FIFO -> word[7:0] at 125 MHz
```

## Results

Every figure below comes from one `signoff run signoff/barso.toml` on the schematic (no block is drawn yet), with the far end at 0 ppm and a seeded PRBS7 (seed 0x5A). The lane runs 250 ns of the whole transistor slice with the channel, decodes the retimed samples through the receive logic in d_cosim, and compares 144 decoded bits with those sent. A run of 144 bits shows that the lane carries data at each corner; it proves no error rate.

| Figure | tt | slow | fast | Limit | Run |
|---|---|---|---|---|---|
| PRBS7 errors in bits compared | 0 in 144 | 0 in 144 | 0 in 144 | 0 in at least 127 | lane, schematic |
| Eye height at the sampler inputs | 491 mV | 573 mV | 360 mV | at least 140 mV at slow | lane, schematic |
| Eye width at the sampler inputs | 0.88 UI | 0.87 UI | 0.87 UI | at least 0.6 UI at slow | lane, schematic |
| Energy of the transistor blocks | 6.3 pJ/bit | 6.1 pJ/bit | 6.8 pJ/bit | at most 20 pJ/bit at tt (stretch) | lane, schematic |
| Ring band and code found for 250 MHz | 2, 19 (248.4 MHz) | 2, 18 (251.4 MHz) | 3, 15 (250.5 MHz) | | lane ring search, schematic |
| Sampler clock steps seen in the lane | 200.2 to 202.3 ps | 198.2 to 199.5 ps | 198.2 to 200.9 ps | 160 to 240 ps (ring bench not built) | lane, schematic |
| Ring start from its latched state | 0.21 ns | 3.30 ns | 0.19 ns | at most 5 ns (own row) | startup, schematic |

The energy covers the transistor blocks only, because d_cosim draws no current; the logic's power will come from the flow. The band and code come from a search with short ring runs at the corner, not yet from the training logic. The eyes at tt and slow are in doc/eye_tt.png and doc/eye_slow.png (made by scripts/plot_eye.py from the same runs), and the channel's loss is in doc/channel_loss.png (made by channel/gen_channel.py). Every other row of the specification is open and listed in signoff/pending.

## Bring-up

The lane bench (benches/lane.py) was first closed on behavioural stand-ins for every block (benches/stand_ins.spice), which proved the channel, the d_cosim decoding and the bit comparison before any transistor. The blocks were then put in as transistors, and the lane was run at the typical corner after each step. The runs are listed in doc/bring_up.rst.

## Use

Two commands set up and run everything on a fresh machine of this kind, from the repository root:

| command | what it does |
|---|---|
| `make lane` | builds the Python environment, the channel and the logic for d_cosim, and runs the whole transistor lane at the typical corner, printing its figures |
| `make test` | builds the same, runs the tests (pytest), runs `signoff run` on each configuration in signoff/ and prints signoff/pending |

`make test` is the command that CI runs (`.ci/run`, which also installs what it uses).

The project needs these tools on the PATH: `signoff` (the sign-off command of this workplace), ngspice 45 with XSPICE and d_cosim for Icarus, Icarus Verilog 13, and Python 3.11 (the packages in requirements.txt are installed into build/venv). The sky130A kit must be under `$PDK_ROOT`. The sign-off verdict is the last line that `signoff run` prints, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which is the list of every figure not yet met and every part of the specification not built yet.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit for each block, and the slice top rx_slice.spice that only connects them |
| rtl/ | receive logic in SystemVerilog, one module a file |
| channel/ | the channel generator (scikit-rf) and the subcircuit it writes |
| benches/ | the lane and blocks bench, the far end, the d_cosim wrapper, behavioural stand-ins for closing the bench, and the measurements |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | pytest tests, Icarus testbenches, and the cases the project writes (tests/cases/) |
| doc/ | design review table, notes on each design failure met, plots |

Lane figures at a finer step
============================

The lane runs with its step capped at 20 ps and reltol 3e-3, with KLU. About three quarters of its steps sit at the cap, so an 80 ps far-end edge gets four points, each sampler kick two or three, and a decision instant of about 40 ps is read on that grid. The lane was therefore run once more at tt with the step capped at 5 ps and reltol 1e-3, and every figure was compared with the lane's own. The accuracy run is `make lane-accuracy`, which runs `signoff sim signoff/barso.toml lane --corner tt` with the vars lane_step_ps and lane_reltol set to 5 and 1e-3 and leaves its runs in build/signoff/barso.sim.lane_accuracy. It applies to the probe and the lane decks. The ring points and the pulse run, which set the band, the code and the model, keep their own settings, so both runs hold the same band and code. CI does not run it.

Both runs are on the extracted ring and the schematic of every other block, with the far end set from a 200 ns probe read from 120 ns on (the bench as it stood before the trial run, note "Far end placed against the ring's decision instants"). Run A is the lane's own settings and run B the accuracy run. Run A took 22.2 minutes and run B 46.5 minutes of one core, and run B's lane record holds 56897 time points against 15311.

======================================  ===================  ===================  =====================
Figure                                  Run A, 20 ps, 3e-3   Run B, 5 ps, 1e-3    B less A
======================================  ===================  ===================  =====================
PRBS7 errors in bits compared           0 in 168             0 in 168             none
Picker windows of 7, 8 and 9 bits       2, 21, 3             2, 21, 3             none
Eye height at the sampler inputs        509.69 mV            509.79 mV            +0.10 mV
Eye width at the sampler inputs         0.88 UI              0.88 UI              none
Sampling margin, lane against model     234.44, 253.15 mV    234.56, 253.11 mV    +0.12 mV in the lane
Margin error                            7.39 %               7.33 %               -0.06 points
Decision instant under data (probe)     39.8 ps              49.0 ps              +9.2 ps
Worst decision time, clock to output    274.3 ps (s12)       300.1 ps (s2)        +25.8 ps
Median decision time in the lane        215.1 ps             214.1 ps             -1.0 ps
Setup and hold of s[19:0] at ckl        946.7, 897.7 ps      948.7, 897.5 ps      +2.0, -0.2 ps
Adjacent phase steps                    185.5 to 208.7 ps    185.3 to 207.8 ps    -0.2 to -0.9 ps
Ring held in the lane                   249.917 MHz          250.116 MHz          +0.080 %
Ring against the model's table          0.140 %              0.061 %              -0.079 points
Far end against the lane's ring         +395.1 ppm           +301.0 ppm           -94 ppm
Ring drift, 20 to 60 ns against the end -204 ppm             -107 ppm             +97 ppm
CTLE output level                       1.1950 V             1.1950 V             none
Total current of the blocks             4.2384 mA            4.2387 mA            +0.0003 mA
Energy of the transistor blocks         7.6292 pJ/bit        7.6297 pJ/bit        +0.0005 pJ/bit
======================================  ===================  ===================  =====================

The errors, the picker's windows, the eye, the margin and its agreement with the model, the CTLE level, the retiming margins at the capture edge and the energy hold to within 0.2 mV, 2 ps and 0.01 % at the lane's own settings. Each block's current agreed within 0.6 %, the retimer's being the largest difference (0.0551 against 0.0548 mA).

Three figures move. The decision instant under data is 9 ps later at the finer step, because at 20 ps an instant about 40 ps after the clock edge is resolved only to about one step. The far end is placed against this instant, with 0.035 UI of drift either side, so the picker's windows came out the same. The worst decision time is one near-metastable event and falls on another sampler in each run, while the median and the 90th percentile (223.2 and 222.5 ps) agree within 1 ps. Its row allows 2000 ps, so the lane's figure serves that row, but the worst to a few tens of picoseconds is not a figure of the 20 ps step.

The ring moves most. At 5 ps it runs 0.080 % faster, as the ring table found at 10 ps (note "Ring table and the transient step"), and its rate held within 2 ppm in 40 ns windows from 70 ns to the end. At 20 ps it fell by about 110 ppm as the data crossings moved onto the sampler clock edges. The drift in the table is read from 20 ns, where the ring is still settling from its release at both steps, and the bench now reads it from 40 ns. From there the trial of the present bench gave -3 ppm at 5 ps and -95 ppm at 20 ps, and the lane at tt gave -91 ppm. The lane's offset and drift figures at its own step are therefore figures of the simulator's grid, and the far end is now set from a trial run at the lane's own step for that reason (note "Far end placed against the ring's decision instants"). No row holds the drift, because no limit follows from the circuit for an error of the grid.

The accuracy run of the present bench, with its trial run, was stopped by the lane's time-out of the time (60 minutes) during its lane, so `make lane-accuracy` now runs the lane under a configuration in build/ that includes the slice's and doubles its time-outs (patience = 2). Its trial was complete, and against the trial of the lane at tt at its own settings it gave 0 errors in 168 bits in both, eye heights of 509.33 and 509.42 mV, setup and hold at the capture edge of 948.9 and 897.5 ps against 946.4 and 897.6 ps, worst decision times of 298.4 and 292.1 ps, and 7.629 pJ/bit in both.

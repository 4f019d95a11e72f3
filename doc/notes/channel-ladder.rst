Channel ladder: matched loss sections between T lines
=====================================================

The first try at the channel put the line's own series skin impedance and shunt dielectric admittance in lumped sections between lossless T lines, as a plain RLGC ladder with the delay taken out. That failed. The lumped series resistance of each section reflects (about R / 2 Z0, 0.1 to 0.2 per section at 500 MHz in the 3 m cable), and sections spaced 1.5 to 3 ns apart along the T lines act as a periodic structure with stop bands from a few hundred MHz up. With 8 sections in the cable the ladder was more than 3 dB off the distributed line below 500 MHz, and it took about 32 sections to come within 0.3 dB, which is the long ladder the T lines were meant to avoid.

``channel/gen_channel.py`` now splits the loss evenly between the series and the shunt arm of each section (Heaviside's distortionless condition). The loss exponent of each segment, Lam = Z0 (gamma length - j w tau), less the DC resistance, is fitted by 8 parallel R-L branches (corners 1 MHz to 100 GHz, fitted from 3 MHz to 10 GHz). The series arms carry those branches; the shunt arm carries their dual, series R-C branches with R' = Z0^2 / R and C' = L / Z0^2. A section is then matched to Z0 up to third order in its loss, and 6 + 2 + 1 symmetric T sections follow the scikit-rf lines within 0.06 dB from 20 to 500 MHz and 0.35 dB up to 1 GHz. Below about 20 MHz the ladder is up to 0.3 dB less lossy than the lines, because a matched ladder cannot show the mismatch of a real line whose resistance is no longer small against its reactance there. Only the small DC resistance sits in series alone, so the channel passes DC and has no leakage to ground.

Two things learnt on the way. Pruning Foster branches by their resistance dropped the low-corner branches, whose small R comes with the large L that carries the low-frequency loss, and moved the loss at 500 MHz by 0.6 dB: the pulse test caught it. And ngspice skips an element line it cannot read with only a warning and still exits 0, so the test runner treats any warning in the log as a failure.

With ``rel=10`` the T lines set no breakpoints and do not limit the time step, so a bench must bound it: the pulse response stays within 0.3 % of the FFT reference at a 20 ps maximum step, and drifts to 0.8 % at 50 ps.

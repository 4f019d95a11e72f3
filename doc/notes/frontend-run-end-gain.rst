Front-end bench and the gain at the end of a long run
=====================================================

The front-end bench (benches/frontend.py) places two copies of term, CTLE and bias, each CTLE loaded by the 20 samplers with half their clocks high, and drives their pads from sources with the far end's 50 ohm and 80 ps edges. One copy gets the far end's swing (0.4 V of pad difference), the other 1/40 of it. The pattern is a run of ones followed by 1010 data, and the operating point is the state at the end of the run. The bench prints these figures.

======================  ======  =====================================================================
Figure                  Unit    Meaning
======================  ======  =====================================================================
output_level_v          V       output common mode of the small copy at its operating point
ctle_current_ua         uA      the CTLE's supply current in the small copy
gain_small              none    gain at 500 MHz from pad difference to output difference, small copy
gain_run_end            none    the same in the large copy, at the end of the long run
gain_change_pct         %       gain_run_end over gain_small, less one
toggle_gain_small       none    500 MHz tone of the output over that of the pads, small copy
toggle_gain_large       none    the same in the large copy
toggle_change_pct       %       toggle_gain_large over toggle_gain_small, less one
pair_margin_mv          mV      vds less vdsat of the worse input device at the end of the run
tail_margin_mv          mV      vds less vdsat of the worse tail at the end of the run
======================  ======  =====================================================================

The two toggle figures are read over the first two periods of the 1010 data after the run, by a least-squares fit of an offset, a slope and the 500 MHz tone. The saturation margins use vdsat as the BSIM4 model reports it. A point costs about 25 CPU seconds under signoff.

The first large-signal figure was the toggle figure alone, with the far end's full swing toggling at the pads. It did not tell a pair in triode from a sound one. It read -48 % at tt and -34 % at ff, 125 C, 1.71 V, where the input device was 83 mV into triode, because a 0.8 V step of pad difference steers all the tail current to one side at every corner, so the figure measures the tail current against the swing. In the lane the channel takes most of a 500 MHz toggle off before the pads. The row therefore reads the gain at 500 MHz at the end of the run, which is what the next transition sees. On the beta-multiplier tail it gave -17.9 % at tt and -43.7 % at ff, 125 C, 1.71 V, the pair 83 mV and the tail 18 mV into triode. The toggle figures are still printed.

The row on the run-end gain allows -30 %. A saturated pair loses part of its gain at the end of a run because the run steers current to one side (-16 % at tt and -28 % at slow with the present tail), while a device in triode or a starved pair lost 34 to 45 % (slow, ss at -40 C and 1.71 V, and ff at 125 C and 1.71 V with the beta-multiplier tail).

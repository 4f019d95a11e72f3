First half-window on a gated ckl
================================

The deserialiser's first half-window (``early``, 20 registers on ckl) is read
only by the 125 MHz edge after it, so it was clocked through a kit clock gate
on the ckl edges that the 125 MHz gate stops (enable ``!half_enable``). The
rx_logic equivalence testbench found no difference on any port, and the
estimate put the saving at about 0.1 mW.

In the flow run (run a3 in Power of the receive logic, section Attempts) the
routed design missed hold at both corners:

==================  ==============  ==============
Figure              Run a2b         Run a3
==================  ==============  ==============
clk_half latency    2.55 ns         4.37 ns
ckl latency         0.52 ns         0.70 ns
hold, slow          +0.25 ns        -0.54 ns
hold, fast          +0.04 ns        -0.28 ns
logic_power_mw      20.25           20.64
==================  ==============  ==============

Cause
-----

The tree builder takes each clock gate on ckl for a macro sink. With two of
them (the 125 MHz gate and the new one) it built a tree of its own for the
gates ("ckl" for macros, 2 sinks, in the clock tree log), and the 125 MHz
domain's latency after the tree was 1.8 ns longer than in run a2b. The
paths from the first half-window and the capture registers into the window
then need about 3 ns of hold delay, and the delay cells that the post-CTS hook
places at slow stop where the setup at slow runs out (window[2] took two
dlygate4sd3 cells and still missed by 0.54 ns). The later 125 MHz clock also
took the output path of ``dac_code`` past its budget by 0.88 ns, and the added
buffers and delay cells cost more than the gate saved.

Fix
---

The first half-window is clocked on every ckl edge again. The 125 MHz gate
stays the only clock gate on ckl, because the capture window around the ckl
port's edge leaves no room for a later 125 MHz tree.

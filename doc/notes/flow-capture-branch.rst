Capture registers on a branch of their own
==========================================

The samples s[19:0] hold for 0.81 ns after the ckl port's edge at the worst
corner (flow/retiming_window.tcl), while the clock tree reached the capture
registers about 1.3 ns after the port at slow. Hold repair only resized the
input buffers and left hold_slack_slow at -0.10 ns (run flow_f).

A buffer inserted before the clock tree step, with every sink of ckl but the
capture registers moved behind it, stopped the tree builder from building
ckl at all. TritonCTS skips a clock net that already holds a buffer (CTS-0105
on both nets), so ckl's registers were driven straight from the port and the
125 MHz tree ended 4.5 ns after it (build/try_a, clock tree step only).

The branch is therefore made after the tree, in the flow's POST_CTS_TCL hook.
The capture registers leave their leaves of ckl's tree for one clkbuf_16 on
the port's own net, placed at their centroid, and leaf buffers left with no
sink are removed. Their latency at slow fell to 0.35 ns, and the hold slack
of s[19:0] after the tree to +0.87 ns at slow (build/try_a, clock tree step,
estimated wires). In the routed design of run flow_i the latency is 0.23 ns
and the hold slack +0.94 ns at slow, with extracted wires.

``insert_buffer`` of OpenROAD 26Q2 crashes with signal 11 in
``dbBlock::makeNewName`` when it is given no ``-buffer_name``, so every call
in the flow names its buffer and net.

Icarus slows on functions called every cycle
============================================

The first pipelined detector built its adders and compares from small
functions (full adders, a prefix adder, a prefix compare) called in always_comb
loops for every boundary and frame, some 250 calls a cycle. Icarus Verilog 13
then took about 15 s of CPU time for 20,000 windows, against 0.45 s for the
previous detector, which would have pushed the watchdog sweep and the logic
bench towards their time-outs. Calling the same functions from continuous
assignments still took 6.5 s.

The detector is now written with continuous assignments in generate loops and
with plain operators, and its count tree works on the five phases side by side
as 5-bit vectors. The same 20,000 windows take about 1 s.

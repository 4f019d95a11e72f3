Clock groups and a maximum delay
================================

A bound on the status snapshot's data paths was tried as a maximum delay on
top of the asynchronous clock groups. OpenSTA has no ``-datapath_only`` on
``set_max_delay`` (STA-0563), and with ``-ignore_clock_latency`` instead, the
path from ``heartbeat_count[5]`` to ``ring_control.heartbeat_sync[0]`` was
still not reported, because ``set_clock_groups -asynchronous`` cuts the path
and takes precedence over the maximum delay.

The constraints keep the asynchronous groups between ref_clk and the ckl
domains and set no maximum delay. The snapshot protocol bounds the skew
instead: the shadow register loads only after the request has passed a
two-flop synchroniser, at least one 40 ns reference period after the holding
register is loaded.

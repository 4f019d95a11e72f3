Flow run time
=============

The flow script on the receive logic took 10.1 minutes of wall time and
29 CPU minutes on this machine with NUM_CORES of 4, shared with other work,
and its largest process (detailed routing) peaked at 1.16 GB. The run is
build/flow, with the configuration of commit 2efba56. The flow bench runs
build/signoff/flow_run (commit 0768244) and build/signoff/flow_run2 (commit
9df0477, with the tie cell padding) took 10.5 and 12.0 minutes with peaks of
1.10 and 1.12 GB.

=========================  ==========  ===========  ===========
Step                       Wall, s     CPU, s       Peak, MB
=========================  ==========  ===========  ===========
synthesis                          15           15          124
floorplan                          11           14          176
placement                          36           67          298
clock tree                         23           39          232
global route and repair           123          366          384
detailed route                    355         1193         1131
fill, merge and report             19           21          422
timing, antennas, power            11           12
=========================  ==========  ===========  ===========

Detailed routing took most of the time. It ran twice, because check_antennas
found one violation after the first pass and a diode was placed before the
second. Repair after global routing spent 366 CPU seconds on setup paths it
could not close (see Timing repair on paths it cannot close and Logic timing at
the slow corner), and will take far less once the logic meets timing.

From its CPU time, the same run needs at least 15 minutes on a machine of two
cores, so the bench allows 45 minutes.

In the CI run of commit 396ba3c, with every timing change of the logic in
it, the flow bench took 19.1 minutes of wall time beside the other benches and
39 CPU minutes, 26 of them in detailed routing, with a peak of 1.16 GB. Its time-out is 60 minutes.

The flow now runs on three threads. On the merged logic of run flow_i (with
acquisition's search on the reference clock and the gated status and counting
registers), the flow bench took 28.4 minutes of wall time and 59.4 CPU minutes
with a peak of 1.23 GB, on this machine with other simulations running beside
it (load average 4 to 8). Taken as the quiet figure, 1.5 times it under CI's
load and three times that give the bench's time-out of 130 minutes.

The final run on the merged logic, flow_k, took 21.6 minutes of wall time and
52.4 CPU minutes with a peak of 1.16 GB.

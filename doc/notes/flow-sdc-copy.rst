Constraints read from the flow's copy
=====================================

The first run of the flow stopped at floorplan with "couldn't read file
.../results/sky130hd/barso/base/retiming_window.tcl". The stock flow copies
SDC_FILE to 1_2_yosys.sdc in its results folder and every later step reads
that copy, so a ``source`` relative to ``[info script]`` looks beside the copy
and not in flow/.

The constraints now source the generated retiming window through
``$::env(BARSO_ROOT)``, which the flow script sets to the project's root.

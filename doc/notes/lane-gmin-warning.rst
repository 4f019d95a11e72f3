Lane run voided by a gmin warning
=================================

Once warnings failed a lane run, the first CI run failed at the fast corner. The operating point of the ring search at band 3, code 16 did not converge by gmin stepping, and ngspice printed "Warning: Dynamic gmin stepping failed" before source stepping completed it. The run itself was sound. The log check now passes a failed gmin step, because an operating point that source stepping cannot find still ends in an error, and every other warning still fails the run.

Source stepping with the supply meters
--------------------------------------

Once each block's supply ran through its own zero-volt meter in the slice top, the lane at fast stopped in its first ring point (band 0, code 16, rst high). Gmin stepping and source stepping both failed, ngspice printed "Warning: source stepping failed", and its transient operating point then completed, as "Note: Transient op finished successfully" said. The same point had converged by source stepping without the meters, whose six branch currents change the path of each stepping method and not the solution. The log check now also passes that warning, but only when the two lines of a completed transient operating point follow it at once. Any other sequence still voids the run.

Lane run voided by a gmin warning
=================================

Once warnings failed a lane run, the first CI run failed at the fast corner. The operating point of the ring search at band 3, code 16 did not converge by gmin stepping, and ngspice printed "Warning: Dynamic gmin stepping failed" before source stepping completed it. The run itself was sound. The log check now passes a failed gmin step, because an operating point that source stepping cannot find still ends in an error, and every other warning still fails the run.

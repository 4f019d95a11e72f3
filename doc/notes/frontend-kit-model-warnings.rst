Kit model warnings void slice runs at slow and fast
===================================================

The retiming run of the slice at the slow corner stopped in its first ring search with ``Warning: Eta0 = -0.0286127 is negative``. The same deck at the fast corner stopped with ``Warning: A2 = 1.14778 is larger than 1``. The lane bench's log check treats every warning as fatal, and every deck of the whole slice goes through it.

These warnings come from the BSIM parameter check of the kit's binned models, before any analysis. A plain operating point of one sky130_fd_sc_hd__dlxtp_1 at ss and 125 C prints four Eta0 warnings for its 0.42 um devices (nshort_model.48). At the fast corner the slice printed 1037 warnings of four kinds: Eta0, Pdibl1 and Pdibl2 negative, and A2 larger than 1, the last from the DAC's PMOS (pshort_model.32) among others. The simulator clamps the parameter and goes on, and the same models serve every bench of the project.

No circuit change removes them, because the devices are the standard cell's own and the kit's. The log check of the lane bench has to accept exactly these four parameter-check warnings while still failing on any other warning. Until it does, the lane, blocks and retiming runs fail at the slow and fast corners. The retiming figures at slow and fast in the retiming note were taken with a check that skipped these four warnings and nothing else.

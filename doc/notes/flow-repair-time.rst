Timing repair on paths it cannot close
======================================

With the receive logic far from closing at the slow corner (see Logic timing at
the slow corner), the repair after global routing in a first run went through
more than 1800 iterations without moving the worst slack (-11.55 ns on
``freq_acq.lower_count``). The stock settings repair every violating endpoint
and then try a last pass on the rest.

The configuration sets TNS_END_PERCENT to 5 and SKIP_LAST_GASP to 1, so repair
works on the worst 5 % of endpoints and stops when they do not improve. A
logic that closes is repaired as before, because its violating endpoints are
few.

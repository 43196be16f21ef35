# Benches: timestep too small at the final time point

The whole-macro `sim` deck stopped with "Timestep too small" exactly at its
stop time (140 ns) when run with gear integration and a 20 ps step, at tt.

Cause: a simulator quirk at the last breakpoint of a gear run, not a circuit
fault (the same deck with a 25 ps step runs to the end with the same
currents, 538.9 uA against 538.9 uA).

Fix: the deck uses a 25 ps step. Any stop short of the end still voids the run
and fails its rows.

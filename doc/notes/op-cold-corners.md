# Benches: no operating point at the cold corners

The first signoff run of the whole macro stalled at ss_cold and ss_cold_bcs.
In every deck ngspice's gmin stepping and source stepping failed, and it fell
back to a transient operating point that took minutes for each run, so a
`tune` sweep of 80 points could not finish.

Cause: the self-biased bias and the held-off filter nodes leave nodes with
almost no conductance to anything at -40 C, where the junction leakage that
normally ties them is tiny.

Fix: every deck sets `rshunt=1e12`, a 1 TOhm conductance from each node to
ground (1 pA per volt, far below any current in the macro). Source stepping
then converges at ss_cold in the `sim` deck, and the macro runs at 397.8 MHz
in band 3 at 0.35 V. The `bias_start` deck had found the same fix on its own.

A later CI run stalled the same way in the phase-noise injection decks at
ss_cold and ss_cold_bcs, which had tightened reltol to 1e-4. The same deck
with the common reltol of 1e-3 converges by source stepping in under 3 s, so
the injection decks now keep reltol at 1e-3 and rely on their 10 ps step and
on the difference of the plus and minus runs for accuracy.

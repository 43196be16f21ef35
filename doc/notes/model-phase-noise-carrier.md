# Model: phase-noise test away from the carrier

The model's phase-noise test first ran band 3 at `vct` 0.33 V. After the
third cut of the ring raised every frequency by about 4 %, that point ran at
519 MHz instead of 500 MHz. The model keeps one period jitter at every band
and `vct`, so L scales with f0^3 and the test read -102.13 dBc/Hz against the
committed -102.59, a 0.47 dB gap that passed the 0.5 dB bound only by
chance.

Fix: the test finds the band 3 `vct` at which the model runs at the committed
carrier `F0` by bisection, checks that the edges it measures are within
0.2 % of `F0`, and compares L there. It now reads -102.64 dBc/Hz against
-102.59.

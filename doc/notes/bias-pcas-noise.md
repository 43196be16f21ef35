# Bias: unfiltered pcas carried the multiplier's noise into the ring

The first whole-macro phase-noise estimate at tt gave -87.0 dBc/Hz at 1 MHz
against the -93 dBc/Hz limit (`signoff sim` of `pnoise`, schematic). The ring
devices (-104.2) and the current source (-105.0) were on budget, but the bias
path gave -87.1 dBc/Hz. Sorting the frozen-point contributions at the rail
showed the beta multiplier's devices (MP1, MP2, MN1, the rsil and the pcas
generator) on top.

Cause: only `pgate` was filtered. `pcas` came straight from its generator, and
because the ring's source device runs with little drain-source voltage, the
cascode's gate noise moves the ring current through the source's low output
resistance.

Fix: `pcas` now leaves the bias through its own 2 MOhm rhigh with about 2 pF
of cap_cmim to vdd (corner near 40 kHz), and a switch pair across the rhigh
closes with the `pgate` bypass, so start-up is not slowed. The first try used
5.4 pF, which stretched `bias_start` from 0 to 0.9 us because the 5 uA pcas
generator had to charge it; 2 pF gives 0.40 us.

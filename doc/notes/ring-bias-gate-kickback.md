# Ring: source ripple kicked back onto the bias gates

With the ring's bench bias driving `pgate` and `pcas` without capacitance,
the 225 um source and cascode devices coupled the ring's rail ripple back onto
their gates. At ss_cold and 1.08 V this raised the ring current by about 10 %
and showed a false supply pushing of 6 to 7 %.

Cause: the large gate-drain capacitance of the current-source pair against
the high impedance of a diode-connected bias node.

Fix: the ring block bench holds `pgate` with 20 pF and `pcas` with 2 pF to
vdd, as the real bias does for `pgate` through its filter capacitor. The
whole-macro `op500` bench measures pushing with the real bias.

# Bias: pgate settled 1 us late at ss_cold with small bypass switches

With minimum-width bypass and driver switches, `pgate` reached its final value
about 1 us late at ss_cold (1.08 V, -40 C), which left too little of the 2 us
start-up budget for the ring and the buffer.

Cause: at low supply and cold, the switches' gate drive is small and their
on-resistance in series with the 20 pF filter capacitor slowed the driver.

Fix: the bypass and driver switches are 10 um and 20 um wide at 0.13 um. The
block bench settles within 0.53 us of enable at ss_cold.

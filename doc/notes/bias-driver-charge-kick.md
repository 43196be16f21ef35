# Bias: the pgate driver kicked the reference when it turned off

In the first versions of cartune_bias, the ten-times pgate driver shared its
gate nodes with the beta multiplier and the output branch. When the bypass
opened and the driver was switched off, its large gates dumped charge into
`vnc`, `nb` and `pcas`, and the ring current dropped by up to 24 % for about
0.5 us (block bench, tt).

Cause: the driver's gate capacitance sat on the reference's own high-impedance
nodes at the moment it was disconnected.

Fix: the driver now has its own bias stack (`nbd`, `vncd`), its gate nodes are
joined to the reference only through small switches, and the turn-off order is
fixed: the bypass opens first, then the driver gates are isolated, then pulled
off. The `bias_start` bench shows no dip above 5 % at the four locked corners.

# Ring: vrail above its headroom budget at ss_cold_bcs

At ss_cold_bcs (ss, 1.08 V, -40 C, bcs passives) the bias delivers about
1.2 times its typical current, and the ring's rail settles at 0.831 to 0.837 V
in the block bench. The architecture budgets 0.80 V at most there, so the cascode pair
keeps about 0.25 V instead of 0.28 V.

Cause: the inverters' crowbar current pins the rail near VTn + |VTp|, and
wider inverters hardly move it (36 um and 20 um still gave 0.726 V at tt).

Status: not fixed. The binding row it threatens is `pushing`, which the
`op500` bench measures at that corner with the real bias: the first CI signoff
run on the schematic gave 3.70 % there against the 4 % limit, the worst of the
four corners. Longer-channel inverter devices (lower VT in this kit) would
lower the rail but also the varactor knee, so that change needs its own
check.

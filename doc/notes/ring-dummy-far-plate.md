# Ring: the dummy loads' PMOS gates above the kit's rating

Each of ring nodes n2 to n5 carries a dummy load that copies the buffer's
load on node 1: a 5 um by 5 um cap_cmim (`CL_nX`), whose far plate drives
the gates of a copy of the buffer's input pair (`ML_N_nX`, `ML_P_nX`). The
far plate was held at vss through a 0.5 um by 40 um rhigh (`RL_nX`). At the
500 MHz point it therefore swung about 0.3 V either side of 0 V, and the
load PMOS, whose source, drain and body sit on vdd, carried vdd plus that
swing across its gate oxide. At -40 C and 1.32 V this reached 1.70 V (ss)
and 1.61 V (ff), above the 1.6 V that the kit's sg13_lv model cards give for
every terminal pair (VGS_MAX to VSB_MAX). No bench looked at terminal
voltages, and the model cards' own check is off by default (SWSOA = 0).

Cause: a far plate that is coupled to a ring node and tied to vss through a
resistor averages 0 V, so half of its swing lies below ground. The buffer's
own input is held at its inverter's trip point by its feedback resistor and
stays inside the rails.

## Measurement

The `macro_op500` deck in signoff/macro.toml reruns the point that its
search found with every node saved from 20 to 45 ns, and its post step
(`post_macro_op500` in scripts/post.tcl) flattens the sign-off netlist under
`xdut` and takes the largest difference between any two terminals of any
device of the macro, passives included (`terminal_max_v`). The rows
`macro_terminal_voltage` (every corner) and
`macro_terminal_voltage_cold_high` (ss and ff at -40 C and 1.32 V) hold it
to 1.6 V. The window starts after the kick that starts the ring, so the
start-up transient after enable is not part of the figure.

## Fix

`RL_nX` now ends on `far_bias`, which a divider of two rhigh chains holds at
half the supply: 200 um of 0.5 um rhigh from vdd to `far_bias` and the same
from `far_bias` to `enb`, about 590 kOhm a side. The far plates carry no DC,
so the divider can be weak, and it draws about 1 uA at 1.2 V. Its low end
on `enb` switches it off while `en` is low, when `far_bias` rises to vdd and
no current flows. The loads themselves are unchanged, and their gates now
sit near the buffer input's own trip point instead of at 0 V.

Three dividers were tried:

| Divider | Disabled current (`idd_off`), tt / ff_hot | Result |
|---|---|---|
| 0.5 um by 40 um a side, vdd to vss (schematic) | 4.68 / 10.2 uA | misses the 5 uA row at ff_hot |
| 200 um a side, vdd to vss (extracted) | 0.98 / 3.72 uA | meets the row, but the disabled macro no longer draws leakage only |
| 200 um a side, vdd to `enb` (extracted, kept) | 0.055 / 2.095 uA | as before the change (0.054 / 2.09 uA) |

layout/ring.tcl draws the divider as four 100 um lanes below the bottom vss
rail, feeds its top from the load well's vdd tie, takes its middle up to a
Metal2 strap under the top rail that joins the four far ends, and runs its
low end under the lanes to the `enb` driver. The ring grows from 45.52 um
to 50.62 um in height, and the macro keeps its size and pin places.

## Figures

Largest voltage between two terminals of any device at the 500 MHz point,
from `signoff sim signoff/macro.toml macro_op500` on the assembled macro
extracted whole (commit ac9ddd4 before the fix, with `--corner` over all
four corners, and commit 056d9cb after it, whose figures the CI run of commit
99770a5 repeats):

| Conditions | Before | Device before | After | Device after |
|---|---|---|---|---|
| tt | 1.506 V | `ML_P_n2` | 1.247 V | band driver PMOS (vdd to `bk1`) |
| ss_cold | 1.458 V | `ML_P_n2` | 1.138 V | buffer stage 2 NMOS |
| ss_cold_bcs | 1.426 V | `ML_P_n2` | 1.143 V | buffer stage 2 NMOS |
| ff_hot | 1.584 V | `ML_P_n4` | 1.364 V | band driver PMOS (vdd to `bk2`) |
| ss, -40 C, 1.32 V, wcs | 1.699 V | `ML_P_n2` | 1.362 V | bank varactor (`bk1` to n3) |
| ff, -40 C, 1.32 V, bcs | 1.609 V | `ML_P_n4` | 1.375 V | band driver PMOS (vdd to `bk2`) |
| tt at -40 C, 1.32 V | 1.649 V | `ML_P_n2` | not run | |
| ss, -40 C, 1.32 V, bcs | 1.668 V | `ML_P_n4` | not run | |

After the fix the far plates swing from 0.29 to 1.05 V at ss, -40 C and
1.32 V (0.30 to 0.92 V at tt), `far_bias` ripples by 27 mV peak at tt, and
the largest voltage no longer lies on a dummy load. The frequency at band 3
and `vct` 0.35 V moved from 523.68 to 523.51 MHz at tt
(`signoff sim signoff/cartune.toml sim --corner tt`).

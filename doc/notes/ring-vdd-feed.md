# Ring: vdd feed into the current source

The ring current is a 50:1 copy of the bias's output diode, so any drop
between the diode's source and the ring source's sources shifts it. 5 mV
lowers the ring current by 3.7 % at tt. The capacitance-only extraction
shows no drop, so the feed is computed from the drawn geometry below.

## Earlier feed

The first cuts fed both source rows from the vdd label on the band drivers'
tie, at the bottom of the end block, through a 0.3 um Metal2 spine 26 um
long and one Via1 a row onto a 0.4 um Metal1 stub and the row's 1 um Metal1
tie rail. By the method below this gave 5.7 mV to the far finger of the lower
source row and 6.3 mV to that of the upper row, mostly in the spine (2.8 mV)
and in the single Via1 (2.3 mV).

## Drawn feed

Each of the two source rows (25 fingers of 5 um by 1 um, 250 uA) now has its
own strap on Metal2 and Metal3, 3.4 um tall, over its n-well tie rail and the
lower part of the fingers, up to 0.6 um below the drain strap. Two rows of
Via1 (170 cuts) join the tie rail to the Metal2 strap along the whole row,
above and below the rail's diffusion contacts, and a Via2 array (365 cuts)
joins the two straps. The Metal3 straps run left over the `pgate` column
into a Metal3 bus 2.2 um wide at the left edge of the cell.

The vdd port is labelled on that bus at x = -40.9 um, y = 30.09 um (the
cell's own coordinates), halfway between the two straps. This is the source's
own vdd tie: the assembled macro brings its vdd pin to this point and takes
the bias's diode source and the `pgate` capacitor's vdd plate from it by a
line that carries no current. The band drivers' tie and the dummy loads' well
tie reach the same network by narrow links that carry no DC current (Metal1
and a via stack at the bottom of the bus, and Metal4 onto the right end of the
upper strap).

`pgate` and `pcas` stay on their Metal2 columns at x = -39.3 um and -38.6 um.
The bias reaches them on Metal2 from the left, under the vdd bus, so they are
shielded by vdd where they cross it, and no switching line runs beside them.
The tile row (every shape at x >= 0) is unchanged. The cell grows from
113.36 um to 115.16 um in width and stays 45.52 um tall.

## Drop

Sheet and cut resistances are the kit's typical values, from the ihp-sg13g2
Magic technology file (extract section, typical resistances) and the sg13g2
typical interconnect technology file (conductor and via definitions): Metal1
110 mOhm/sq, Metal2 and Metal3 88 mOhm/sq, and 9 Ohm for each Via1 and Via2
cut. The cut counts were read from build/layout/cartune_ring.gds. The path
runs from the vdd label to the contacts of the farthest source finger (the
last source column, 33.5 um from the start of the strap). The two rows are
symmetric about the label, so one row is given.

| Segment | Geometry | Current | Drop (uV) |
|---|---|---|---|
| Bus, Metal3 | 2.2 um wide, 1.96 um from the label to the strap | 250 uA | 20 |
| Lead-in, Metal3 | 3.4 um wide, 1.8 um long, plus the turn out of the bus | 250 uA | 23 |
| Strap, Metal2 and Metal3 in parallel | 3.4 um wide, 33.5 um to the last column, tapping 10 uA and then 20 uA every 2.76 um | 250 uA falling to 20 uA | 57 |
| Via2 | 365 cuts | at most 250 uA | 6 |
| Via1 | 170 cuts along the row | 250 uA | 13 |
| Tie rail, Metal1 | at most 0.7 um from a cut to its column | 20 uA | 2 |
| Source column, Metal1 | 0.26 um wide, 0.5 um to the diffusion, then 4.86 um along the contacts | 20 uA | 25 |
| Total | | | 146 |

The drop is 0.15 mV at 500 uA, against 0.5 mV. With the kit's high-end
resistances (Metal2 and Metal3 103 mOhm/sq, Metal1 135 mOhm/sq, 20 Ohm a
cut) it is 0.19 mV. The source column's 25 uV lies inside the finger's own
wiring, which the bias's diode finger repeats, so only about 0.12 mV of it
appears between the diode and the source. The diffusion contacts (17 Ohm
each, about 14 along a column, 24 uV) are left out for the same reason.

## Checks

With the new feed, `signoff run signoff/ring.toml --only drc` reports no
errors and `--only lvs` matches 82 devices and 10 ports. The drawn ring alone
(`signoff sim signoff/ring.toml ring_osc --corner tt`, extracted) runs at
526.7 MHz with 500.2 uA and a swing of 0.771 V, with `vrail` at 0.698 V. The
ring bench feeds the source from its own bias branch on the same vdd, so this
figure does not show the feed either.

## In the assembled macro

The macro's vdd pin enters the bus from below on a Metal3 column 4.1 um wide,
so the ring's current flows up the bus to the two straps. The bias's vdd pin
lands on the bus at y = 29.05 um (ring frame), 1.04 um below the label, and
is the bias's star point: its diode source and the `pgate` capacitor's plate
hang on a track (vddq) that carries no current and meets the rest of the
bias's supply only at that pin. The line from the bus to the pin therefore
carries the bias's own supply current, 41.6 uA at tt and 50.4 uA at
ss_cold_bcs and ff_hot (`bias_copy`, extracted bias).

| Segment | Geometry | Current | Drop (uV) |
|---|---|---|---|
| Bus, Metal3, landing to label | 2.2 um wide, 1.04 um | 250 uA | -10 |
| Via3 array on the bus | 16 cuts | 41.6 uA | 23 |
| Line, Metal4 | 2 um wide, 9.6 um | 41.6 uA | 18 |
| Via3 row on the pin's track | 7 cuts | 41.6 uA | 53 |
| Pin track, Metal3, to the spine | 0.3 um wide, 1.1 um | 41.6 uA | 13 |
| Total, label to the diode's star | | | 97 |

The bus segment is negative because the landing lies below the label, on
the side the current comes from. Against the label, the diode's source sits
about 0.10 mV low and the farthest source finger 0.12 mV low (the part of the
drop above that the diode's own finger does not repeat), so the two differ
by about 0.02 mV at tt and 0.03 mV at the corners with the highest bias
current. Both are far inside the 0.5 mV of the plan. The Via3 resistance is
taken as 9 Ohm a cut, as for Via1 and Via2 above.

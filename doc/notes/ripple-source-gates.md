# Supply ripple: the ring current followed vdd through the source's gates

A 5 mV peak sine on the macro's vdd at 5 MHz moved the frequency by
12.9 %/V at tt and 35.6 %/V at ss_cold_bcs (ripple bench at the
500 MHz point, drawn leaves, commit db4d2fa). The static pushing at tt is
6.7 %/V, so the supply reached the ring more strongly at the buck
converter's frequency than at DC.

## Path

The current of a copy of the ring's source and cascode was simulated with an
AC source on vdd, `vrail` held at the running ring's value and the drawn bias
feeding both gates (a diagnostic copy of the `bias_copy` deck). At tt and
1 MHz the current moved by 18.1 % per volt, against 9.2 %/V at DC. At the
ripple frequencies the filter capacitors hold both gates to vdd, so each
gate's error is set by the capacitance that it sees to other nodes:

| Node at tt, 1 MHz | Error, mV per V of ripple | Current, % per mV of error | Share of the 18.1 %/V |
|---|---|---|---|
| `pcas` (2 pF to vdd) | 68 | 0.158 | 10.7 %/V |
| `pgate` (20 pF to vdd) | 5.5 | 0.61 | 3.4 %/V |
| both gates ideal | 0 | | 4.5 %/V |

Three causes were found.

1. `pcas` sees the cascode's gate capacitance to `vrail` and the filter's own
   parasitics. About 3 to 7 % of the ripple stays on the cascode's Vsg, and
   because the source runs at only 0.16 V of Vds, close to triode, its
   current follows the cascode's source voltage closely.
2. The bypass timer's sense device MT (0.5 um by 24 um, gate on `pgate`) sits
   in deep triode with its drain held near vdd by a weak latch and 2.6 pF to
   vss. Half of its gate capacitance, about 90 fF, ties `pgate` to a node that
   does not follow a fast ripple. The driver timer's MT2 adds about 25 fF the
   same way.
3. At ss_cold_bcs the pair has 0.27 V (vdd 1.08 V, `vrail` 0.806 V) for
   600 uA. With W/L of 250 the source alone needs about 0.25 V to saturate,
   so both devices leave saturation, and with ideal gates the current still
   moves by 28 %/V.

## Attempts

Frequency deviation per volt at 5 MHz from the ripple bench on each design,
drawn leaves with merged fingers, 20 ps time step. Each row is a `signoff
sim` of the `ripple` bench at the four corners on a copy of the project with
that design. The kept design's row is the sign-off run of commit aabfb64.

| Design | tt | ss_cold | ss_cold_bcs | ff_hot | Kept |
|---|---|---|---|---|---|
| As drawn (commit db4d2fa) | 12.89 | 22.52 | 35.64 | 8.93 | |
| 1. MCA 1.3 um to 0.6 um wide | 6.14 | 12.11 | 32.86 | 4.48 | yes |
| 2. and MT copies `pdiode` | 4.83 | 10.52 | 31.57 | 3.39 | yes |
| 3. and `pcas` capacitor 2 pF to 7.5 pF | 3.97 | 8.86 | 28.85 | 2.74 | no |

1. MCA's triode drop sets the source's Vds. At 0.6 um width it is 0.26 V at
   tt, 0.20 V at ss_cold and 0.32 V at ff_hot, instead of 0.16, 0.13 and
   0.20 V. The source leaves triode, so a `pcas` error moves the current much
   less, and the static pushing falls too. At ss_cold_bcs the cascode keeps
   only 0.07 V, but the pair was already out of saturation there and the
   figure still drops a little. A sweep of the drop in the AC copy put the
   best value near 0.2 V at ss_cold and at 0.28 V or more at tt and ff_hot.
2. MT now takes its gate from `pdiode`, the diode side of the `pgate`
   resistor. The two are one node while the bypass is closed, which is the
   whole time that the timer runs, and once the timer has expired MT has no
   role. The `pgate` error at tt falls from 4.8 to 2.5 mV/V. MT2 stays on
   `pgate`, since the driver timer measures the driver's charging of `pgate`
   through the bypass switch.
3. A 7.5 pF `pcas` capacitor (six 29 um units) cut the remaining `pcas`
   error at tt from 65 to 18 mV/V. It was not kept: the 5 uA `pcas` generator charges it
   slowly after enable, and at ff_hot the copy current of `bias_copy`
   overshot by 9 % and settled in 1.19 us against the 1.25 us row.

Two further designs were tried as AC studies of the source pair alone (copy
current at 1 MHz, `vrail` held, % of the current per volt) and not built.

| Study | tt | ss_cold_bcs | Why not built |
|---|---|---|---|
| Regulated cascode: a common-gate sense device from the source's drain, NMOS mirror into the cascode gate, PMOS load from `pgate`, ideal 20 pF on `pcas` | 5.7 | 12.0 | At the cold corners the cascode is in triode, so its gate must swing 1.2 V per volt of ripple, and with its unity gain near 30 MHz the loop leaves 45 to 48 mV per volt on the source's drain at 1 to 10 MHz. It adds a loop to review, about 30 uA and amplifier noise through the source's output conductance. |
| One long source without cascode, 1000 um by 4 um | 3.5 | 12.8 | Four times the source's gate area and about 60 pF more on `pgate`, which the start-up driver would have to slew. 2000 um by 8 um gives 9.1 %/V at ss_cold_bcs. |

## Limit at ss_cold_bcs

3 %/V at ss_cold_bcs is out of reach for a PMOS source pair at 600 uA with
0.27 V of headroom. Both devices saturate in that voltage only at an
inversion coefficient near 2, which needs W/L of about 4000 each, sixteen
times today's gate area. The cure is a lower `vrail` at that corner (less
ring current where the bcs rsil raises it) or a supply above the ring's, and
both change the architecture.

## Effect on the other figures

Figures from the sign-off run of commit aabfb64 (attempts 1 and 2) against
the run of commit 6e3719c:

| Figure | Before | After |
|---|---|---|
| Supply pushing, tt / ss_cold_bcs | 1.61 / 2.74 % | 0.84 / 2.09 % |
| Phase noise at 1 MHz, tt (estimate) | -102.6 dBc/Hz | -102.7 dBc/Hz |
| Current-source path, tt | -105.4 dBc/Hz | -104.5 dBc/Hz |
| Bias and filter path, tt | -110.6 dBc/Hz | -116.1 dBc/Hz |
| Figure of merit, tt | -158.1 dBc/Hz | -158.2 dBc/Hz |
| Power at 500 MHz, tt | 0.710 mW | 0.707 mW |
| Full swing after enable, tt / ss_cold | 0.580 / 0.855 us | 0.595 / 0.885 us |
| Period within 2 %, tt / ss_cold | 0.733 / 1.046 us | 0.696 / 1.069 us |
| `bias_copy` settling, worst corner | 1.101 us (ss_cold) | 1.164 us (ss_cold) |
| Bias settling at ff, 105 C, 1.08 V | 1.053 us | 0.840 us |
| `vct` for 500 MHz at ff_hot | 0.358 V, band 7 | 0.245 V, band 6 |

The source's own noise rises by about 1 dB because it now runs in
saturation with more transconductance, while the bias's noise through
`pcas` falls by 5.5 dB for the same reason that a `pcas` ripple does. The
total moved by 0.1 dB. The `bias_copy` settling at ss_cold grew by 63 ns and
keeps 86 ns to its 1.25 us row; its cause was not traced.

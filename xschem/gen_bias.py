#!/usr/bin/env python3
"""Type out xschem/cartune_bias.sch from its device table.

Usage: python3 xschem/gen_bias.py > xschem/cartune_bias.sch
"""
import sys

PR = "sg13g2_pr/"
DEV = "devices/"

# group title, then devices: (name, kind, pins, params, reason)
# MOS pins: d g s b; resistor: p m (body param); cap: plus minus
groups = [
 ("Enable inverter", [
  ("MINV0N", "n", "enb en vss vss", "0.5u 0.13u 1", "minimum inverter for enb"),
  ("MINV0P", "p", "enb en vdd vdd", "1u 0.13u 1", "minimum inverter for enb"),
 ]),
 ("Beta multiplier", [
  ("MP1", "p", "p1m np vdd vdd", "5u 1u 1", "ring finger copy at 10 uA"),
  ("MQ1", "p", "nb pcasi p1m vdd", "20u 2u 1", "2u cascode holds MP1 Vds over vdd"),
  ("MP2", "p", "p2m np vdd vdd", "5u 1u 1", "ring finger copy at 10 uA"),
  ("MQ2", "p", "np pcasi p2m vdd", "20u 2u 1", "matches MQ1"),
  ("MN1", "n", "nb nb vss vss", "40u 4u 2", "weak inversion unit, 4u cuts DIBL"),
  ("MC2", "n", "np vnc n2m vss", "40u 1u 2", "cascode cuts supply sensitivity"),
  ("MN2", "n", "n2m nb ns vss", "160u 4u 8", "four units, K = 4"),
  ("RS", "rsil", "ns vss", "0.5u 405u", "sets 10 uA at typical"),
 ]),
 ("NMOS cascode bias", [
  ("MPB", "p", "pbx np vdd vdd", "2.5u 1u 1", "half finger, 5 uA"),
  ("MQB", "p", "vnc pcasi pbx vdd", "10u 2u 1", "half of MQ1"),
  ("MNB", "n", "vnc vnc nbx vss", "20u 1u 1", "MOK density at 5 uA"),
  ("MNA", "n", "nbx nbx vss vss", "20u 4u 1", "MN1 density, sets sink Vds"),
 ]),
 ("Start-up", [
  ("MSU", "p", "s enb vdd vdd", "0.5u 20u 1", "weak pull-up, under 1 uA"),
  ("MSD", "n", "s nb vss vss", "20u 4u 1", "half unit overpowers MSU"),
  ("MSI", "n", "np s vss vss", "0.5u 0.5u 1", "kicks np low, low leakage"),
  ("MSJ", "n", "pcasi s vss vss", "0.5u 0.5u 1", "kicks pcas low, low leakage"),
  ("MSE", "n", "s enb vss vss", "0.5u 0.13u 1", "holds start-up off"),
 ]),
 ("Enable pulls", [
  ("MEP", "p", "np en vdd vdd", "0.5u 0.13u 1", "minimum switch, static"),
  ("MEN", "n", "nb enb vss vss", "0.5u 0.13u 1", "minimum switch, static"),
  ("MEV", "n", "vnc enb vss vss", "0.5u 0.13u 1", "minimum switch, static"),
  ("MEC", "p", "pcasi en vdd vdd", "0.5u 0.13u 1", "minimum switch, static"),
  ("MED", "p", "pdiode en vdd vdd", "0.5u 0.13u 1", "pulls pgate up through bypass"),
 ]),
 ("Cascode bias pcas", [
  ("MCA", "p", "pcx pcasi vdd vdd", "1.3u 1u 1", "triode drop sets source Vds"),
  ("MCB", "p", "pcasi pcasi pcx vdd", "2.5u 0.3u 1", "ring cascode density at 5 uA"),
  ("MCC", "n", "pcasi vnc pcm vss", "10u 0.5u 1", "cascode for the 5 uA sink"),
  ("MCN", "n", "pcm nb vss vss", "20u 4u 1", "half unit, 5 uA"),
 ]),
 ("Output branch", [
  ("MOS", "p", "pom pdiode vdd vdd", "5u 1u 1", "one ring source finger"),
  ("MOC", "p", "pdiode pcasi pom vdd", "5u 0.3u 1", "one ring cascode finger"),
  ("MOK", "n", "pdiode vnc onm vss", "40u 1u 2", "holds MON Vds at MN1"),
  ("MON", "n", "onm nb vss vss", "40u 4u 2", "one unit, 10 uA"),
 ]),
 ("Filter and bypass", [
  ("RF", "rhigh", "pdiode pgate", "0.5u 676u", "2 MOhm, corner under 10 kHz"),
  ("CF", "cmim", "pgate vdd", "116u 116u", "20 pF to vdd"),
  ("BPN", "n", "pdiode byp pgate vss", "10u 0.13u 1", "low Ron at 1.08 V cold"),
  ("BPP", "p", "pdiode bypb pgate vdd", "20u 0.13u 1", "low Ron at 1.08 V cold"),
 ]),
 ("pcas filter", [
  ("RC", "rhigh", "pcasi pcas", "0.5u 676u", "2 MOhm, keeps multiplier noise off"),
  ("CC", "cmim", "pcas vdd", "37u 37u", "2 pF, corner near 40 kHz"),
  ("BCN", "n", "pcasi byp pcas vss", "2u 0.13u 1", "bypass while the timer runs"),
  ("BCP", "p", "pcasi bypb pcas vdd", "4u 0.13u 1", "bypass while the timer runs"),
 ]),
 ("pgate driver", [
  ("MDS", "p", "dm pdiode vdd vdd", "50u 1u 10", "ten source fingers"),
  ("MDC", "p", "drv pcasd dm vdd", "50u 0.3u 10", "ten cascode fingers"),
  ("MDK", "n", "drv vncd dnm vss", "400u 1u 20", "ten times MOK"),
  ("MDN", "n", "dnm nbd vss vss", "200u 2u 20", "ten units, 100 uA"),
  ("DTN", "n", "drv drvon pdiode vss", "10u 0.13u 1", "carries the 100 uA slew"),
  ("DTP", "p", "drv drvonb pdiode vdd", "20u 0.13u 1", "carries the 100 uA slew"),
 ]),
 ("Driver bias", [
  ("MGP", "p", "pdx npd vdd vdd", "5u 1u 1", "copy of MP1"),
  ("MGQ", "p", "vncd pcasd pdx vdd", "20u 2u 1", "copy of MQ1"),
  ("MGC", "n", "vncd vncd nbd vss", "40u 1u 2", "MOK copy, own cascode gate"),
  ("MGD", "n", "nbd nbd vss vss", "20u 2u 2", "MN1 copy, own sink gate"),
  ("MGR", "n", "nbd drvonb vss vss", "0.5u 0.13u 1", "minimum switch, static"),
 ]),
 ("Driver gate isolation", [
  ("GNN", "n", "np drvon npd vss", "0.5u 0.13u 1", "small, little charge on np"),
  ("GNP", "p", "np drvonb npd vdd", "1u 0.13u 1", "small, little charge on np"),
  ("GNU", "p", "npd drvon2 vdd vdd", "0.5u 0.13u 1", "minimum switch, static"),
  ("GCN", "n", "pcasi drvon pcasd vss", "0.5u 0.13u 1", "small, little charge on pcas"),
  ("GCP", "p", "pcasi drvonb pcasd vdd", "1u 0.13u 1", "small, little charge on pcas"),
  ("GCU", "p", "pcasd drvon2 vdd vdd", "0.5u 0.13u 1", "minimum switch, static"),
 ]),
 ("Driver timer", [
  ("MT2", "p", "vt2 pgate vdd vdd", "2u 8u 1", "0.65 uA from pgate, wide for matching"),
  ("CT2", "cmim", "vt2 vss", "15u 15u", "0.34 pF, driver off 0.45 us after en"),
  ("MTR2", "n", "vt2 enb vss vss", "1u 0.13u 1", "resets timer, beats MTL2"),
  ("MTL2", "p", "vt2 dlive vdd vdd", "0.5u 1u 1", "latches the expired timer"),
  ("J1N", "n", "dlive vt2 vss vss", "0.5u 1u 1", "long, limits crowbar current"),
  ("J1P", "p", "dlive vt2 vdd vdd", "0.5u 1u 1", "long, limits crowbar current"),
  ("J2N", "n", "dstop dlive vss vss", "0.5u 0.13u 1", "minimum inverter"),
  ("J2P", "p", "dstop dlive vdd vdd", "1u 0.13u 1", "minimum inverter"),
 ]),
 ("Bypass timer", [
  ("MT", "p", "vt pgate vdd vdd", "0.5u 24u 1", "about 70 nA, outlasts a 20 us ramp"),
  ("CT", "cmim", "vt vss", "42u 42u", "2.6 pF, bypass open after 13 to 38 us"),
  ("MTR", "n", "vt enb vss vss", "1u 0.13u 1", "resets timer, beats MTL"),
  ("MTL", "p", "vt byp vdd vdd", "0.5u 1u 1", "latches the expired timer"),
  ("I1N", "n", "byp vt vss vss", "0.5u 1u 1", "long, limits crowbar current"),
  ("I1P", "p", "byp vt vdd vdd", "0.5u 1u 1", "long, limits crowbar current"),
  ("I2N", "n", "bypb byp vss vss", "0.5u 0.13u 1", "minimum inverter"),
  ("I2P", "p", "bypb byp vdd vdd", "1u 0.13u 1", "minimum inverter"),
  ("I3N", "n", "drvon dstop vss vss", "0.5u 0.13u 1", "minimum NOR, en gates driver"),
  ("I3M", "n", "drvon enb vss vss", "0.5u 0.13u 1", "minimum NOR, en gates driver"),
  ("I3P", "p", "n3 dstop vdd vdd", "2u 0.13u 1", "series pair, doubled width"),
  ("I3Q", "p", "drvon enb n3 vdd", "2u 0.13u 1", "series pair, doubled width"),
  ("I4N", "n", "drvonb drvon vss vss", "0.5u 0.13u 1", "minimum inverter"),
  ("I4P", "p", "drvonb drvon vdd vdd", "1u 0.13u 1", "minimum inverter"),
  ("I5N", "n", "drvon2 drvonb vss vss", "0.5u 0.13u 1", "minimum inverter, late pull-ups"),
  ("I5P", "p", "drvon2 drvonb vdd vdd", "1u 0.13u 1", "minimum inverter, late pull-ups"),
 ]),
]

ports = [("vdd", "iopin"), ("vss", "iopin"), ("en", "ipin"), ("pgate", "opin"), ("pcas", "opin")]

out = []
out.append("v {xschem version=3.4.8RC file_version=1.3}")
out.append("G {}")
out.append("K {}")
out.append("V {}")
out.append("S {}")
out.append("E {}")

# ports first, in SPICE order
for i, (name, kind) in enumerate(ports):
    out.append("C {%s%s.sym} -400 %d 0 0 {name=p%d lab=%s}" % (DEV, kind, -400 + 40 * i, i + 1, name))

out.append("T {Beta-multiplier bias with filtered pgate} -400 -560 0 0 0.6 0.6 {}")
out.append("T {Generated by xschem/gen_bias.py from its device table; edit the table, not this file} -400 -620 0 0 0.3 0.3 {}")

labn = [0]


def lab(x, y, net, right):
    labn[0] += 1
    flip = 1 if right else 0
    out.append("C {%slab_pin.sym} %d %d 0 %d {name=l%d sig_type=std_logic lab=%s}" % (DEV, x, y, flip, labn[0], net))


colw, rowh = 420, 200
for gi, (title, devs) in enumerate(groups):
    x0 = gi * colw
    out.append("T {%s} %d -480 0 0 0.4 0.4 {}" % (title, x0 - 60))
    for di, (name, kind, pins, params, reason) in enumerate(devs):
        x, y = x0, -360 + di * rowh
        p = pins.split()
        v = params.split()
        if kind in ("n", "p"):
            sym = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
            out.append("C {%s%s.sym} %d %d 0 0 {name=%s\nl=%s\nw=%s\nng=%s\nm=1\nmodel=%s\nspiceprefix=X\n}"
                       % (PR, sym, x, y, name, v[1], v[0], v[2], sym))
            if kind == "n":
                d, s = (x + 20, y - 30), (x + 20, y + 30)
            else:
                s, d = (x + 20, y - 30), (x + 20, y + 30)
            lab(d[0], d[1], p[0], True)
            lab(x - 20, y, p[1], False)
            lab(s[0], s[1], p[2], True)
            lab(x + 20, y, p[3], True)
        elif kind in ("rsil", "rhigh"):
            out.append("C {%s%s.sym} %d %d 0 0 {name=%s\nw=%s\nl=%s\nmodel=%s\nbody=vss\nspiceprefix=X\nb=0\nm=1\n}"
                       % (PR, kind, x, y, name, v[0], v[1], kind))
            lab(x, y - 30, p[0], True)
            lab(x, y + 30, p[1], True)
        else:
            out.append("C {%scap_cmim.sym} %d %d 0 0 {name=%s\nmodel=cap_cmim\nw=%s\nl=%s\nm=1\nspiceprefix=X}"
                       % (PR, x, y, name, v[0], v[1]))
            lab(x, y - 30, p[0], True)
            lab(x, y + 30, p[1], True)
        out.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (reason, x + 90, y - 8))

sys.stdout.write("\n".join(out) + "\n")

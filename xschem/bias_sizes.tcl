# cartune_bias device table

# Read by xschem/gen_bias.tcl for the schematic and by layout/bias.tcl for the
# layout. Each row is name, type, nets, size and reason. MOS nets are d g s b,
# resistor nets the two ends (body at vss), capacitor nets top and bottom plate.
# A resistor with series=N is N equal straight segments in series, each with
# its own end contacts, as it is drawn. A capacitor with m=N is N equal units.
set bias_groups {
    {Enable inverter} {
        {MINV0N n     {enb en vss vss} {w=0.5u l=0.13u ng=1} {minimum inverter for enb}}
        {MINV0P p     {enb en vdd vdd} {w=1u l=0.13u ng=1} {minimum inverter for enb}}
    }
    {Beta multiplier} {
        {MP1    p     {p1m np vdd vdd} {w=5u l=1u ng=1} {ring finger copy at 10 uA}}
        {MQ1    p     {nb pcasi p1m vdd} {w=20u l=2u ng=1} {2u cascode holds MP1 Vds over vdd}}
        {MP2    p     {p2m np vdd vdd} {w=5u l=1u ng=1} {ring finger copy at 10 uA}}
        {MQ2    p     {np pcasi p2m vdd} {w=20u l=2u ng=1} {matches MQ1}}
        {MN1    n     {nb nb vss vss} {w=40u l=4u ng=2} {weak inversion unit, 4u cuts DIBL}}
        {MC2    n     {np vnc n2m vss} {w=40u l=1u ng=2} {cascode cuts supply sensitivity, 20u fingers as MNB}}
        {MN2    n     {n2m nb ns vss} {w=160u l=4u ng=8} {four units, K = 4}}
        {RS     rsil  {ns vss} {w=0.5u l=25.78u series=15} {sets 10 uA at typical, 405 um drawn as 15 segments}}
    }
    {NMOS cascode bias} {
        {MPB    p     {pbx np vdd vdd} {w=2.5u l=1u ng=1} {half finger, 5 uA}}
        {MQB    p     {vnc pcasi pbx vdd} {w=10u l=2u ng=1} {half of MQ1}}
        {MNB    n     {vnc vnc nbx vss} {w=20u l=1u ng=1} {MOK density at 5 uA}}
        {MNA    n     {nbx nbx vss vss} {w=20u l=4u ng=1} {MN1 density, sets sink Vds}}
    }
    {Start-up} {
        {MSU    p     {s enb vdd vdd} {w=0.5u l=20u ng=1} {weak pull-up, under 1 uA}}
        {MSD    n     {s nb vss vss} {w=20u l=4u ng=1} {half unit overpowers MSU}}
        {MSI    n     {np s vss vss} {w=0.5u l=0.5u ng=1} {kicks np low, low leakage}}
        {MSJ    n     {pcasi s vss vss} {w=0.5u l=0.5u ng=1} {kicks pcas low, low leakage}}
        {MSE    n     {s enb vss vss} {w=0.5u l=0.13u ng=1} {holds start-up off}}
    }
    {Enable pulls} {
        {MEP    p     {np en vdd vdd} {w=0.5u l=0.13u ng=1} {minimum switch, static}}
        {MEN    n     {nb enb vss vss} {w=0.5u l=0.13u ng=1} {minimum switch, static}}
        {MEV    n     {vnc enb vss vss} {w=0.5u l=0.13u ng=1} {minimum switch, static}}
        {MEC    p     {pcasi en vdd vdd} {w=0.5u l=0.13u ng=1} {minimum switch, static}}
        {MED    p     {pdiode en vdd vdd} {w=0.5u l=0.13u ng=1} {pulls pgate up through bypass}}
    }
    {Cascode bias pcas} {
        {MCA    p     {pcx pcasi vdd vdd} {w=0.6u l=1u ng=1} {triode drop sets source Vds near 0.26 V}}
        {MCB    p     {pcasi pcasi pcx vdd} {w=2.5u l=0.3u ng=1} {ring cascode density at 5 uA}}
        {MCC    n     {pcasi vnc pcm vss} {w=10u l=0.5u ng=1} {cascode for the 5 uA sink}}
        {MCN    n     {pcm nb vss vss} {w=20u l=4u ng=1} {half unit, 5 uA}}
    }
    {Output branch} {
        {MOS    p     {pom pdiode vdd vdd} {w=5u l=1u ng=1} {one ring source finger}}
        {MOC    p     {pdiode pcasi pom vdd} {w=5u l=0.3u ng=1} {one ring cascode finger}}
        {MOK    n     {pdiode vnc onm vss} {w=40u l=1u ng=2} {holds MON Vds at MN1, 20u fingers as MNB}}
        {MON    n     {onm nb vss vss} {w=40u l=4u ng=2} {one unit, 10 uA}}
    }
    {Filter and bypass} {
        {RF     rhigh {pdiode pgate} {w=0.5u l=25.9u series=26} {2 MOhm, corner under 10 kHz, 26 segments}}
        {CF     cmim  {pgate vdd} {w=29u l=29u m=16} {20 pF to vdd, 4 by 4 units}}
        {BPN    n     {pdiode byp pgate vss} {w=10u l=0.13u ng=1} {low Ron at 1.08 V cold}}
        {BPP    p     {pdiode bypb pgate vdd} {w=20u l=0.13u ng=1} {low Ron at 1.08 V cold}}
    }
    {pcas filter} {
        {RC     rhigh {pcasi pcas} {w=0.5u l=25.9u series=26} {2 MOhm, keeps multiplier noise off, 26 segments}}
        {CC     cmim  {pcas vdd} {w=26.15u l=26.15u m=2} {2 pF, corner near 40 kHz, two units}}
        {BCN    n     {pcasi byp pcas vss} {w=2u l=0.13u ng=1} {bypass while the timer runs}}
        {BCP    p     {pcasi bypb pcas vdd} {w=4u l=0.13u ng=1} {bypass while the timer runs}}
    }
    {pgate driver} {
        {MDS    p     {dm pdiode vdd vdd} {w=50u l=1u ng=10} {ten MOS fingers, each as wide as MOS}}
        {MDC    p     {drv pcasd dm vdd} {w=50u l=0.3u ng=10} {ten MOC fingers, each as wide as MOC}}
        {MDK    n     {drv vncd dnm vss} {w=400u l=1u ng=10} {ten MGC fingers, each as wide as MGC}}
        {MDN    n     {dnm nbd vss vss} {w=200u l=2u ng=10} {ten MGD fingers, 100 uA}}
        {DTN    n     {drv drvon pdiode vss} {w=10u l=0.13u ng=1} {carries the 100 uA slew}}
        {DTP    p     {drv drvonb pdiode vdd} {w=20u l=0.13u ng=1} {carries the 100 uA slew}}
    }
    {Driver bias} {
        {MGP    p     {pdx npd vdd vdd} {w=5u l=1u ng=1} {copy of MP1}}
        {MGQ    p     {vncd pcasd pdx vdd} {w=20u l=2u ng=1} {copy of MQ1}}
        {MGC    n     {vncd vncd nbd vss} {w=40u l=1u ng=1} {MOK copy, own cascode gate}}
        {MGD    n     {nbd nbd vss vss} {w=20u l=2u ng=1} {MN1 copy, own sink gate}}
        {MGR    n     {nbd drvonb vss vss} {w=0.5u l=0.13u ng=1} {minimum switch, static}}
    }
    {Driver gate isolation} {
        {GNN    n     {np drvon npd vss} {w=0.5u l=0.13u ng=1} {small, little charge on np}}
        {GNP    p     {np drvonb npd vdd} {w=1u l=0.13u ng=1} {small, little charge on np}}
        {GNU    p     {npd drvon2 vdd vdd} {w=0.5u l=0.13u ng=1} {minimum switch, static}}
        {GCN    n     {pcasi drvon pcasd vss} {w=0.5u l=0.13u ng=1} {small, little charge on pcas}}
        {GCP    p     {pcasi drvonb pcasd vdd} {w=1u l=0.13u ng=1} {small, little charge on pcas}}
        {GCU    p     {pcasd drvon2 vdd vdd} {w=0.5u l=0.13u ng=1} {minimum switch, static}}
    }
    {Driver timer} {
        {MT2    p     {vt2 pgate vdd vdd} {w=2u l=8u ng=1} {0.65 uA from pgate, wide for matching}}
        {CT2    cmim  {vt2 vss} {w=15u l=15u m=1} {0.34 pF, driver off 0.45 us after en}}
        {MTR2   n     {vt2 enb vss vss} {w=1u l=0.13u ng=1} {resets timer, beats MTL2}}
        {MTL2   p     {vt2 dlive vdd vdd} {w=0.5u l=1u ng=1} {latches the expired timer}}
        {J1N    n     {dlive vt2 vss vss} {w=0.5u l=1u ng=1} {long, limits crowbar current}}
        {J1P    p     {dlive vt2 vdd vdd} {w=0.5u l=1u ng=1} {long, limits crowbar current}}
        {J2N    n     {dstop dlive vss vss} {w=0.5u l=0.13u ng=1} {minimum inverter}}
        {J2P    p     {dstop dlive vdd vdd} {w=1u l=0.13u ng=1} {minimum inverter}}
    }
    {Bypass timer} {
        {MT     p     {vt pdiode vdd vdd} {w=0.5u l=24u ng=1} {about 70 nA from pdiode, gate kept off pgate}}
        {CT     cmim  {vt vss} {w=29.7u l=29.7u m=2} {2.6 pF, bypass open after 13 to 38 us, two units}}
        {MTR    n     {vt enb vss vss} {w=1u l=0.13u ng=1} {resets timer, beats MTL}}
        {MTL    p     {vt byp vdd vdd} {w=0.5u l=1u ng=1} {latches the expired timer}}
        {I1N    n     {byp vt vss vss} {w=0.5u l=1u ng=1} {long, limits crowbar current}}
        {I1P    p     {byp vt vdd vdd} {w=0.5u l=1u ng=1} {long, limits crowbar current}}
        {I2N    n     {bypb byp vss vss} {w=0.5u l=0.13u ng=1} {minimum inverter}}
        {I2P    p     {bypb byp vdd vdd} {w=1u l=0.13u ng=1} {minimum inverter}}
        {I3N    n     {drvon dstop vss vss} {w=0.5u l=0.13u ng=1} {minimum NOR, en gates driver}}
        {I3M    n     {drvon enb vss vss} {w=0.5u l=0.13u ng=1} {minimum NOR, en gates driver}}
        {I3P    p     {n3 dstop vdd vdd} {w=2u l=0.13u ng=1} {series pair, doubled width}}
        {I3Q    p     {drvon enb n3 vdd} {w=2u l=0.13u ng=1} {series pair, doubled width}}
        {I4N    n     {drvonb drvon vss vss} {w=0.5u l=0.13u ng=1} {minimum inverter}}
        {I4P    p     {drvonb drvon vdd vdd} {w=1u l=0.13u ng=1} {minimum inverter}}
        {I5N    n     {drvon2 drvonb vss vss} {w=0.5u l=0.13u ng=1} {minimum inverter, late pull-ups}}
        {I5P    p     {drvon2 drvonb vdd vdd} {w=1u l=0.13u ng=1} {minimum inverter, late pull-ups}}
    }
    {Ring release} {
        {RLN    n     {ready enb vss vss} {w=0.5u l=0.13u ng=1} {minimum NOR, en low holds the ring}}
        {RLM    n     {ready dlive vss vss} {w=0.5u l=0.13u ng=1} {minimum NOR, running timer holds the ring}}
        {RLP    p     {rlm dlive vdd vdd} {w=2u l=0.13u ng=1} {series pair, doubled width}}
        {RLQ    p     {ready enb rlm vdd} {w=2u l=0.13u ng=1} {series pair, doubled width}}
    }
}

# Ports in SPICE order, with their xschem pin symbols
set bias_ports {vdd iopin vss iopin en ipin pgate opin pcas opin ready opin}

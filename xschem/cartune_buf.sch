v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cartune_buf clock buffer} -700 -560 0 0 0.5 0.5 {}
T {While en is low, Mpull holds gate1 and stage1 at vdd, M1n_en and M2n_en open
the paths to vss and M2p_en holds stage2 high, so out stays low and no current flows.
After enable, gate1 falls through Rfeedback onto the trip point of stage 1, which
lies below that of stage 2, so out stays low until the input swings.} -700 250 0 0 0.25 0.25 {}
C {iopin.sym} -700 -460 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -430 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -400 0 0 {name=p3 lab=en}
C {ipin.sym} -700 -370 0 0 {name=p4 lab=in}
C {opin.sym} -700 -340 0 0 {name=p5 lab=out}

C {sg13g2_pr/cap_cmim.sym} -300 -200 0 0 {name=Ccouple
model=cap_cmim
w=5.0e-6
l=5.0e-6
m=1
spiceprefix=X
}
T {38 fF, passes 80% of swing, same unit as the ring's loads} -390 -155 0 0 0.2 0.2 {}
C {lab_pin.sym} -300 -230 0 0 {name=l1 lab=in}
C {lab_pin.sym} -300 -170 0 0 {name=l2 lab=gate1}

C {sg13g2_pr/sg13_lv_pmos.sym} -300 -350 0 0 {name=Mpull
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {small, little load and leakage} -390 -305 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 -380 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -320 -350 0 0 {name=l4 lab=en}
C {lab_pin.sym} -280 -320 0 0 {name=l5 lab=gate1}
C {lab_pin.sym} -280 -350 2 0 {name=l6 lab=vdd}

C {sg13g2_pr/rhigh.sym} -50 -350 0 0 {name=Rfeedback
w=0.5e-6
l=25e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
T {81 kOhm, corner 44 MHz, re-centres without overshoot} -140 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} -50 -380 0 0 {name=l7 lab=stage1}
C {lab_pin.sym} -50 -320 0 0 {name=l8 lab=gate1}

C {sg13g2_pr/sg13_lv_pmos.sym} 150 -200 0 0 {name=M1p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {input load copied on the ring nodes} 60 -155 0 0 0.2 0.2 {}
C {lab_pin.sym} 170 -230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 130 -200 0 0 {name=l10 lab=gate1}
C {lab_pin.sym} 170 -170 0 0 {name=l11 lab=stage1}
C {lab_pin.sym} 170 -200 2 0 {name=l12 lab=vdd}

C {sg13g2_pr/sg13_lv_nmos.sym} 150 -50 0 0 {name=M1n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {input load copied on the ring nodes} 60 -5 0 0 0.2 0.2 {}
C {lab_pin.sym} 170 -80 0 0 {name=l13 lab=stage1}
C {lab_pin.sym} 130 -50 0 0 {name=l14 lab=gate1}
C {lab_pin.sym} 170 -20 0 0 {name=l15 lab=footer1}
C {lab_pin.sym} 170 -50 2 0 {name=l16 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 150 100 0 0 {name=M1n_en
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {four times M1n, little trip shift} 60 145 0 0 0.2 0.2 {}
C {lab_pin.sym} 170 70 0 0 {name=l17 lab=footer1}
C {lab_pin.sym} 130 100 0 0 {name=l18 lab=en}
C {lab_pin.sym} 170 130 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 170 100 2 0 {name=l20 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 450 -350 0 0 {name=M2p_en
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {holds stage2 high while disabled} 360 -305 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 -380 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 430 -350 0 0 {name=l22 lab=en}
C {lab_pin.sym} 470 -320 0 0 {name=l23 lab=stage2}
C {lab_pin.sym} 470 -350 2 0 {name=l24 lab=vdd}

C {sg13g2_pr/sg13_lv_pmos.sym} 450 -200 0 0 {name=M2p
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {strong p, trip 30 to 130 mV above stage 1} 360 -155 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 -230 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 430 -200 0 0 {name=l26 lab=stage1}
C {lab_pin.sym} 470 -170 0 0 {name=l27 lab=stage2}
C {lab_pin.sym} 470 -200 2 0 {name=l28 lab=vdd}

C {sg13g2_pr/sg13_lv_nmos.sym} 450 -50 0 0 {name=M2n
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {weak series pair, with M2p sets the trip} 360 -5 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 -80 0 0 {name=l29 lab=stage2}
C {lab_pin.sym} 430 -50 0 0 {name=l30 lab=stage1}
C {lab_pin.sym} 470 -20 0 0 {name=l31 lab=footer2}
C {lab_pin.sym} 470 -50 2 0 {name=l32 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 450 100 0 0 {name=M2n_en
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {same as M2n, footer} 360 145 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 70 0 0 {name=l33 lab=footer2}
C {lab_pin.sym} 430 100 0 0 {name=l34 lab=en}
C {lab_pin.sym} 470 130 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 470 100 2 0 {name=l36 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 750 -200 0 0 {name=M3p
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {fast rise, restores duty lost in stage 2} 660 -155 0 0 0.2 0.2 {}
C {lab_pin.sym} 770 -230 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 730 -200 0 0 {name=l38 lab=stage2}
C {lab_pin.sym} 770 -170 0 0 {name=l39 lab=out}
C {lab_pin.sym} 770 -200 2 0 {name=l40 lab=vdd}

C {sg13g2_pr/sg13_lv_nmos.sym} 750 -50 0 0 {name=M3n
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {slow fall, restores duty lost in stage 2} 660 -5 0 0 0.2 0.2 {}
C {lab_pin.sym} 770 -80 0 0 {name=l41 lab=out}
C {lab_pin.sym} 730 -50 0 0 {name=l42 lab=stage2}
C {lab_pin.sym} 770 -20 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 770 -50 2 0 {name=l44 lab=vss}

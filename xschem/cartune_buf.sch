v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cartune_buf clock buffer} -700 -560 0 0 0.5 0.5 {}
T {While en is low, Mheader and M2n_en open every supply path, Mpull holds gate1 at vss
and M2p_en holds stage2 high, so out stays low.} -700 200 0 0 0.25 0.25 {}
C {iopin.sym} -700 -460 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -430 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -400 0 0 {name=p3 lab=en}
C {ipin.sym} -700 -370 0 0 {name=p4 lab=in}
C {opin.sym} -700 -340 0 0 {name=p5 lab=out}

C {sg13g2_pr/sg13_lv_pmos.sym} -550 -200 0 0 {name=Menable_p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {drives two small gates only} -640 -155 0 0 0.2 0.2 {}
C {lab_pin.sym} -530 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -570 -200 0 0 {name=l2 lab=en}
C {lab_pin.sym} -530 -170 0 0 {name=l3 lab=en_n}
C {lab_pin.sym} -530 -200 2 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -550 -50 0 0 {name=Menable_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {half the pmos width} -640 -5 0 0 0.2 0.2 {}
C {lab_pin.sym} -530 -80 0 0 {name=l5 lab=en_n}
C {lab_pin.sym} -570 -50 0 0 {name=l6 lab=en}
C {lab_pin.sym} -530 -20 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -530 -50 2 0 {name=l8 lab=vss}

C {sg13g2_pr/cap_cmim.sym} -300 -200 0 0 {name=Ccouple
model=cap_cmim
w=5.0e-6
l=5.0e-6
m=1
spiceprefix=X
}
T {38 fF, passes 80% of swing} -390 -155 0 0 0.2 0.2 {}
C {lab_pin.sym} -300 -230 0 0 {name=l9 lab=in}
C {lab_pin.sym} -300 -170 0 0 {name=l10 lab=gate1}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -50 0 0 {name=Mpull
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {small, little load and leakage} -390 -5 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 -80 0 0 {name=l11 lab=gate1}
C {lab_pin.sym} -320 -50 0 0 {name=l12 lab=en_n}
C {lab_pin.sym} -280 -20 0 0 {name=l13 lab=vss}
C {lab_pin.sym} -280 -50 2 0 {name=l14 lab=vss}

C {sg13g2_pr/rhigh.sym} -50 -350 0 0 {name=Rfeedback
w=0.5e-6
l=100e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
T {324 kOhm, corner 11 MHz, fast re-centring} -140 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} -50 -380 0 0 {name=l15 lab=stage1}
C {lab_pin.sym} -50 -320 0 0 {name=l16 lab=gate1}

C {sg13g2_pr/sg13_lv_pmos.sym} 150 -350 0 0 {name=Mheader
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {twice M1p, little trip shift} 60 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 170 -380 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 130 -350 0 0 {name=l18 lab=en_n}
C {lab_pin.sym} 170 -320 0 0 {name=l19 lab=header}
C {lab_pin.sym} 170 -350 2 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -200 0 0 {name=M1p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {input load shared with ring} 60 -155 0 0 0.2 0.2 {}
C {lab_pin.sym} 170 -230 0 0 {name=l21 lab=header}
C {lab_pin.sym} 130 -200 0 0 {name=l22 lab=gate1}
C {lab_pin.sym} 170 -170 0 0 {name=l23 lab=stage1}
C {lab_pin.sym} 170 -200 2 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -50 0 0 {name=M1n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {input load shared with ring} 60 -5 0 0 0.2 0.2 {}
C {lab_pin.sym} 170 -80 0 0 {name=l25 lab=stage1}
C {lab_pin.sym} 130 -50 0 0 {name=l26 lab=gate1}
C {lab_pin.sym} 170 -20 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 170 -50 2 0 {name=l28 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 450 -350 0 0 {name=M2p_en
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {holds stage2 high while disabled} 360 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 -380 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 430 -350 0 0 {name=l30 lab=en}
C {lab_pin.sym} 470 -320 0 0 {name=l31 lab=stage2}
C {lab_pin.sym} 470 -350 2 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -200 0 0 {name=M2p
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {matches series pair, 50% duty} 360 -155 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 -230 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 430 -200 0 0 {name=l34 lab=stage1}
C {lab_pin.sym} 470 -170 0 0 {name=l35 lab=stage2}
C {lab_pin.sym} 470 -200 2 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -50 0 0 {name=M2n
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {series pair sharpens stage1 edges} 360 -5 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 -80 0 0 {name=l37 lab=stage2}
C {lab_pin.sym} 430 -50 0 0 {name=l38 lab=stage1}
C {lab_pin.sym} 470 -20 0 0 {name=l39 lab=footer}
C {lab_pin.sym} 470 -50 2 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 100 0 0 {name=M2n_en
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {same as M2n, footer} 360 145 0 0 0.2 0.2 {}
C {lab_pin.sym} 470 70 0 0 {name=l41 lab=footer}
C {lab_pin.sym} 430 100 0 0 {name=l42 lab=en}
C {lab_pin.sym} 470 130 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 470 100 2 0 {name=l44 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 750 -200 0 0 {name=M3p
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {100 ps edges into 45 fF} 660 -155 0 0 0.2 0.2 {}
C {lab_pin.sym} 770 -230 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 730 -200 0 0 {name=l46 lab=stage2}
C {lab_pin.sym} 770 -170 0 0 {name=l47 lab=out}
C {lab_pin.sym} 770 -200 2 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -50 0 0 {name=M3n
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {half M3p, equal edges} 660 -5 0 0 0.2 0.2 {}
C {lab_pin.sym} 770 -80 0 0 {name=l49 lab=out}
C {lab_pin.sym} 730 -50 0 0 {name=l50 lab=stage2}
C {lab_pin.sym} 770 -20 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 770 -50 2 0 {name=l52 lab=vss}

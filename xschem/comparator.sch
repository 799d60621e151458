v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

T {StrongARM comparator with SR latch} -400 -500 0 0 0.6 0.6 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vssa}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=inn}
C {opin.sym} -400 -250 0 0 {name=p6 lab=q}
C {opin.sym} -400 -220 0 0 {name=p7 lab=qb}
T {StrongARM} -60 -110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNT
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vssa}
T {clocked tail, off in precharge} -40 42 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 0 {name=MN1
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 -30 0 1 {name=l5 sig_type=std_logic lab=x1}
C {lab_pin.sym} 320 0 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 360 30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 360 0 0 1 {name=l8 sig_type=std_logic lab=vssa}
T {input pair, 2 um2 each: offset sigma 5.5 mV over 16 mismatch seeds at tt} 300 42 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 0 0 0 {name=MN2
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 -30 0 1 {name=l9 sig_type=std_logic lab=x2}
C {lab_pin.sym} 660 0 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 700 30 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 700 0 0 1 {name=l12 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l13 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 230 0 1 {name=l15 sig_type=std_logic lab=x1}
C {lab_pin.sym} 20 200 0 1 {name=l16 sig_type=std_logic lab=vssa}
T {latch pair} -40 242 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 200 0 0 {name=MN4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 170 0 1 {name=l17 sig_type=std_logic lab=b}
C {lab_pin.sym} 320 200 0 0 {name=l18 sig_type=std_logic lab=a}
C {lab_pin.sym} 360 230 0 1 {name=l19 sig_type=std_logic lab=x2}
C {lab_pin.sym} 360 200 0 1 {name=l20 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 200 0 0 {name=MP3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 170 0 1 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 660 200 0 0 {name=l22 sig_type=std_logic lab=b}
C {lab_pin.sym} 700 230 0 1 {name=l23 sig_type=std_logic lab=a}
C {lab_pin.sym} 700 200 0 1 {name=l24 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 200 0 0 {name=MP4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1040 170 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1000 200 0 0 {name=l26 sig_type=std_logic lab=a}
C {lab_pin.sym} 1040 230 0 1 {name=l27 sig_type=std_logic lab=b}
C {lab_pin.sym} 1040 200 0 1 {name=l28 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 400 0 0 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 430 0 1 {name=l31 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 400 0 1 {name=l32 sig_type=std_logic lab=vdda}
T {precharge} -40 442 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 400 0 0 {name=MPB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 360 370 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 400 0 0 {name=l34 sig_type=std_logic lab=clk}
C {lab_pin.sym} 360 430 0 1 {name=l35 sig_type=std_logic lab=b}
C {lab_pin.sym} 360 400 0 1 {name=l36 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 400 0 0 {name=MPX1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 370 0 1 {name=l37 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 660 400 0 0 {name=l38 sig_type=std_logic lab=clk}
C {lab_pin.sym} 700 430 0 1 {name=l39 sig_type=std_logic lab=x1}
C {lab_pin.sym} 700 400 0 1 {name=l40 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 400 0 0 {name=MPX2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1040 370 0 1 {name=l41 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1000 400 0 0 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1040 430 0 1 {name=l43 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1040 400 0 1 {name=l44 sig_type=std_logic lab=vdda}
T {Output buffers} -60 690 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPIA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 770 0 1 {name=l45 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 800 0 0 {name=l46 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 830 0 1 {name=l47 sig_type=std_logic lab=ai}
C {lab_pin.sym} 20 800 0 1 {name=l48 sig_type=std_logic lab=vdda}
T {buffers give a and b equal loads whatever the latch holds} -40 842 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 800 0 0 {name=MNIA
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 770 0 1 {name=l49 sig_type=std_logic lab=ai}
C {lab_pin.sym} 320 800 0 0 {name=l50 sig_type=std_logic lab=a}
C {lab_pin.sym} 360 830 0 1 {name=l51 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 360 800 0 1 {name=l52 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 800 0 0 {name=MPIB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 770 0 1 {name=l53 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 660 800 0 0 {name=l54 sig_type=std_logic lab=b}
C {lab_pin.sym} 700 830 0 1 {name=l55 sig_type=std_logic lab=bi}
C {lab_pin.sym} 700 800 0 1 {name=l56 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 800 0 0 {name=MNIB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 770 0 1 {name=l57 sig_type=std_logic lab=bi}
C {lab_pin.sym} 1000 800 0 0 {name=l58 sig_type=std_logic lab=b}
C {lab_pin.sym} 1040 830 0 1 {name=l59 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1040 800 0 1 {name=l60 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPOA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 970 0 1 {name=l61 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1000 0 0 {name=l62 sig_type=std_logic lab=ai}
C {lab_pin.sym} 20 1030 0 1 {name=l63 sig_type=std_logic lab=ao}
C {lab_pin.sym} 20 1000 0 1 {name=l64 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1000 0 0 {name=MNOA
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 970 0 1 {name=l65 sig_type=std_logic lab=ao}
C {lab_pin.sym} 320 1000 0 0 {name=l66 sig_type=std_logic lab=ai}
C {lab_pin.sym} 360 1030 0 1 {name=l67 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 360 1000 0 1 {name=l68 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1000 0 0 {name=MPOB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 970 0 1 {name=l69 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 660 1000 0 0 {name=l70 sig_type=std_logic lab=bi}
C {lab_pin.sym} 700 1030 0 1 {name=l71 sig_type=std_logic lab=bo}
C {lab_pin.sym} 700 1000 0 1 {name=l72 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1000 0 0 {name=MNOB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 970 0 1 {name=l73 sig_type=std_logic lab=bo}
C {lab_pin.sym} 1000 1000 0 0 {name=l74 sig_type=std_logic lab=bi}
C {lab_pin.sym} 1040 1030 0 1 {name=l75 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1040 1000 0 1 {name=l76 sig_type=std_logic lab=vssa}
T {SR latch} -60 1290 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPQ1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1370 0 1 {name=l77 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1400 0 0 {name=l78 sig_type=std_logic lab=ao}
C {lab_pin.sym} 20 1430 0 1 {name=l79 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 1400 0 1 {name=l80 sig_type=std_logic lab=vdda}
T {ao falls when inp is higher and sets q} -40 1442 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1400 0 0 {name=MPQ2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 360 1370 0 1 {name=l81 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 1400 0 0 {name=l82 sig_type=std_logic lab=qb}
C {lab_pin.sym} 360 1430 0 1 {name=l83 sig_type=std_logic lab=q}
C {lab_pin.sym} 360 1400 0 1 {name=l84 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1400 0 0 {name=MNQ1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 1370 0 1 {name=l85 sig_type=std_logic lab=q}
C {lab_pin.sym} 660 1400 0 0 {name=l86 sig_type=std_logic lab=ao}
C {lab_pin.sym} 700 1430 0 1 {name=l87 sig_type=std_logic lab=sq}
C {lab_pin.sym} 700 1400 0 1 {name=l88 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1400 0 0 {name=MNQ2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 1370 0 1 {name=l89 sig_type=std_logic lab=sq}
C {lab_pin.sym} 1000 1400 0 0 {name=l90 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1040 1430 0 1 {name=l91 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1040 1400 0 1 {name=l92 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPR1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1570 0 1 {name=l93 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1600 0 0 {name=l94 sig_type=std_logic lab=bo}
C {lab_pin.sym} 20 1630 0 1 {name=l95 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 1600 0 1 {name=l96 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1600 0 0 {name=MPR2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 360 1570 0 1 {name=l97 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 1600 0 0 {name=l98 sig_type=std_logic lab=q}
C {lab_pin.sym} 360 1630 0 1 {name=l99 sig_type=std_logic lab=qb}
C {lab_pin.sym} 360 1600 0 1 {name=l100 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1600 0 0 {name=MNR1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 1570 0 1 {name=l101 sig_type=std_logic lab=qb}
C {lab_pin.sym} 660 1600 0 0 {name=l102 sig_type=std_logic lab=bo}
C {lab_pin.sym} 700 1630 0 1 {name=l103 sig_type=std_logic lab=sr}
C {lab_pin.sym} 700 1600 0 1 {name=l104 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1600 0 0 {name=MNR2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 1570 0 1 {name=l105 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1000 1600 0 0 {name=l106 sig_type=std_logic lab=q}
C {lab_pin.sym} 1040 1630 0 1 {name=l107 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1040 1600 0 1 {name=l108 sig_type=std_logic lab=vssa}

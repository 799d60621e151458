v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

T {Folded-cascode OTA for the second integrator} -400 -500 0 0 0.6 0.6 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vssa}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=pd}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=pdb}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=ib}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=vcmo}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=inp}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=inn}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=cms}
C {ipin.sym} -400 -130 0 0 {name=p10 lab=cmsb}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=cmt}
C {ipin.sym} -400 -70 0 0 {name=p12 lab=cmtb}
C {opin.sym} -400 -40 0 0 {name=p13 lab=outp}
C {opin.sym} -400 -10 0 0 {name=p14 lab=outn}
T {Bias from ib} -60 -110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPIB
l=1u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {input diode, 5 uA, same density as the tail} -40 42 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 0 0 0 {name=MPBN
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 360 -30 0 1 {name=l5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 0 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 360 30 0 1 {name=l7 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 360 0 0 1 {name=l8 sig_type=std_logic lab=vdda}
T {2 uA into the sink reference} 300 42 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 0 0 0 {name=MNBN
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 -30 0 1 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 660 0 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 700 30 0 1 {name=l11 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 700 0 0 1 {name=l12 sig_type=std_logic lab=vssa}
T {sink replica at a quarter width} 640 42 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 0 0 0 {name=MPBC
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1040 -30 0 1 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1000 0 0 0 {name=l14 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1040 30 0 1 {name=l15 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1040 0 0 1 {name=l16 sig_type=std_logic lab=vdda}
T {2 uA into the cascode bias} 980 42 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNCD
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=xcn}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=vssa}
T {cascode replica at half width} -40 242 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 200 0 0 {name=MNCR
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 170 0 1 {name=l21 sig_type=std_logic lab=xcn}
C {lab_pin.sym} 320 200 0 0 {name=l22 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 360 230 0 1 {name=l23 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 360 200 0 1 {name=l24 sig_type=std_logic lab=vssa}
T {long triode device sets about 0.2 V} 300 242 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 200 0 0 {name=MNBP
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 170 0 1 {name=l25 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 660 200 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 700 230 0 1 {name=l27 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 700 200 0 1 {name=l28 sig_type=std_logic lab=vssa}
T {2 uA out of the PMOS cascode bias} 640 242 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 200 0 0 {name=MPCD
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1040 170 0 1 {name=l29 sig_type=std_logic lab=xcp}
C {lab_pin.sym} 1000 200 0 0 {name=l30 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1040 230 0 1 {name=l31 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1040 200 0 1 {name=l32 sig_type=std_logic lab=vdda}
T {PMOS cascode replica at half width} 980 242 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPCR
l=4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 430 0 1 {name=l35 sig_type=std_logic lab=xcp}
C {lab_pin.sym} 20 400 0 1 {name=l36 sig_type=std_logic lab=vdda}
T {long triode device sets about 0.2 V} -40 442 0 0 0.18 0.18 {layer=8}
T {Power down} -60 490 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPDIB
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 1 {name=l37 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 600 0 0 {name=l38 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 630 0 1 {name=l39 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 600 0 1 {name=l40 sig_type=std_logic lab=vdda}
T {turns every PMOS off} -40 642 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 600 0 0 {name=MPDCP
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 360 570 0 1 {name=l41 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 600 0 0 {name=l42 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 360 630 0 1 {name=l43 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 360 600 0 1 {name=l44 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 600 0 0 {name=MNDBN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 570 0 1 {name=l45 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 660 600 0 0 {name=l46 sig_type=std_logic lab=pd}
C {lab_pin.sym} 700 630 0 1 {name=l47 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 700 600 0 1 {name=l48 sig_type=std_logic lab=vssa}
T {short NMOS for low leakage} 640 642 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 600 0 0 {name=MNDCN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 570 0 1 {name=l49 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1000 600 0 0 {name=l50 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1040 630 0 1 {name=l51 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1040 600 0 1 {name=l52 sig_type=std_logic lab=vssa}
T {minimum width: off, it leaks the CMFB gate between transfers} -40 842 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNDFB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 770 0 1 {name=l53 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} -20 800 0 0 {name=l54 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 830 0 1 {name=l55 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 800 0 1 {name=l56 sig_type=std_logic lab=vssa}
T {Folded cascode} -60 890 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPT
l=1u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 970 0 1 {name=l57 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1000 0 0 {name=l58 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 1030 0 1 {name=l59 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 1000 0 1 {name=l60 sig_type=std_logic lab=vdda}
T {8 uA tail} -40 1042 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1000 0 0 {name=MP1
l=0.5u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 360 970 0 1 {name=l61 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 1000 0 0 {name=l62 sig_type=std_logic lab=inp}
C {lab_pin.sym} 360 1030 0 1 {name=l63 sig_type=std_logic lab=fn}
C {lab_pin.sym} 360 1000 0 1 {name=l64 sig_type=std_logic lab=tail}
T {input pair in weak inversion, body on the tail for headroom at 0.4 V} 300 1042 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1000 0 0 {name=MP2
l=0.5u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 970 0 1 {name=l65 sig_type=std_logic lab=tail}
C {lab_pin.sym} 660 1000 0 0 {name=l66 sig_type=std_logic lab=inn}
C {lab_pin.sym} 700 1030 0 1 {name=l67 sig_type=std_logic lab=fp}
C {lab_pin.sym} 700 1000 0 1 {name=l68 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPSP
l=1u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1170 0 1 {name=l69 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1200 0 0 {name=l70 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 1230 0 1 {name=l71 sig_type=std_logic lab=yp}
C {lab_pin.sym} 20 1200 0 1 {name=l72 sig_type=std_logic lab=vdda}
T {4 uA top source} -40 1242 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1200 0 0 {name=MPSN
l=1u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 360 1170 0 1 {name=l73 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 1200 0 0 {name=l74 sig_type=std_logic lab=ib}
C {lab_pin.sym} 360 1230 0 1 {name=l75 sig_type=std_logic lab=yn}
C {lab_pin.sym} 360 1200 0 1 {name=l76 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1200 0 0 {name=MPCP
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 1170 0 1 {name=l77 sig_type=std_logic lab=yp}
C {lab_pin.sym} 660 1200 0 0 {name=l78 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 700 1230 0 1 {name=l79 sig_type=std_logic lab=outp}
C {lab_pin.sym} 700 1200 0 1 {name=l80 sig_type=std_logic lab=vdda}
T {PMOS cascode} 640 1242 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 1200 0 0 {name=MPCN
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1040 1170 0 1 {name=l81 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1000 1200 0 0 {name=l82 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1040 1230 0 1 {name=l83 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1040 1200 0 1 {name=l84 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNCP
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1370 0 1 {name=l85 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 1400 0 0 {name=l86 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 20 1430 0 1 {name=l87 sig_type=std_logic lab=fp}
C {lab_pin.sym} 20 1400 0 1 {name=l88 sig_type=std_logic lab=vssa}
T {short NMOS cascode keeps the folding pole high} -40 1442 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1400 0 0 {name=MNCN
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 1370 0 1 {name=l89 sig_type=std_logic lab=outn}
C {lab_pin.sym} 320 1400 0 0 {name=l90 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 360 1430 0 1 {name=l91 sig_type=std_logic lab=fn}
C {lab_pin.sym} 360 1400 0 1 {name=l92 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1400 0 0 {name=MNSP
l=2u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 1370 0 1 {name=l93 sig_type=std_logic lab=fp}
C {lab_pin.sym} 660 1400 0 0 {name=l94 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 700 1430 0 1 {name=l95 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 700 1400 0 1 {name=l96 sig_type=std_logic lab=vssa}
T {8 uA sink, gate driven by the CMFB} 640 1442 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1400 0 0 {name=MNSN
l=2u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 1370 0 1 {name=l97 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1000 1400 0 0 {name=l98 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1040 1430 0 1 {name=l99 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1040 1400 0 1 {name=l100 sig_type=std_logic lab=vssa}
T {Switched-capacitor CMFB} -60 1490 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CCP
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 1570 0 1 {name=l101 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 1630 0 1 {name=l102 sig_type=std_logic lab=vcmfb}
T {sense capacitor} -40 1642 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 340 1600 0 0 {name=CCN
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 340 1570 0 1 {name=l103 sig_type=std_logic lab=outn}
C {lab_pin.sym} 340 1630 0 1 {name=l104 sig_type=std_logic lab=vcmfb}
C {sg13g2_pr/cap_cmim.sym} 680 1600 0 0 {name=CSP
model=cap_cmim
w=4.5e-6
l=4.5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 680 1570 0 1 {name=l105 sig_type=std_logic lab=cmop}
C {lab_pin.sym} 680 1630 0 1 {name=l106 sig_type=std_logic lab=cmbp}
T {refresh capacitor} 640 1642 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1020 1600 0 0 {name=CSN
model=cap_cmim
w=4.5e-6
l=4.5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 1 {name=l107 sig_type=std_logic lab=cmon}
C {lab_pin.sym} 1020 1630 0 1 {name=l108 sig_type=std_logic lab=cmbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MNSOP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1770 0 1 {name=l109 sig_type=std_logic lab=cmop}
C {lab_pin.sym} -20 1800 0 0 {name=l110 sig_type=std_logic lab=cms}
C {lab_pin.sym} 20 1830 0 1 {name=l111 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 20 1800 0 1 {name=l112 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 1800 0 0 {name=MPSOP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 170 1770 0 1 {name=l113 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 130 1800 0 0 {name=l114 sig_type=std_logic lab=cmsb}
C {lab_pin.sym} 170 1830 0 1 {name=l115 sig_type=std_logic lab=cmop}
C {lab_pin.sym} 170 1800 0 1 {name=l116 sig_type=std_logic lab=vdda}
T {minimum gates: their charge injection offsets the output common mode} -40 1842 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1800 0 0 {name=MNSON
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 1770 0 1 {name=l117 sig_type=std_logic lab=cmon}
C {lab_pin.sym} 320 1800 0 0 {name=l118 sig_type=std_logic lab=cms}
C {lab_pin.sym} 360 1830 0 1 {name=l119 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 360 1800 0 1 {name=l120 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 490 1800 0 0 {name=MPSON
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 510 1770 0 1 {name=l121 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 470 1800 0 0 {name=l122 sig_type=std_logic lab=cmsb}
C {lab_pin.sym} 510 1830 0 1 {name=l123 sig_type=std_logic lab=cmon}
C {lab_pin.sym} 510 1800 0 1 {name=l124 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1800 0 0 {name=MNTOP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 1770 0 1 {name=l125 sig_type=std_logic lab=cmop}
C {lab_pin.sym} 660 1800 0 0 {name=l126 sig_type=std_logic lab=cmt}
C {lab_pin.sym} 700 1830 0 1 {name=l127 sig_type=std_logic lab=outp}
C {lab_pin.sym} 700 1800 0 1 {name=l128 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 830 1800 0 0 {name=MPTOP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 850 1770 0 1 {name=l129 sig_type=std_logic lab=outp}
C {lab_pin.sym} 810 1800 0 0 {name=l130 sig_type=std_logic lab=cmtb}
C {lab_pin.sym} 850 1830 0 1 {name=l131 sig_type=std_logic lab=cmop}
C {lab_pin.sym} 850 1800 0 1 {name=l132 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1800 0 0 {name=MNTON
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 1770 0 1 {name=l133 sig_type=std_logic lab=cmon}
C {lab_pin.sym} 1000 1800 0 0 {name=l134 sig_type=std_logic lab=cmt}
C {lab_pin.sym} 1040 1830 0 1 {name=l135 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1040 1800 0 1 {name=l136 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1170 1800 0 0 {name=MPTON
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1190 1770 0 1 {name=l137 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1150 1800 0 0 {name=l138 sig_type=std_logic lab=cmtb}
C {lab_pin.sym} 1190 1830 0 1 {name=l139 sig_type=std_logic lab=cmon}
C {lab_pin.sym} 1190 1800 0 1 {name=l140 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MNSBP
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1970 0 1 {name=l141 sig_type=std_logic lab=cmbp}
C {lab_pin.sym} -20 2000 0 0 {name=l142 sig_type=std_logic lab=cms}
C {lab_pin.sym} 20 2030 0 1 {name=l143 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 2000 0 1 {name=l144 sig_type=std_logic lab=vssa}
T {NMOS alone near 0.35 V, minimum width: at 0.5 um their charge set the output common mode 37 mV high at ff 105 C} -40 2042 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 2000 0 0 {name=MNSBN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 1970 0 1 {name=l145 sig_type=std_logic lab=cmbn}
C {lab_pin.sym} 320 2000 0 0 {name=l146 sig_type=std_logic lab=cms}
C {lab_pin.sym} 360 2030 0 1 {name=l147 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 360 2000 0 1 {name=l148 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 2000 0 0 {name=MNTBP
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 1970 0 1 {name=l149 sig_type=std_logic lab=cmbp}
C {lab_pin.sym} 660 2000 0 0 {name=l150 sig_type=std_logic lab=cmt}
C {lab_pin.sym} 700 2030 0 1 {name=l151 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 700 2000 0 1 {name=l152 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 2000 0 0 {name=MNTBN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 1970 0 1 {name=l153 sig_type=std_logic lab=cmbn}
C {lab_pin.sym} 1000 2000 0 0 {name=l154 sig_type=std_logic lab=cmt}
C {lab_pin.sym} 1040 2030 0 1 {name=l155 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1040 2000 0 1 {name=l156 sig_type=std_logic lab=vssa}

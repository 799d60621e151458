v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ota1 gain-boosted folded cascode} 0 -160 0 0 0.6 0.6 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vssa}
C {ipin.sym} -400 80 0 0 {name=p3 lab=pd}
C {ipin.sym} -400 120 0 0 {name=p4 lab=pdb}
C {iopin.sym} -400 160 0 0 {name=p5 lab=ib}
C {ipin.sym} -400 200 0 0 {name=p6 lab=vcmo}
C {ipin.sym} -400 240 0 0 {name=p7 lab=inp}
C {ipin.sym} -400 280 0 0 {name=p8 lab=inn}
C {ipin.sym} -400 320 0 0 {name=p9 lab=cms}
C {ipin.sym} -400 360 0 0 {name=p10 lab=cmsb}
C {ipin.sym} -400 400 0 0 {name=p11 lab=cmt}
C {ipin.sym} -400 440 0 0 {name=p12 lab=cmtb}
C {opin.sym} -400 480 0 0 {name=p13 lab=outp}
C {opin.sym} -400 520 0 0 {name=p14 lab=outn}
C {opin.sym} -400 560 0 0 {name=p15 lab=bop}
C {opin.sym} -400 600 0 0 {name=p16 lab=bon}
C {ipin.sym} -400 640 0 0 {name=p17 lab=gcp}
C {ipin.sym} -400 680 0 0 {name=p18 lab=gcn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPIB w=32u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l20 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l21 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 0 0 1 {name=l22 sig_type=std_logic lab=vdda}
T {ib diode, 5 uA; L = 1 um keeps every PMOS source near weak inversion, so the stack fits 1.08 V when hot} -40 48 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=MPBN w=32u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l23 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 220 0 0 0 {name=l24 sig_type=std_logic lab=ib}
C {lab_pin.sym} 260 30 0 1 {name=l25 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 260 0 0 1 {name=l26 sig_type=std_logic lab=vdda}
T {5 uA into the sink diode} 200 48 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 260 0 0 {name=MNBN w=8u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 230 0 1 {name=l27 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 260 0 0 {name=l28 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 260 290 0 1 {name=l29 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 260 260 0 1 {name=l30 sig_type=std_logic lab=vssa}
T {sink reference, same density as the sinks; L = 2 um for headroom} 200 308 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MPREF w=16u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l31 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 460 0 0 0 {name=l32 sig_type=std_logic lab=ib}
C {lab_pin.sym} 500 30 0 1 {name=l33 sig_type=std_logic lab=vref}
C {lab_pin.sym} 500 0 0 1 {name=l34 sig_type=std_logic lab=vdda}
T {2.5 uA into the booster reference} 440 48 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 260 0 0 {name=RREF w=1u l=20u model=rppd body=vssa spiceprefix=X b=9 m=1}
C {lab_pin.sym} 480 230 0 0 {name=l35 sig_type=std_logic lab=vref}
C {lab_pin.sym} 480 290 0 0 {name=l36 sig_type=std_logic lab=vssa}
T {55 kOhm, folding nodes at 0.14 V at tt and 0.18 V hot, just above the sinks' saturation} 440 308 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MPCD w=8u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l37 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 700 0 0 0 {name=l38 sig_type=std_logic lab=pcd}
C {lab_pin.sym} 740 30 0 1 {name=l39 sig_type=std_logic lab=pcd}
C {lab_pin.sym} 740 0 0 1 {name=l40 sig_type=std_logic lab=vdda}
T {sets the cascode gate so the top sources and the cascodes share the high side's headroom} 680 48 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 260 0 0 {name=RCP w=1u l=10u model=rppd body=vssa spiceprefix=X b=1 m=1}
C {lab_pin.sym} 720 230 0 0 {name=l41 sig_type=std_logic lab=pcd}
C {lab_pin.sym} 720 290 0 0 {name=l42 sig_type=std_logic lab=vcp}
T {5.6 kOhm trims the split of that headroom} 680 308 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 520 0 0 {name=MNCP w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 490 0 1 {name=l43 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 700 520 0 0 {name=l44 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 740 550 0 1 {name=l45 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 740 520 0 1 {name=l46 sig_type=std_logic lab=vssa}
T {2.5 uA for the cascode bias} 680 568 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPTAIL w=64u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l47 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1180 0 0 0 {name=l48 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1220 30 0 1 {name=l49 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 0 0 1 {name=l50 sig_type=std_logic lab=vdda}
T {10 uA tail, wide for headroom at slow} 1160 48 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=MPINP w=32u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l51 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 260 0 0 {name=l52 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1220 290 0 1 {name=l53 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1220 260 0 1 {name=l54 sig_type=std_logic lab=tail}
T {weak inversion, gm about 120 uS for 30 MHz loop} 1160 308 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 260 0 0 {name=MPINN w=32u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 230 0 1 {name=l55 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1420 260 0 0 {name=l56 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1460 290 0 1 {name=l57 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1460 260 0 1 {name=l58 sig_type=std_logic lab=tail}
T {matched to MPINP} 1400 308 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MPTOPP w=24u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l59 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1660 0 0 0 {name=l60 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1700 30 0 1 {name=l61 sig_type=std_logic lab=tpp}
C {lab_pin.sym} 1700 0 0 1 {name=l62 sig_type=std_logic lab=vdda}
T {3.75 uA, so the output branch sits in weak inversion at the high extreme} 1640 48 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=MPTOPN w=24u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l63 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1900 0 0 0 {name=l64 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1940 30 0 1 {name=l65 sig_type=std_logic lab=tpn}
C {lab_pin.sym} 1940 0 0 1 {name=l66 sig_type=std_logic lab=vdda}
T {matched to MPTOPP} 1880 48 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 260 0 0 {name=MPCASP w=48u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l67 sig_type=std_logic lab=tpp}
C {lab_pin.sym} 1660 260 0 0 {name=l68 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1700 290 0 1 {name=l69 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1700 260 0 1 {name=l70 sig_type=std_logic lab=vdda}
T {wide and short, saturated with 0.14 V at 105 C} 1640 308 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 260 0 0 {name=MPCASN w=48u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 230 0 1 {name=l71 sig_type=std_logic lab=tpn}
C {lab_pin.sym} 1900 260 0 0 {name=l72 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1940 290 0 1 {name=l73 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1940 260 0 1 {name=l74 sig_type=std_logic lab=vdda}
T {matched to MPCASP} 1880 308 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 520 0 0 {name=MNCASP w=20u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 490 0 1 {name=l75 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1660 520 0 0 {name=l76 sig_type=std_logic lab=gcp}
C {lab_pin.sym} 1700 550 0 1 {name=l77 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1700 520 0 1 {name=l78 sig_type=std_logic lab=vssa}
T {W/L = 20 keeps it saturated at the low extreme; L = 1 um keeps the folding pole high} 1640 568 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 520 0 0 {name=MNCASN w=20u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 490 0 1 {name=l79 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1900 520 0 0 {name=l80 sig_type=std_logic lab=gcn}
C {lab_pin.sym} 1940 550 0 1 {name=l81 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1940 520 0 1 {name=l82 sig_type=std_logic lab=vssa}
T {matched to MNCASP} 1880 568 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=MNSFP w=8u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 1 {name=l83 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1180 780 0 0 {name=l84 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 810 0 1 {name=l85 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1220 780 0 1 {name=l86 sig_type=std_logic lab=vssa}
T {fixed share of the 8.75 uA sink} 1160 828 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 780 0 0 {name=MNSFN w=8u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 750 0 1 {name=l87 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1420 780 0 0 {name=l88 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1460 810 0 1 {name=l89 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1460 780 0 1 {name=l90 sig_type=std_logic lab=vssa}
T {matched to MNSFP} 1400 828 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 780 0 0 {name=MNSCP w=6u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 750 0 1 {name=l91 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1660 780 0 0 {name=l92 sig_type=std_logic lab=cm}
C {lab_pin.sym} 1700 810 0 1 {name=l93 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1700 780 0 1 {name=l94 sig_type=std_logic lab=vssa}
T {CMFB share of the sink, 3.75 uA} 1640 828 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 780 0 0 {name=MNSCN w=6u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 750 0 1 {name=l95 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1900 780 0 0 {name=l96 sig_type=std_logic lab=cm}
C {lab_pin.sym} 1940 810 0 1 {name=l97 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1940 780 0 1 {name=l98 sig_type=std_logic lab=vssa}
T {matched to MNSCP} 1880 828 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MPBTP w=16u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l99 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2380 0 0 0 {name=l100 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2420 30 0 1 {name=l101 sig_type=std_logic lab=btp}
C {lab_pin.sym} 2420 0 0 1 {name=l102 sig_type=std_logic lab=vdda}
T {2.5 uA booster tail} 2360 48 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 260 0 0 {name=MPBAP w=4u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 230 0 1 {name=l103 sig_type=std_logic lab=btp}
C {lab_pin.sym} 2380 260 0 0 {name=l104 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2420 290 0 1 {name=l105 sig_type=std_logic lab=bdp}
C {lab_pin.sym} 2420 260 0 1 {name=l106 sig_type=std_logic lab=vdda}
T {bulk at vdda lifts the tail node for output headroom} 2360 308 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 260 0 0 {name=MPBBP w=4u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 230 0 1 {name=l107 sig_type=std_logic lab=btp}
C {lab_pin.sym} 2620 260 0 0 {name=l108 sig_type=std_logic lab=xp}
C {lab_pin.sym} 2660 290 0 1 {name=l109 sig_type=std_logic lab=bop}
C {lab_pin.sym} 2660 260 0 1 {name=l110 sig_type=std_logic lab=vdda}
T {senses the folding node} 2600 308 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 520 0 0 {name=MNBDP w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 490 0 1 {name=l111 sig_type=std_logic lab=bdp}
C {lab_pin.sym} 2380 520 0 0 {name=l112 sig_type=std_logic lab=bdp}
C {lab_pin.sym} 2420 550 0 1 {name=l113 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2420 520 0 1 {name=l114 sig_type=std_logic lab=vssa}
T {short mirror puts its pole near 200 MHz, far above the booster unity gain} 2360 568 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 520 0 0 {name=MNBOP w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 490 0 1 {name=l115 sig_type=std_logic lab=bop}
C {lab_pin.sym} 2620 520 0 0 {name=l116 sig_type=std_logic lab=bdp}
C {lab_pin.sym} 2660 550 0 1 {name=l117 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2660 520 0 1 {name=l118 sig_type=std_logic lab=vssa}
T {matched to the diode} 2600 568 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 0 0 0 {name=MPBTN w=16u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 1 {name=l119 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2860 0 0 0 {name=l120 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2900 30 0 1 {name=l121 sig_type=std_logic lab=btn}
C {lab_pin.sym} 2900 0 0 1 {name=l122 sig_type=std_logic lab=vdda}
T {2.5 uA booster tail} 2840 48 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 260 0 0 {name=MPBAN w=4u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 230 0 1 {name=l123 sig_type=std_logic lab=btn}
C {lab_pin.sym} 2860 260 0 0 {name=l124 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2900 290 0 1 {name=l125 sig_type=std_logic lab=bdn}
C {lab_pin.sym} 2900 260 0 1 {name=l126 sig_type=std_logic lab=vdda}
T {bulk at vdda lifts the tail node for output headroom} 2840 308 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 260 0 0 {name=MPBBN w=4u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 230 0 1 {name=l127 sig_type=std_logic lab=btn}
C {lab_pin.sym} 3100 260 0 0 {name=l128 sig_type=std_logic lab=xn}
C {lab_pin.sym} 3140 290 0 1 {name=l129 sig_type=std_logic lab=bon}
C {lab_pin.sym} 3140 260 0 1 {name=l130 sig_type=std_logic lab=vdda}
T {senses the folding node} 3080 308 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 520 0 0 {name=MNBDN w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 490 0 1 {name=l131 sig_type=std_logic lab=bdn}
C {lab_pin.sym} 2860 520 0 0 {name=l132 sig_type=std_logic lab=bdn}
C {lab_pin.sym} 2900 550 0 1 {name=l133 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2900 520 0 1 {name=l134 sig_type=std_logic lab=vssa}
T {short mirror puts its pole near 200 MHz} 2840 568 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 520 0 0 {name=MNBON w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 490 0 1 {name=l135 sig_type=std_logic lab=bon}
C {lab_pin.sym} 3100 520 0 0 {name=l136 sig_type=std_logic lab=bdn}
C {lab_pin.sym} 3140 550 0 1 {name=l137 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3140 520 0 1 {name=l138 sig_type=std_logic lab=vssa}
T {matched to the diode} 3080 568 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1040 0 0 {name=CCP model=cap_cmim w=5.1u l=5.1u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1010 0 0 {name=l139 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2400 1070 0 0 {name=l140 sig_type=std_logic lab=cm}
T {40 fF sense} 2360 1088 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2640 1040 0 0 {name=CCN model=cap_cmim w=5.1u l=5.1u m=1 spiceprefix=X}
C {lab_pin.sym} 2640 1010 0 0 {name=l141 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2640 1070 0 0 {name=l142 sig_type=std_logic lab=cm}
T {40 fF sense} 2600 1088 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2880 1040 0 0 {name=CSP model=cap_cmim w=5.1u l=5.1u m=1 spiceprefix=X}
C {lab_pin.sym} 2880 1010 0 0 {name=l143 sig_type=std_logic lab=ap}
C {lab_pin.sym} 2880 1070 0 0 {name=l144 sig_type=std_logic lab=bp}
T {40 fF refresh, about 6 periods to 1 mV} 2840 1088 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3120 1040 0 0 {name=CSN model=cap_cmim w=5.1u l=5.1u m=1 spiceprefix=X}
C {lab_pin.sym} 3120 1010 0 0 {name=l145 sig_type=std_logic lab=an}
C {lab_pin.sym} 3120 1070 0 0 {name=l146 sig_type=std_logic lab=bn}
T {40 fF refresh} 3080 1088 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1300 0 0 {name=MNSAP w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1270 0 1 {name=l147 sig_type=std_logic lab=ap}
C {lab_pin.sym} 2380 1300 0 0 {name=l148 sig_type=std_logic lab=cms}
C {lab_pin.sym} 2420 1330 0 1 {name=l149 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 2420 1300 0 1 {name=l150 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 1300 0 0 {name=MPSAP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 1270 0 1 {name=l151 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 2620 1300 0 0 {name=l152 sig_type=std_logic lab=cmsb}
C {lab_pin.sym} 2660 1330 0 1 {name=l153 sig_type=std_logic lab=ap}
C {lab_pin.sym} 2660 1300 0 1 {name=l154 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1560 0 0 {name=MNTAP w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1530 0 1 {name=l155 sig_type=std_logic lab=ap}
C {lab_pin.sym} 2380 1560 0 0 {name=l156 sig_type=std_logic lab=cmt}
C {lab_pin.sym} 2420 1590 0 1 {name=l157 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2420 1560 0 1 {name=l158 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 1560 0 0 {name=MPTAP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 1530 0 1 {name=l159 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2620 1560 0 0 {name=l160 sig_type=std_logic lab=cmtb}
C {lab_pin.sym} 2660 1590 0 1 {name=l161 sig_type=std_logic lab=ap}
C {lab_pin.sym} 2660 1560 0 1 {name=l162 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1820 0 0 {name=MNSBP w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1790 0 1 {name=l163 sig_type=std_logic lab=bp}
C {lab_pin.sym} 2380 1820 0 0 {name=l164 sig_type=std_logic lab=cms}
C {lab_pin.sym} 2420 1850 0 1 {name=l165 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2420 1820 0 1 {name=l166 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 1820 0 0 {name=MNTBP w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 1790 0 1 {name=l167 sig_type=std_logic lab=bp}
C {lab_pin.sym} 2620 1820 0 0 {name=l168 sig_type=std_logic lab=cmt}
C {lab_pin.sym} 2660 1850 0 1 {name=l169 sig_type=std_logic lab=cm}
C {lab_pin.sym} 2660 1820 0 1 {name=l170 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 1300 0 0 {name=MNSAN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 1270 0 1 {name=l171 sig_type=std_logic lab=an}
C {lab_pin.sym} 2860 1300 0 0 {name=l172 sig_type=std_logic lab=cms}
C {lab_pin.sym} 2900 1330 0 1 {name=l173 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 2900 1300 0 1 {name=l174 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 1300 0 0 {name=MPSAN w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 1270 0 1 {name=l175 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 3100 1300 0 0 {name=l176 sig_type=std_logic lab=cmsb}
C {lab_pin.sym} 3140 1330 0 1 {name=l177 sig_type=std_logic lab=an}
C {lab_pin.sym} 3140 1300 0 1 {name=l178 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 1560 0 0 {name=MNTAN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 1530 0 1 {name=l179 sig_type=std_logic lab=an}
C {lab_pin.sym} 2860 1560 0 0 {name=l180 sig_type=std_logic lab=cmt}
C {lab_pin.sym} 2900 1590 0 1 {name=l181 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2900 1560 0 1 {name=l182 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 1560 0 0 {name=MPTAN w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 1530 0 1 {name=l183 sig_type=std_logic lab=outn}
C {lab_pin.sym} 3100 1560 0 0 {name=l184 sig_type=std_logic lab=cmtb}
C {lab_pin.sym} 3140 1590 0 1 {name=l185 sig_type=std_logic lab=an}
C {lab_pin.sym} 3140 1560 0 1 {name=l186 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 1820 0 0 {name=MNSBN w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 1790 0 1 {name=l187 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2860 1820 0 0 {name=l188 sig_type=std_logic lab=cms}
C {lab_pin.sym} 2900 1850 0 1 {name=l189 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2900 1820 0 1 {name=l190 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 1820 0 0 {name=MNTBN w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 1790 0 1 {name=l191 sig_type=std_logic lab=bn}
C {lab_pin.sym} 3100 1820 0 0 {name=l192 sig_type=std_logic lab=cmt}
C {lab_pin.sym} 3140 1850 0 1 {name=l193 sig_type=std_logic lab=cm}
C {lab_pin.sym} 3140 1820 0 1 {name=l194 sig_type=std_logic lab=vssa}
T {CMFB switches are minimum length: they load only 40 fF, and short devices leak least when hot} 2400 1500 0 0 0.2 0.2 {}
T {The NMOS switches on the sink side are minimum width, because their charge lands on the floating gate node: 1 um switches shifted the output common mode by 28 mV at tt} 2400 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MPPDIB w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l195 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1040 0 0 {name=l196 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 1070 0 1 {name=l197 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 1040 0 1 {name=l198 sig_type=std_logic lab=vdda}
T {pulls every PMOS mirror off} -40 1088 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1040 0 0 {name=MPPDCD w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1010 0 1 {name=l199 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 220 1040 0 0 {name=l200 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 260 1070 0 1 {name=l201 sig_type=std_logic lab=pcd}
C {lab_pin.sym} 260 1040 0 1 {name=l202 sig_type=std_logic lab=vdda}
T {stops the MNCP leak path} 200 1088 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1040 0 0 {name=MNPDVBN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1010 0 1 {name=l203 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 460 1040 0 0 {name=l204 sig_type=std_logic lab=pd}
C {lab_pin.sym} 500 1070 0 1 {name=l205 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 500 1040 0 1 {name=l206 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1040 0 0 {name=MNPDCM w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1010 0 1 {name=l207 sig_type=std_logic lab=cm}
C {lab_pin.sym} 700 1040 0 0 {name=l208 sig_type=std_logic lab=pd}
C {lab_pin.sym} 740 1070 0 1 {name=l209 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 740 1040 0 1 {name=l210 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1040 0 0 {name=MNPDBOP w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1010 0 1 {name=l211 sig_type=std_logic lab=bop}
C {lab_pin.sym} 940 1040 0 0 {name=l212 sig_type=std_logic lab=pd}
C {lab_pin.sym} 980 1070 0 1 {name=l213 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 980 1040 0 1 {name=l214 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1040 0 0 {name=MNPDBON w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 1 {name=l215 sig_type=std_logic lab=bon}
C {lab_pin.sym} 1180 1040 0 0 {name=l216 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 1070 0 1 {name=l217 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1220 1040 0 1 {name=l218 sig_type=std_logic lab=vssa}
T {Every NMOS gate is pulled to vssa in power down, and the pulldowns are short to leak least} 0 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3360 520 0 0 {name=CBP model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X}
C {lab_pin.sym} 3360 490 0 0 {name=l219 sig_type=std_logic lab=bop}
C {lab_pin.sym} 3360 550 0 0 {name=l220 sig_type=std_logic lab=vssa}
T {26 fF holds the booster unity gain near 50 MHz, above the main loop and below the folding pole} 3320 568 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 520 0 0 {name=CBN model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 490 0 0 {name=l221 sig_type=std_logic lab=bon}
C {lab_pin.sym} 3600 550 0 0 {name=l222 sig_type=std_logic lab=vssa}
T {matched to CBP} 3560 568 0 0 0.2 0.2 {}

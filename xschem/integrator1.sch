v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {integrator1 first integrator} 0 -160 0 0 0.6 0.6 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vssa}
C {ipin.sym} -400 80 0 0 {name=p3 lab=pd}
C {ipin.sym} -400 120 0 0 {name=p4 lab=pdb}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vcmi}
C {ipin.sym} -400 200 0 0 {name=p6 lab=vcmo}
C {iopin.sym} -400 240 0 0 {name=p7 lab=ib}
C {ipin.sym} -400 280 0 0 {name=p8 lab=inp}
C {ipin.sym} -400 320 0 0 {name=p9 lab=inn}
C {ipin.sym} -400 360 0 0 {name=p10 lab=refp}
C {ipin.sym} -400 400 0 0 {name=p11 lab=refn}
C {opin.sym} -400 440 0 0 {name=p12 lab=o1p}
C {opin.sym} -400 480 0 0 {name=p13 lab=o1n}
C {iopin.sym} -400 520 0 0 {name=p14 lab=c1p}
C {iopin.sym} -400 560 0 0 {name=p15 lab=c1n}
C {ipin.sym} -400 600 0 0 {name=p16 lab=sin}
C {ipin.sym} -400 640 0 0 {name=p17 lab=sinb}
C {ipin.sym} -400 680 0 0 {name=p18 lab=sinx}
C {ipin.sym} -400 720 0 0 {name=p19 lab=sinxb}
C {ipin.sym} -400 760 0 0 {name=p20 lab=sref}
C {ipin.sym} -600 0 0 0 {name=p21 lab=srefb}
C {ipin.sym} -600 40 0 0 {name=p22 lab=srefx}
C {ipin.sym} -600 80 0 0 {name=p23 lab=srefxb}
C {ipin.sym} -600 120 0 0 {name=p24 lab=stop}
C {ipin.sym} -600 200 0 0 {name=p26 lab=tre}
C {ipin.sym} -600 240 0 0 {name=p27 lab=treb}
C {ipin.sym} -600 280 0 0 {name=p28 lab=trl}
C {ipin.sym} -600 320 0 0 {name=p29 lab=trlb}
C {ipin.sym} -600 360 0 0 {name=p30 lab=rst}
C {ipin.sym} -600 400 0 0 {name=p31 lab=rstb}
C {ipin.sym} -600 440 0 0 {name=p32 lab=cms}
C {ipin.sym} -600 480 0 0 {name=p33 lab=cmsb}
C {ipin.sym} -600 520 0 0 {name=p34 lab=cmt}
C {ipin.sym} -600 560 0 0 {name=p35 lab=cmtb}
C {opin.sym} -600 600 0 0 {name=p36 lab=bop}
C {opin.sym} -600 640 0 0 {name=p37 lab=bon}
C {ipin.sym} -600 680 0 0 {name=p38 lab=gcp}
C {ipin.sym} -600 720 0 0 {name=p39 lab=gcn}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CS1PA model=cap_cmim w=9.1u l=9.1u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=lc1 sig_type=std_logic lab=tpp}
C {lab_pin.sym} 0 30 0 0 {name=lc2 sig_type=std_logic lab=bpp}
C {sg13g2_pr/cap_cmim.sym} 160 0 0 0 {name=CS1PB model=cap_cmim w=9.1u l=9.1u m=1 spiceprefix=X}
C {lab_pin.sym} 160 -30 0 0 {name=lc3 sig_type=std_logic lab=tpp}
C {lab_pin.sym} 160 30 0 0 {name=lc4 sig_type=std_logic lab=bpp}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=CS1NA model=cap_cmim w=9.1u l=9.1u m=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=lc5 sig_type=std_logic lab=tpn}
C {lab_pin.sym} 320 30 0 0 {name=lc6 sig_type=std_logic lab=bpn}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=CS1NB model=cap_cmim w=9.1u l=9.1u m=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=lc7 sig_type=std_logic lab=tpn}
C {lab_pin.sym} 480 30 0 0 {name=lc8 sig_type=std_logic lab=bpn}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=CI1PA model=cap_cmim w=9.1u l=9.1u m=1 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=lc9 sig_type=std_logic lab=sump}
C {lab_pin.sym} 640 30 0 0 {name=lc10 sig_type=std_logic lab=c1p}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CI1PB model=cap_cmim w=9.1u l=9.1u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=lc11 sig_type=std_logic lab=sump}
C {lab_pin.sym} 800 30 0 0 {name=lc12 sig_type=std_logic lab=c1p}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=CI1PC model=cap_cmim w=9.1u l=9.1u m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=lc13 sig_type=std_logic lab=sump}
C {lab_pin.sym} 960 30 0 0 {name=lc14 sig_type=std_logic lab=c1p}
C {sg13g2_pr/cap_cmim.sym} 1120 0 0 0 {name=CI1PD model=cap_cmim w=9.1u l=9.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=lc15 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1120 30 0 0 {name=lc16 sig_type=std_logic lab=c1p}
C {sg13g2_pr/cap_cmim.sym} 0 160 0 0 {name=CI1NA model=cap_cmim w=9.1u l=9.1u m=1 spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=lc17 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 0 190 0 0 {name=lc18 sig_type=std_logic lab=c1n}
C {sg13g2_pr/cap_cmim.sym} 160 160 0 0 {name=CI1NB model=cap_cmim w=9.1u l=9.1u m=1 spiceprefix=X}
C {lab_pin.sym} 160 130 0 0 {name=lc19 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 160 190 0 0 {name=lc20 sig_type=std_logic lab=c1n}
C {sg13g2_pr/cap_cmim.sym} 320 160 0 0 {name=CI1NC model=cap_cmim w=9.1u l=9.1u m=1 spiceprefix=X}
C {lab_pin.sym} 320 130 0 0 {name=lc21 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 320 190 0 0 {name=lc22 sig_type=std_logic lab=c1n}
C {sg13g2_pr/cap_cmim.sym} 480 160 0 0 {name=CI1ND model=cap_cmim w=9.1u l=9.1u m=1 spiceprefix=X}
C {lab_pin.sym} 480 130 0 0 {name=lc23 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 480 190 0 0 {name=lc24 sig_type=std_logic lab=c1n}
C {sg13g2_pr/cap_cmim.sym} 640 160 0 0 {name=CD0 model=cap_cmim w=9.1u l=9.1u m=1 spiceprefix=X}
C {lab_pin.sym} 640 130 0 0 {name=lc25 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 640 190 0 0 {name=lc26 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 800 160 0 0 {name=CD1 model=cap_cmim w=9.1u l=9.1u m=1 spiceprefix=X}
C {lab_pin.sym} 800 130 0 0 {name=lc27 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 800 190 0 0 {name=lc28 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 960 160 0 0 {name=CD2 model=cap_cmim w=9.1u l=9.1u m=1 spiceprefix=X}
C {lab_pin.sym} 960 130 0 0 {name=lc29 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 960 190 0 0 {name=lc30 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1120 160 0 0 {name=CD3 model=cap_cmim w=9.1u l=9.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1120 130 0 0 {name=lc31 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1120 190 0 0 {name=lc32 sig_type=std_logic lab=vssa}
T {One 125 fF unit, two a Cs1 and four a Ci1, so alpha1 rests on unit matching} -40 -60 0 0 0.2 0.2 {}
T {Array corner dummies, both plates on vssa} 400 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 30 0 0 {name=l47 sig_type=std_logic lab=c1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MNSTOPP w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l48 sig_type=std_logic lab=tpp}
C {lab_pin.sym} -20 520 0 0 {name=l49 sig_type=std_logic lab=stop}
C {lab_pin.sym} 20 550 0 1 {name=l50 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 20 520 0 1 {name=l51 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 520 0 0 {name=MNSTOPN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 490 0 1 {name=l56 sig_type=std_logic lab=tpn}
C {lab_pin.sym} 460 520 0 0 {name=l57 sig_type=std_logic lab=stop}
C {lab_pin.sym} 500 550 0 1 {name=l58 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 500 520 0 1 {name=l59 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 520 0 0 {name=MNTREP w=4u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 1 {name=l64 sig_type=std_logic lab=tpp}
C {lab_pin.sym} 940 520 0 0 {name=l65 sig_type=std_logic lab=tre}
C {lab_pin.sym} 980 550 0 1 {name=l66 sig_type=std_logic lab=sump}
C {lab_pin.sym} 980 520 0 1 {name=l67 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 520 0 0 {name=MPTREP w=8u l=0.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l68 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1180 520 0 0 {name=l69 sig_type=std_logic lab=treb}
C {lab_pin.sym} 1220 550 0 1 {name=l70 sig_type=std_logic lab=tpp}
C {lab_pin.sym} 1220 520 0 1 {name=l71 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 520 0 0 {name=MNTREN w=4u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 490 0 1 {name=l72 sig_type=std_logic lab=tpn}
C {lab_pin.sym} 1420 520 0 0 {name=l73 sig_type=std_logic lab=tre}
C {lab_pin.sym} 1460 550 0 1 {name=l74 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1460 520 0 1 {name=l75 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 520 0 0 {name=MPTREN w=8u l=0.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 490 0 1 {name=l76 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1660 520 0 0 {name=l77 sig_type=std_logic lab=treb}
C {lab_pin.sym} 1700 550 0 1 {name=l78 sig_type=std_logic lab=tpn}
C {lab_pin.sym} 1700 520 0 1 {name=l79 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 520 0 0 {name=MNSINP w=6u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 490 0 1 {name=l80 sig_type=std_logic lab=bpp}
C {lab_pin.sym} 1900 520 0 0 {name=l81 sig_type=std_logic lab=sin}
C {lab_pin.sym} 1940 550 0 1 {name=l82 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1940 520 0 1 {name=l83 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 520 0 0 {name=MPSINP w=12u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 490 0 1 {name=l84 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2140 520 0 0 {name=l85 sig_type=std_logic lab=sinb}
C {lab_pin.sym} 2180 550 0 1 {name=l86 sig_type=std_logic lab=bpp}
C {lab_pin.sym} 2180 520 0 1 {name=l87 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 520 0 0 {name=MNSINN w=6u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 490 0 1 {name=l88 sig_type=std_logic lab=bpn}
C {lab_pin.sym} 2380 520 0 0 {name=l89 sig_type=std_logic lab=sin}
C {lab_pin.sym} 2420 550 0 1 {name=l90 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2420 520 0 1 {name=l91 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 520 0 0 {name=MPSINN w=12u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 490 0 1 {name=l92 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2620 520 0 0 {name=l93 sig_type=std_logic lab=sinb}
C {lab_pin.sym} 2660 550 0 1 {name=l94 sig_type=std_logic lab=bpn}
C {lab_pin.sym} 2660 520 0 1 {name=l95 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 520 0 0 {name=MNSINXP w=6u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 490 0 1 {name=l96 sig_type=std_logic lab=bpp}
C {lab_pin.sym} 2860 520 0 0 {name=l97 sig_type=std_logic lab=sinx}
C {lab_pin.sym} 2900 550 0 1 {name=l98 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2900 520 0 1 {name=l99 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 520 0 0 {name=MPSINXP w=12u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 490 0 1 {name=l100 sig_type=std_logic lab=inn}
C {lab_pin.sym} 3100 520 0 0 {name=l101 sig_type=std_logic lab=sinxb}
C {lab_pin.sym} 3140 550 0 1 {name=l102 sig_type=std_logic lab=bpp}
C {lab_pin.sym} 3140 520 0 1 {name=l103 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 520 0 0 {name=MNSINXN w=6u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 490 0 1 {name=l104 sig_type=std_logic lab=bpn}
C {lab_pin.sym} 3340 520 0 0 {name=l105 sig_type=std_logic lab=sinx}
C {lab_pin.sym} 3380 550 0 1 {name=l106 sig_type=std_logic lab=inp}
C {lab_pin.sym} 3380 520 0 1 {name=l107 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 520 0 0 {name=MPSINXN w=12u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 490 0 1 {name=l108 sig_type=std_logic lab=inp}
C {lab_pin.sym} 3580 520 0 0 {name=l109 sig_type=std_logic lab=sinxb}
C {lab_pin.sym} 3620 550 0 1 {name=l110 sig_type=std_logic lab=bpn}
C {lab_pin.sym} 3620 520 0 1 {name=l111 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MNSREFP w=6u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l112 sig_type=std_logic lab=bpp}
C {lab_pin.sym} -20 1040 0 0 {name=l113 sig_type=std_logic lab=sref}
C {lab_pin.sym} 20 1070 0 1 {name=l114 sig_type=std_logic lab=refp}
C {lab_pin.sym} 20 1040 0 1 {name=l115 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1040 0 0 {name=MPSREFP w=12u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1010 0 1 {name=l116 sig_type=std_logic lab=refp}
C {lab_pin.sym} 220 1040 0 0 {name=l117 sig_type=std_logic lab=srefb}
C {lab_pin.sym} 260 1070 0 1 {name=l118 sig_type=std_logic lab=bpp}
C {lab_pin.sym} 260 1040 0 1 {name=l119 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1040 0 0 {name=MNSREFN w=6u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1010 0 1 {name=l120 sig_type=std_logic lab=bpn}
C {lab_pin.sym} 460 1040 0 0 {name=l121 sig_type=std_logic lab=sref}
C {lab_pin.sym} 500 1070 0 1 {name=l122 sig_type=std_logic lab=refn}
C {lab_pin.sym} 500 1040 0 1 {name=l123 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1040 0 0 {name=MPSREFN w=12u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1010 0 1 {name=l124 sig_type=std_logic lab=refn}
C {lab_pin.sym} 700 1040 0 0 {name=l125 sig_type=std_logic lab=srefb}
C {lab_pin.sym} 740 1070 0 1 {name=l126 sig_type=std_logic lab=bpn}
C {lab_pin.sym} 740 1040 0 1 {name=l127 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1040 0 0 {name=MNSREFXP w=6u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1010 0 1 {name=l128 sig_type=std_logic lab=bpp}
C {lab_pin.sym} 940 1040 0 0 {name=l129 sig_type=std_logic lab=srefx}
C {lab_pin.sym} 980 1070 0 1 {name=l130 sig_type=std_logic lab=refn}
C {lab_pin.sym} 980 1040 0 1 {name=l131 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1040 0 0 {name=MPSREFXP w=12u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 1 {name=l132 sig_type=std_logic lab=refn}
C {lab_pin.sym} 1180 1040 0 0 {name=l133 sig_type=std_logic lab=srefxb}
C {lab_pin.sym} 1220 1070 0 1 {name=l134 sig_type=std_logic lab=bpp}
C {lab_pin.sym} 1220 1040 0 1 {name=l135 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1040 0 0 {name=MNSREFXN w=6u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1010 0 1 {name=l136 sig_type=std_logic lab=bpn}
C {lab_pin.sym} 1420 1040 0 0 {name=l137 sig_type=std_logic lab=srefx}
C {lab_pin.sym} 1460 1070 0 1 {name=l138 sig_type=std_logic lab=refp}
C {lab_pin.sym} 1460 1040 0 1 {name=l139 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1040 0 0 {name=MPSREFXN w=12u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1010 0 1 {name=l140 sig_type=std_logic lab=refp}
C {lab_pin.sym} 1660 1040 0 0 {name=l141 sig_type=std_logic lab=srefxb}
C {lab_pin.sym} 1700 1070 0 1 {name=l142 sig_type=std_logic lab=bpn}
C {lab_pin.sym} 1700 1040 0 1 {name=l143 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1040 0 0 {name=MNTRL w=6u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1010 0 1 {name=l144 sig_type=std_logic lab=bpp}
C {lab_pin.sym} 1900 1040 0 0 {name=l145 sig_type=std_logic lab=trl}
C {lab_pin.sym} 1940 1070 0 1 {name=l146 sig_type=std_logic lab=bpn}
C {lab_pin.sym} 1940 1040 0 1 {name=l147 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1040 0 0 {name=MPTRL w=12u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 1010 0 1 {name=l148 sig_type=std_logic lab=bpn}
C {lab_pin.sym} 2140 1040 0 0 {name=l149 sig_type=std_logic lab=trlb}
C {lab_pin.sym} 2180 1070 0 1 {name=l150 sig_type=std_logic lab=bpp}
C {lab_pin.sym} 2180 1040 0 1 {name=l151 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1040 0 0 {name=MNRSTP w=4u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1010 0 1 {name=l152 sig_type=std_logic lab=sump}
C {lab_pin.sym} 2380 1040 0 0 {name=l153 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2420 1070 0 1 {name=l154 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 2420 1040 0 1 {name=l155 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 1040 0 0 {name=MPRSTP w=8u l=0.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 1010 0 1 {name=l156 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 2620 1040 0 0 {name=l157 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 2660 1070 0 1 {name=l158 sig_type=std_logic lab=sump}
C {lab_pin.sym} 2660 1040 0 1 {name=l159 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 1040 0 0 {name=MNRSTN w=4u l=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 1010 0 1 {name=l160 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 2860 1040 0 0 {name=l161 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2900 1070 0 1 {name=l162 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 2900 1040 0 1 {name=l163 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 1040 0 0 {name=MPRSTN w=8u l=0.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 1010 0 1 {name=l164 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 3100 1040 0 0 {name=l165 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 3140 1070 0 1 {name=l166 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 3140 1040 0 1 {name=l167 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 1040 0 0 {name=MNRSTO w=6u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 1010 0 1 {name=l168 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 3340 1040 0 0 {name=l169 sig_type=std_logic lab=rst}
C {lab_pin.sym} 3380 1070 0 1 {name=l170 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 3380 1040 0 1 {name=l171 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1040 0 0 {name=MPRSTO w=12u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1010 0 1 {name=l172 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 3580 1040 0 0 {name=l173 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 3620 1070 0 1 {name=l174 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 3620 1040 0 1 {name=l175 sig_type=std_logic lab=vdda}
T {Gates on the input, reference, bottom-plate and output nodes are 6/0.5 with 12/0.5, under 2.5 kOhm from 0.2 to 0.9 V at ss, -40 C, 1.08 V} 0 1500 0 0 0.2 0.2 {}
T {Transfer and reset gates on the top plates and summing nodes only see vcmi, so they are 4/0.2 with 8/0.2 (under 3 kOhm up to 0.5 V at that corner) to cut their charge injection into the summing nodes} 0 1530 0 0 0.2 0.2 {}
T {The top-plate sampling switches MNSTOPP and MNSTOPN are single NMOS 1/0.13: a PMOS does not conduct at vcmi. Their turn-off sets the sampled charge, and the part of their channel charge that stays on a top plate depends on the impedance behind its bottom plate, which differs between the two sides by the signal.} 0 1560 0 0 0.2 0.2 {}
T {At 4/0.2 with 8/0.2 that made the input transfer 0.28% smaller than the reference transfer at +0.5 VR (3 LSB); 1/0.13 keeps it under 0.08% and still settles Cs1 in the single reference slot at ss, -40 C, 1.08 V (0.5/0.13 does not).} 0 1590 0 0 0.2 0.2 {}
C {ota1.sym} 2400 200 0 0 {name=XOTA }
C {lab_pin.sym} 2280 200 0 0 {name=l176 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2280 220 0 0 {name=l177 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2280 240 0 0 {name=l178 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2280 260 0 0 {name=l179 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2280 280 0 0 {name=l180 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2280 300 0 0 {name=l181 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 2280 320 0 0 {name=l182 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 2280 340 0 0 {name=l183 sig_type=std_logic lab=sump}
C {lab_pin.sym} 2280 360 0 0 {name=l184 sig_type=std_logic lab=cms}
C {lab_pin.sym} 2520 200 0 1 {name=l185 sig_type=std_logic lab=cmsb}
C {lab_pin.sym} 2520 220 0 1 {name=l186 sig_type=std_logic lab=cmt}
C {lab_pin.sym} 2520 240 0 1 {name=l187 sig_type=std_logic lab=cmtb}
C {lab_pin.sym} 2520 260 0 1 {name=l188 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 2520 280 0 1 {name=l189 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 2520 300 0 1 {name=l190 sig_type=std_logic lab=bop}
C {lab_pin.sym} 2520 320 0 1 {name=l191 sig_type=std_logic lab=bon}
C {lab_pin.sym} 2520 340 0 1 {name=l192 sig_type=std_logic lab=gcp}
C {lab_pin.sym} 2520 360 0 1 {name=l193 sig_type=std_logic lab=gcn}
T {Booster outputs and the cascode gates they drive are separate pins, joined in the analog top, so that a testbench can break the boost loops} 2300 440 0 0 0.2 0.2 {}

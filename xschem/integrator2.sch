v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

T {Second integrator} -400 -500 0 0 0.6 0.6 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vssa}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=pd}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=pdb}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=vcmi}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=vcmo}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=ib}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=v1p}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=v1n}
C {ipin.sym} -400 -130 0 0 {name=p10 lab=refp}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=refn}
C {opin.sym} -400 -70 0 0 {name=p12 lab=o2p}
C {opin.sym} -400 -40 0 0 {name=p13 lab=o2n}
C {ipin.sym} -400 -10 0 0 {name=p14 lab=smp}
C {ipin.sym} -400 20 0 0 {name=p15 lab=smpb}
C {ipin.sym} -400 50 0 0 {name=p16 lab=sref}
C {ipin.sym} -400 80 0 0 {name=p17 lab=srefb}
C {ipin.sym} -400 110 0 0 {name=p18 lab=srefx}
C {ipin.sym} -400 140 0 0 {name=p19 lab=srefxb}
C {ipin.sym} -400 170 0 0 {name=p20 lab=stop}
C {ipin.sym} -400 200 0 0 {name=p21 lab=stopb}
C {ipin.sym} -400 230 0 0 {name=p22 lab=tre}
C {ipin.sym} -400 260 0 0 {name=p23 lab=treb}
C {ipin.sym} -400 290 0 0 {name=p24 lab=trl}
C {ipin.sym} -400 320 0 0 {name=p25 lab=trlb}
C {ipin.sym} -400 350 0 0 {name=p26 lab=rst}
C {ipin.sym} -400 380 0 0 {name=p27 lab=rstb}
C {ipin.sym} -400 410 0 0 {name=p28 lab=keep}
C {ipin.sym} -400 440 0 0 {name=p29 lab=keepb}
C {ipin.sym} -400 470 0 0 {name=p30 lab=swap}
C {ipin.sym} -400 500 0 0 {name=p31 lab=swapb}
C {ipin.sym} -400 530 0 0 {name=p32 lab=cms}
C {ipin.sym} -400 560 0 0 {name=p33 lab=cmsb}
C {ipin.sym} -400 590 0 0 {name=p34 lab=cmt}
C {ipin.sym} -400 620 0 0 {name=p35 lab=cmtb}
T {Capacitors} -60 -110 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CS2P
model=cap_cmim
w=8.11e-6
l=8.11e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=tp}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=bp}
T {Cs2 100 fF, bottom plate on the switched side} -40 42 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 340 0 0 0 {name=CS2N
model=cap_cmim
w=8.11e-6
l=8.11e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l3 sig_type=std_logic lab=tn}
C {lab_pin.sym} 340 30 0 1 {name=l4 sig_type=std_logic lab=bn}
C {sg13g2_pr/cap_cmim.sym} 680 0 0 0 {name=CI2P
model=cap_cmim
w=11.5e-6
l=11.5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 680 -30 0 1 {name=l5 sig_type=std_logic lab=cps}
C {lab_pin.sym} 680 30 0 1 {name=l6 sig_type=std_logic lab=cpo}
T {Ci2 200 fF, bottom plate on the output side} 640 42 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1020 0 0 0 {name=CI2N
model=cap_cmim
w=11.5e-6
l=11.5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l7 sig_type=std_logic lab=cns}
C {lab_pin.sym} 1020 30 0 1 {name=l8 sig_type=std_logic lab=cno}
T {Bottom-plate switches} -60 290 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNSMPP
l=0.5u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l9 sig_type=std_logic lab=bp}
C {lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=smp}
C {lab_pin.sym} 20 430 0 1 {name=l11 sig_type=std_logic lab=v1p}
C {lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 400 0 0 {name=MPSMPP
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 170 370 0 1 {name=l13 sig_type=std_logic lab=v1p}
C {lab_pin.sym} 130 400 0 0 {name=l14 sig_type=std_logic lab=smpb}
C {lab_pin.sym} 170 430 0 1 {name=l15 sig_type=std_logic lab=bp}
C {lab_pin.sym} 170 400 0 1 {name=l16 sig_type=std_logic lab=vdda}
T {6/0.5 n with 6/0.13 p: under 3 kOhm over 0.2 to 0.9 V at ss} -40 442 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 400 0 0 {name=MNSMPN
l=0.5u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 370 0 1 {name=l17 sig_type=std_logic lab=bn}
C {lab_pin.sym} 320 400 0 0 {name=l18 sig_type=std_logic lab=smp}
C {lab_pin.sym} 360 430 0 1 {name=l19 sig_type=std_logic lab=v1n}
C {lab_pin.sym} 360 400 0 1 {name=l20 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 490 400 0 0 {name=MPSMPN
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 510 370 0 1 {name=l21 sig_type=std_logic lab=v1n}
C {lab_pin.sym} 470 400 0 0 {name=l22 sig_type=std_logic lab=smpb}
C {lab_pin.sym} 510 430 0 1 {name=l23 sig_type=std_logic lab=bn}
C {lab_pin.sym} 510 400 0 1 {name=l24 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 400 0 0 {name=MNSRP
l=0.5u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 370 0 1 {name=l25 sig_type=std_logic lab=bp}
C {lab_pin.sym} 660 400 0 0 {name=l26 sig_type=std_logic lab=sref}
C {lab_pin.sym} 700 430 0 1 {name=l27 sig_type=std_logic lab=refp}
C {lab_pin.sym} 700 400 0 1 {name=l28 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 830 400 0 0 {name=MPSRP
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 850 370 0 1 {name=l29 sig_type=std_logic lab=refp}
C {lab_pin.sym} 810 400 0 0 {name=l30 sig_type=std_logic lab=srefb}
C {lab_pin.sym} 850 430 0 1 {name=l31 sig_type=std_logic lab=bp}
C {lab_pin.sym} 850 400 0 1 {name=l32 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 400 0 0 {name=MNSRN
l=0.5u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 370 0 1 {name=l33 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1000 400 0 0 {name=l34 sig_type=std_logic lab=sref}
C {lab_pin.sym} 1040 430 0 1 {name=l35 sig_type=std_logic lab=refn}
C {lab_pin.sym} 1040 400 0 1 {name=l36 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1170 400 0 0 {name=MPSRN
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1190 370 0 1 {name=l37 sig_type=std_logic lab=refn}
C {lab_pin.sym} 1150 400 0 0 {name=l38 sig_type=std_logic lab=srefb}
C {lab_pin.sym} 1190 430 0 1 {name=l39 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1190 400 0 1 {name=l40 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNSXP
l=0.5u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 1 {name=l41 sig_type=std_logic lab=bp}
C {lab_pin.sym} -20 600 0 0 {name=l42 sig_type=std_logic lab=srefx}
C {lab_pin.sym} 20 630 0 1 {name=l43 sig_type=std_logic lab=refn}
C {lab_pin.sym} 20 600 0 1 {name=l44 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 600 0 0 {name=MPSXP
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 170 570 0 1 {name=l45 sig_type=std_logic lab=refn}
C {lab_pin.sym} 130 600 0 0 {name=l46 sig_type=std_logic lab=srefxb}
C {lab_pin.sym} 170 630 0 1 {name=l47 sig_type=std_logic lab=bp}
C {lab_pin.sym} 170 600 0 1 {name=l48 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 600 0 0 {name=MNSXN
l=0.5u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 570 0 1 {name=l49 sig_type=std_logic lab=bn}
C {lab_pin.sym} 320 600 0 0 {name=l50 sig_type=std_logic lab=srefx}
C {lab_pin.sym} 360 630 0 1 {name=l51 sig_type=std_logic lab=refp}
C {lab_pin.sym} 360 600 0 1 {name=l52 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 490 600 0 0 {name=MPSXN
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 510 570 0 1 {name=l53 sig_type=std_logic lab=refp}
C {lab_pin.sym} 470 600 0 0 {name=l54 sig_type=std_logic lab=srefxb}
C {lab_pin.sym} 510 630 0 1 {name=l55 sig_type=std_logic lab=bn}
C {lab_pin.sym} 510 600 0 1 {name=l56 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 600 0 0 {name=MNTRL
l=0.5u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 570 0 1 {name=l57 sig_type=std_logic lab=bp}
C {lab_pin.sym} 660 600 0 0 {name=l58 sig_type=std_logic lab=trl}
C {lab_pin.sym} 700 630 0 1 {name=l59 sig_type=std_logic lab=bn}
C {lab_pin.sym} 700 600 0 1 {name=l60 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 830 600 0 0 {name=MPTRL
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 850 570 0 1 {name=l61 sig_type=std_logic lab=bn}
C {lab_pin.sym} 810 600 0 0 {name=l62 sig_type=std_logic lab=trlb}
C {lab_pin.sym} 850 630 0 1 {name=l63 sig_type=std_logic lab=bp}
C {lab_pin.sym} 850 600 0 1 {name=l64 sig_type=std_logic lab=vdda}
T {moves only the differential charge} 640 642 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MNTCP
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 570 0 1 {name=l192 sig_type=std_logic lab=bp}
C {lab_pin.sym} 980 600 0 0 {name=l193 sig_type=std_logic lab=trl}
C {lab_pin.sym} 1020 630 0 1 {name=l194 sig_type=std_logic lab=tiep}
C {lab_pin.sym} 1020 600 0 1 {name=l195 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 600 0 0 {name=MPTCP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1170 570 0 1 {name=l196 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1130 600 0 0 {name=l197 sig_type=std_logic lab=trlb}
C {lab_pin.sym} 1170 630 0 1 {name=l198 sig_type=std_logic lab=tiep}
C {lab_pin.sym} 1170 600 0 1 {name=l199 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MNTCN
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 570 0 1 {name=l200 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1280 600 0 0 {name=l201 sig_type=std_logic lab=trl}
C {lab_pin.sym} 1320 630 0 1 {name=l202 sig_type=std_logic lab=tien}
C {lab_pin.sym} 1320 600 0 1 {name=l203 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 600 0 0 {name=MPTCN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1470 570 0 1 {name=l204 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1430 600 0 0 {name=l205 sig_type=std_logic lab=trlb}
C {lab_pin.sym} 1470 630 0 1 {name=l206 sig_type=std_logic lab=tien}
C {lab_pin.sym} 1470 600 0 1 {name=l207 sig_type=std_logic lab=vdda}
T {1/0.5 n with 1/0.13 p tie the shorted bottom plates to vcmo in phi2, through the tie gate below, and only short them in phi4. Left floating, the island of bottom plates and summing nodes kept its common mode only through the bottom-plate parasitics,} 980 642 0 0 0.18 0.18 {layer=8}
T {and the top-plate switches pumped it 80 mV above vcmi at ff. Tied, each Cs2 restores it every transfer; the differential charge is still Cs2 times the sampled difference.} 980 662 0 0 0.18 0.18 {layer=8}
T {Top-plate and reset switches} -60 890 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNSTP
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 970 0 1 {name=l65 sig_type=std_logic lab=tp}
C {lab_pin.sym} -20 1000 0 0 {name=l66 sig_type=std_logic lab=stop}
C {lab_pin.sym} 20 1030 0 1 {name=l67 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 20 1000 0 1 {name=l68 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 1000 0 0 {name=MPSTP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 170 970 0 1 {name=l69 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 130 1000 0 0 {name=l70 sig_type=std_logic lab=stopb}
C {lab_pin.sym} 170 1030 0 1 {name=l71 sig_type=std_logic lab=tp}
C {lab_pin.sym} 170 1000 0 1 {name=l72 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1000 0 0 {name=MNSTN
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 970 0 1 {name=l73 sig_type=std_logic lab=tn}
C {lab_pin.sym} 320 1000 0 0 {name=l74 sig_type=std_logic lab=stop}
C {lab_pin.sym} 360 1030 0 1 {name=l75 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 360 1000 0 1 {name=l76 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 490 1000 0 0 {name=MPSTN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 510 970 0 1 {name=l77 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 470 1000 0 0 {name=l78 sig_type=std_logic lab=stopb}
C {lab_pin.sym} 510 1030 0 1 {name=l79 sig_type=std_logic lab=tn}
C {lab_pin.sym} 510 1000 0 1 {name=l80 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1000 0 0 {name=MNTREP
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 970 0 1 {name=l81 sig_type=std_logic lab=tp}
C {lab_pin.sym} 660 1000 0 0 {name=l82 sig_type=std_logic lab=tre}
C {lab_pin.sym} 700 1030 0 1 {name=l83 sig_type=std_logic lab=sp}
C {lab_pin.sym} 700 1000 0 1 {name=l84 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 830 1000 0 0 {name=MPTREP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 850 970 0 1 {name=l85 sig_type=std_logic lab=sp}
C {lab_pin.sym} 810 1000 0 0 {name=l86 sig_type=std_logic lab=treb}
C {lab_pin.sym} 850 1030 0 1 {name=l87 sig_type=std_logic lab=tp}
C {lab_pin.sym} 850 1000 0 1 {name=l88 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1000 0 0 {name=MNTREN
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 970 0 1 {name=l89 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1000 1000 0 0 {name=l90 sig_type=std_logic lab=tre}
C {lab_pin.sym} 1040 1030 0 1 {name=l91 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1040 1000 0 1 {name=l92 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1170 1000 0 0 {name=MPTREN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1190 970 0 1 {name=l93 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1150 1000 0 0 {name=l94 sig_type=std_logic lab=treb}
C {lab_pin.sym} 1190 1030 0 1 {name=l95 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1190 1000 0 1 {name=l96 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNRSP
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1170 0 1 {name=l97 sig_type=std_logic lab=sp}
C {lab_pin.sym} -20 1200 0 0 {name=l98 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 1230 0 1 {name=l99 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 20 1200 0 1 {name=l100 sig_type=std_logic lab=vssa}
T {1/0.5 n with 1/0.13 p at vcmi: 4.7 kOhm at ss, under 1 ns with Cs2, and little channel charge to shift the summing-node common mode} -40 1042 0 0 0.18 0.18 {layer=8}
T {small NMOS at vcmi: reset lasts several slots and its charge shifts the input common mode} -40 1242 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1200 0 0 {name=MNRSN
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 1170 0 1 {name=l101 sig_type=std_logic lab=sn}
C {lab_pin.sym} 320 1200 0 0 {name=l102 sig_type=std_logic lab=rst}
C {lab_pin.sym} 360 1230 0 1 {name=l103 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 360 1200 0 1 {name=l104 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1200 0 0 {name=MNRSO
l=0.5u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 1170 0 1 {name=l105 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 660 1200 0 0 {name=l106 sig_type=std_logic lab=rst}
C {lab_pin.sym} 700 1230 0 1 {name=l107 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 700 1200 0 1 {name=l108 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 830 1200 0 0 {name=MPRSO
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 850 1170 0 1 {name=l109 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 810 1200 0 0 {name=l110 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 850 1230 0 1 {name=l111 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 850 1200 0 1 {name=l112 sig_type=std_logic lab=vdda}
T {outputs shorted, Ci2 keeps its common mode} 640 1242 0 0 0.18 0.18 {layer=8}
T {Ci2 keep and swap} -60 1490 0 0 0.4 0.4 {}
T {1/0.5 n with 1/0.13 p on the summing node, as the top-plate switches: each um of NMOS gate held on leaks about 0.6 nA into the floating node at ff 105 C} -40 1642 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MNKPS
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1570 0 1 {name=l113 sig_type=std_logic lab=cps}
C {lab_pin.sym} -20 1600 0 0 {name=l114 sig_type=std_logic lab=keep}
C {lab_pin.sym} 20 1630 0 1 {name=l115 sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 1600 0 1 {name=l116 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 1600 0 0 {name=MPKPS
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 170 1570 0 1 {name=l117 sig_type=std_logic lab=sp}
C {lab_pin.sym} 130 1600 0 0 {name=l118 sig_type=std_logic lab=keepb}
C {lab_pin.sym} 170 1630 0 1 {name=l119 sig_type=std_logic lab=cps}
C {lab_pin.sym} 170 1600 0 1 {name=l120 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1600 0 0 {name=MNKPO
l=0.5u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 1570 0 1 {name=l121 sig_type=std_logic lab=cpo}
C {lab_pin.sym} 320 1600 0 0 {name=l122 sig_type=std_logic lab=keep}
C {lab_pin.sym} 360 1630 0 1 {name=l123 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 360 1600 0 1 {name=l124 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 490 1600 0 0 {name=MPKPO
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 510 1570 0 1 {name=l125 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 470 1600 0 0 {name=l126 sig_type=std_logic lab=keepb}
C {lab_pin.sym} 510 1630 0 1 {name=l127 sig_type=std_logic lab=cpo}
C {lab_pin.sym} 510 1600 0 1 {name=l128 sig_type=std_logic lab=vdda}
T {1/0.5 n with 1/0.13 p, as on the p side} 640 1642 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1600 0 0 {name=MNKNS
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 1570 0 1 {name=l129 sig_type=std_logic lab=cns}
C {lab_pin.sym} 660 1600 0 0 {name=l130 sig_type=std_logic lab=keep}
C {lab_pin.sym} 700 1630 0 1 {name=l131 sig_type=std_logic lab=sn}
C {lab_pin.sym} 700 1600 0 1 {name=l132 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 830 1600 0 0 {name=MPKNS
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 850 1570 0 1 {name=l133 sig_type=std_logic lab=sn}
C {lab_pin.sym} 810 1600 0 0 {name=l134 sig_type=std_logic lab=keepb}
C {lab_pin.sym} 850 1630 0 1 {name=l135 sig_type=std_logic lab=cns}
C {lab_pin.sym} 850 1600 0 1 {name=l136 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1600 0 0 {name=MNKNO
l=0.5u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 1570 0 1 {name=l137 sig_type=std_logic lab=cno}
C {lab_pin.sym} 1000 1600 0 0 {name=l138 sig_type=std_logic lab=keep}
C {lab_pin.sym} 1040 1630 0 1 {name=l139 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 1040 1600 0 1 {name=l140 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1170 1600 0 0 {name=MPKNO
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1190 1570 0 1 {name=l141 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 1150 1600 0 0 {name=l142 sig_type=std_logic lab=keepb}
C {lab_pin.sym} 1190 1630 0 1 {name=l143 sig_type=std_logic lab=cno}
C {lab_pin.sym} 1190 1600 0 1 {name=l144 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MNWPS
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1770 0 1 {name=l145 sig_type=std_logic lab=cps}
C {lab_pin.sym} -20 1800 0 0 {name=l146 sig_type=std_logic lab=swap}
C {lab_pin.sym} 20 1830 0 1 {name=l147 sig_type=std_logic lab=sn}
C {lab_pin.sym} 20 1800 0 1 {name=l148 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 1800 0 0 {name=MPWPS
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 170 1770 0 1 {name=l149 sig_type=std_logic lab=sn}
C {lab_pin.sym} 130 1800 0 0 {name=l150 sig_type=std_logic lab=swapb}
C {lab_pin.sym} 170 1830 0 1 {name=l151 sig_type=std_logic lab=cps}
C {lab_pin.sym} 170 1800 0 1 {name=l152 sig_type=std_logic lab=vdda}
T {each Ci2 moves to the other side, orientation kept} -40 1842 0 0 0.18 0.18 {layer=8}
T {summing side 1/0.5 n with 1/0.13 p: the PMOS drain junctions on vdda leak into the floating node} -40 1862 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1800 0 0 {name=MNWPO
l=0.5u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 1770 0 1 {name=l153 sig_type=std_logic lab=cpo}
C {lab_pin.sym} 320 1800 0 0 {name=l154 sig_type=std_logic lab=swap}
C {lab_pin.sym} 360 1830 0 1 {name=l155 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 360 1800 0 1 {name=l156 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 490 1800 0 0 {name=MPWPO
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 510 1770 0 1 {name=l157 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 470 1800 0 0 {name=l158 sig_type=std_logic lab=swapb}
C {lab_pin.sym} 510 1830 0 1 {name=l159 sig_type=std_logic lab=cpo}
C {lab_pin.sym} 510 1800 0 1 {name=l160 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1800 0 0 {name=MNWNS
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 1770 0 1 {name=l161 sig_type=std_logic lab=cns}
C {lab_pin.sym} 660 1800 0 0 {name=l162 sig_type=std_logic lab=swap}
C {lab_pin.sym} 700 1830 0 1 {name=l163 sig_type=std_logic lab=sp}
C {lab_pin.sym} 700 1800 0 1 {name=l164 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 830 1800 0 0 {name=MPWNS
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 850 1770 0 1 {name=l165 sig_type=std_logic lab=sp}
C {lab_pin.sym} 810 1800 0 0 {name=l166 sig_type=std_logic lab=swapb}
C {lab_pin.sym} 850 1830 0 1 {name=l167 sig_type=std_logic lab=cns}
C {lab_pin.sym} 850 1800 0 1 {name=l168 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1800 0 0 {name=MNWNO
l=0.5u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 1770 0 1 {name=l169 sig_type=std_logic lab=cno}
C {lab_pin.sym} 1000 1800 0 0 {name=l170 sig_type=std_logic lab=swap}
C {lab_pin.sym} 1040 1830 0 1 {name=l171 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 1040 1800 0 1 {name=l172 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1170 1800 0 0 {name=MPWNO
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1190 1770 0 1 {name=l173 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 1150 1800 0 0 {name=l174 sig_type=std_logic lab=swapb}
C {lab_pin.sym} 1190 1830 0 1 {name=l175 sig_type=std_logic lab=cno}
C {lab_pin.sym} 1190 1800 0 1 {name=l176 sig_type=std_logic lab=vdda}
T {OTA} 1940 -110 0 0 0.4 0.4 {}
C {ota2.sym} 2200 100 0 0 {name=xota}
C {lab_pin.sym} 2300 100 0 1 {name=l177 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2300 120 0 1 {name=l178 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2100 100 0 0 {name=l179 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2100 120 0 0 {name=l180 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2300 140 0 1 {name=l181 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2100 140 0 0 {name=l182 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 2100 160 0 0 {name=l183 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2100 180 0 0 {name=l184 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2100 200 0 0 {name=l185 sig_type=std_logic lab=cms}
C {lab_pin.sym} 2100 220 0 0 {name=l186 sig_type=std_logic lab=cmsb}
C {lab_pin.sym} 2100 240 0 0 {name=l187 sig_type=std_logic lab=cmt}
C {lab_pin.sym} 2100 260 0 0 {name=l188 sig_type=std_logic lab=cmtb}
C {lab_pin.sym} 2300 160 0 1 {name=l189 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 2300 180 0 1 {name=l190 sig_type=std_logic lab=o2n}
T {sp feeds the inverting input, so o2p rises when charge leaves sp} 2100 400 0 0 0.25 0.25 {}
T {Summing-node dummies} -60 2010 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 2140 0 0 {name=MNDUP
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 0 2110 0 1 {name=l301 sig_type=std_logic lab=sp}
C {lab_pin.sym} -40 2140 0 0 {name=l302 sig_type=std_logic lab=treb}
C {lab_pin.sym} 0 2170 0 1 {name=l303 sig_type=std_logic lab=sp}
C {lab_pin.sym} 0 2140 0 1 {name=l304 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 130 2140 0 0 {name=MPDUP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 150 2110 0 1 {name=l305 sig_type=std_logic lab=sp}
C {lab_pin.sym} 110 2140 0 0 {name=l306 sig_type=std_logic lab=tre}
C {lab_pin.sym} 150 2170 0 1 {name=l307 sig_type=std_logic lab=sp}
C {lab_pin.sym} 150 2140 0 1 {name=l308 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 2140 0 0 {name=MNDUN
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 2110 0 1 {name=l309 sig_type=std_logic lab=sn}
C {lab_pin.sym} 260 2140 0 0 {name=l310 sig_type=std_logic lab=treb}
C {lab_pin.sym} 300 2170 0 1 {name=l311 sig_type=std_logic lab=sn}
C {lab_pin.sym} 300 2140 0 1 {name=l312 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 430 2140 0 0 {name=MPDUN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 450 2110 0 1 {name=l313 sig_type=std_logic lab=sn}
C {lab_pin.sym} 410 2140 0 0 {name=l314 sig_type=std_logic lab=tre}
C {lab_pin.sym} 450 2170 0 1 {name=l315 sig_type=std_logic lab=sn}
C {lab_pin.sym} 450 2140 0 1 {name=l316 sig_type=std_logic lab=vdda}
T {Each dummy matches its transfer switch and closes as that switch opens, so it takes back the channel charge the opening leaves on the floating summing node.} -40 2192 0 0 0.18 0.18 {layer=8}
T {Bottom-plate tie gate} 700 2010 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2140 0 0 {name=MNQP
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 2110 0 1 {name=l317 sig_type=std_logic lab=tiep}
C {lab_pin.sym} 700 2140 0 0 {name=l318 sig_type=std_logic lab=q}
C {lab_pin.sym} 740 2170 0 1 {name=l319 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 740 2140 0 1 {name=l320 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 870 2140 0 0 {name=MPQP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 890 2110 0 1 {name=l321 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 850 2140 0 0 {name=l322 sig_type=std_logic lab=qb}
C {lab_pin.sym} 890 2170 0 1 {name=l323 sig_type=std_logic lab=tiep}
C {lab_pin.sym} 890 2140 0 1 {name=l324 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 2140 0 0 {name=MNQN
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 2110 0 1 {name=l325 sig_type=std_logic lab=tien}
C {lab_pin.sym} 1000 2140 0 0 {name=l326 sig_type=std_logic lab=q}
C {lab_pin.sym} 1040 2170 0 1 {name=l327 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1040 2140 0 1 {name=l328 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1170 2140 0 0 {name=MPQN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1190 2110 0 1 {name=l329 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1150 2140 0 0 {name=l330 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1190 2170 0 1 {name=l331 sig_type=std_logic lab=tien}
C {lab_pin.sym} 1190 2140 0 1 {name=l332 sig_type=std_logic lab=vdda}
T {1/0.5 n with 1/0.13 p in series with the tie switches, as they are. Closed from phi1 to phi3, so the tie acts in phi2 only.} 700 2192 0 0 0.18 0.18 {layer=8}
T {In phi4 the bottom plates keep the reference common mode, near 0.6 V, instead of stepping to vcmo, which is 0.5 V at ff and 1.08 V. That step put Cs2 times 0.1 V of common-mode charge on the summing-node island in every phi4.} 700 2212 0 0 0.18 0.18 {layer=8}
T {Phase latch} 1400 2010 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 2140 0 0 {name=MPL1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1440 2110 0 1 {name=l333 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1400 2140 0 0 {name=l334 sig_type=std_logic lab=sref}
C {lab_pin.sym} 1440 2170 0 1 {name=l335 sig_type=std_logic lab=l1}
C {lab_pin.sym} 1440 2140 0 1 {name=l336 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1570 2140 0 0 {name=MPL2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1590 2110 0 1 {name=l337 sig_type=std_logic lab=l1}
C {lab_pin.sym} 1550 2140 0 0 {name=l338 sig_type=std_logic lab=srefx}
C {lab_pin.sym} 1590 2170 0 1 {name=l339 sig_type=std_logic lab=l2}
C {lab_pin.sym} 1590 2140 0 1 {name=l340 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 2140 0 0 {name=MPL3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1740 2110 0 1 {name=l341 sig_type=std_logic lab=l2}
C {lab_pin.sym} 1700 2140 0 0 {name=l342 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1740 2170 0 1 {name=l343 sig_type=std_logic lab=q}
C {lab_pin.sym} 1740 2140 0 1 {name=l344 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1870 2140 0 0 {name=MNL1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1890 2110 0 1 {name=l345 sig_type=std_logic lab=q}
C {lab_pin.sym} 1850 2140 0 0 {name=l346 sig_type=std_logic lab=sref}
C {lab_pin.sym} 1890 2170 0 1 {name=l347 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1890 2140 0 1 {name=l348 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 2140 0 0 {name=MNL2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2040 2110 0 1 {name=l349 sig_type=std_logic lab=q}
C {lab_pin.sym} 2000 2140 0 0 {name=l350 sig_type=std_logic lab=srefx}
C {lab_pin.sym} 2040 2170 0 1 {name=l351 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2040 2140 0 1 {name=l352 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2170 2140 0 0 {name=MNL3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2190 2110 0 1 {name=l353 sig_type=std_logic lab=q}
C {lab_pin.sym} 2150 2140 0 0 {name=l354 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2190 2170 0 1 {name=l355 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2190 2140 0 1 {name=l356 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 2140 0 0 {name=MPL4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2340 2110 0 1 {name=l357 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2300 2140 0 0 {name=l358 sig_type=std_logic lab=smp}
C {lab_pin.sym} 2340 2170 0 1 {name=l359 sig_type=std_logic lab=l4}
C {lab_pin.sym} 2340 2140 0 1 {name=l360 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2470 2140 0 0 {name=MPL5
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2490 2110 0 1 {name=l361 sig_type=std_logic lab=l4}
C {lab_pin.sym} 2450 2140 0 0 {name=l362 sig_type=std_logic lab=q}
C {lab_pin.sym} 2490 2170 0 1 {name=l363 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2490 2140 0 1 {name=l364 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 2140 0 0 {name=MNL4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2640 2110 0 1 {name=l365 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2600 2140 0 0 {name=l366 sig_type=std_logic lab=smp}
C {lab_pin.sym} 2640 2170 0 1 {name=l367 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2640 2140 0 1 {name=l368 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2770 2140 0 0 {name=MNL5
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2790 2110 0 1 {name=l369 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2750 2140 0 0 {name=l370 sig_type=std_logic lab=q}
C {lab_pin.sym} 2790 2170 0 1 {name=l371 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2790 2140 0 1 {name=l372 sig_type=std_logic lab=vssa}
T {Cross-coupled NOR pair, set by smp and cleared by sref or srefx. Small logic devices, since each gate drives only two switch gates. It holds its state through the idle period 0 and through a held phi2.} 1420 2192 0 0 0.18 0.18 {layer=8}
T {Sampling capacitor in reset} -60 2410 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2540 0 0 {name=MNRTP
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2510 0 1 {name=lrs1 sig_type=std_logic lab=tp}
C {lab_pin.sym} -20 2540 0 0 {name=lrs2 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 2570 0 1 {name=lrs3 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 20 2540 0 1 {name=lrs4 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 2540 0 0 {name=MNRTN
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 2510 0 1 {name=lrs5 sig_type=std_logic lab=tn}
C {lab_pin.sym} 320 2540 0 0 {name=lrs6 sig_type=std_logic lab=rst}
C {lab_pin.sym} 360 2570 0 1 {name=lrs7 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 360 2540 0 1 {name=lrs8 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 2540 0 0 {name=MNRBP
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 2510 0 1 {name=lrs9 sig_type=std_logic lab=bp}
C {lab_pin.sym} 660 2540 0 0 {name=lrs10 sig_type=std_logic lab=rst}
C {lab_pin.sym} 700 2570 0 1 {name=lrs11 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 700 2540 0 1 {name=lrs12 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 830 2540 0 0 {name=MPRBP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 850 2510 0 1 {name=lrs13 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 810 2540 0 0 {name=lrs14 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 850 2570 0 1 {name=lrs15 sig_type=std_logic lab=bp}
C {lab_pin.sym} 850 2540 0 1 {name=lrs16 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 2540 0 0 {name=MNRBN
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 2510 0 1 {name=lrs17 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1000 2540 0 0 {name=lrs18 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1040 2570 0 1 {name=lrs19 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1040 2540 0 1 {name=lrs20 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1170 2540 0 0 {name=MPRBN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1190 2510 0 1 {name=lrs21 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1150 2540 0 0 {name=lrs22 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1190 2570 0 1 {name=lrs23 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1190 2540 0 1 {name=lrs24 sig_type=std_logic lab=vdda}
T {While rst is high every Cs2 switch is open, so these hold the top plates at vcmi and the bottom plates at vcmo, the levels they take in phi1. Period 1 then starts from the same charge however long the converter idled.} -40 2592 0 0 0.18 0.18 {layer=8}
T {1/0.5 n, with 1/0.13 p on the bottom plates, as the tie switches} -40 2612 0 0 0.18 0.18 {layer=8}

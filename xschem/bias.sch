v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 30 0 0 {name=p2 lab=vssa}
C {ipin.sym} -200 60 0 0 {name=p3 lab=pd}
C {ipin.sym} -200 90 0 0 {name=p4 lab=pdb}
C {opin.sym} -200 120 0 0 {name=p5 lab=vcmi}
C {opin.sym} -200 150 0 0 {name=p6 lab=vcmo}
C {iopin.sym} -200 180 0 0 {name=p7 lab=ib1}
C {iopin.sym} -200 210 0 0 {name=p8 lab=ib2}
C {opin.sym} -200 240 0 0 {name=p9 lab=ready}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mn1
l=4u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vssa}
T {core unit, weak inversion at 1 uA} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 0 {name=Mn2
l=4u
w=64u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l5 sig_type=std_logic lab=core_drain}
C {lab_pin.sym} 320 0 0 0 {name=l6 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 360 30 0 1 {name=l7 sig_type=std_logic lab=degeneration}
C {lab_pin.sym} 360 0 0 1 {name=l8 sig_type=std_logic lab=vssa}
T {eight units, so K = 8} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 680 0 0 0 {name=Rs
w=0.5u
l=45u
model=rppd
body=vssa
spiceprefix=X
b=2
m=1}
C {lab_pin.sym} 680 -30 0 1 {name=l9 sig_type=std_logic lab=degeneration}
C {lab_pin.sym} 680 30 0 1 {name=l10 sig_type=std_logic lab=vssa}
T {70 k, 1 uA a branch at tt} 620 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 0 0 0 {name=Mc
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l11 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 1000 0 0 0 {name=l12 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 1040 30 0 1 {name=l13 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1040 0 0 1 {name=l14 sig_type=std_logic lab=vssa}
T {cascode gate one Vgs above nbias} 960 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 0 0 0 {name=Mk
l=0.13u
w=3.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 1 {name=l15 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1340 0 0 0 {name=l16 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 1380 30 0 1 {name=l17 sig_type=std_logic lab=core_drain}
C {lab_pin.sym} 1380 0 0 1 {name=l18 sig_type=std_logic lab=vssa}
T {8x Mc: Mn2 drain sits at nbias} 1300 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=Mp1
l=6u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 220 0 0 {name=l20 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 250 0 1 {name=l21 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 20 220 0 1 {name=l22 sig_type=std_logic lab=vdda}
T {long for supply rejection} -60 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 220 0 0 {name=Mp2
l=6u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 360 190 0 1 {name=l23 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 220 0 0 {name=l24 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 360 250 0 1 {name=l25 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 360 220 0 1 {name=l26 sig_type=std_logic lab=vdda}
T {kept small: pbias area sets wake time} 280 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 220 0 0 {name=Msup
l=20u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 700 190 0 1 {name=l27 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 660 220 0 0 {name=l28 sig_type=std_logic lab=pd}
C {lab_pin.sym} 700 250 0 1 {name=l29 sig_type=std_logic lab=start}
C {lab_pin.sym} 700 220 0 1 {name=l30 sig_type=std_logic lab=vdda}
T {weak pull-up, about 20 nA} 620 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 220 0 0 {name=Msense
l=4u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1040 190 0 1 {name=l31 sig_type=std_logic lab=start}
C {lab_pin.sym} 1000 220 0 0 {name=l32 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1040 250 0 1 {name=l33 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1040 220 0 1 {name=l34 sig_type=std_logic lab=vssa}
T {as Mn1, so it beats Msup once running} 960 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 220 0 0 {name=Mstart
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1380 190 0 1 {name=l35 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1340 220 0 0 {name=l36 sig_type=std_logic lab=start}
C {lab_pin.sym} 1380 250 0 1 {name=l37 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1380 220 0 1 {name=l38 sig_type=std_logic lab=vssa}
T {start-up: kicks current into nbias} 1300 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=Mpd1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l39 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 440 0 0 {name=l40 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 470 0 1 {name=l41 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 440 0 1 {name=l42 sig_type=std_logic lab=vssa}
T {power-down clamp} -60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 440 0 0 {name=Mpd2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 360 410 0 1 {name=l43 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 320 440 0 0 {name=l44 sig_type=std_logic lab=pd}
C {lab_pin.sym} 360 470 0 1 {name=l45 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 360 440 0 1 {name=l46 sig_type=std_logic lab=vssa}
T {power-down clamp} 280 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 440 0 0 {name=Mpd3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 700 410 0 1 {name=l47 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 660 440 0 0 {name=l48 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 700 470 0 1 {name=l49 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 700 440 0 1 {name=l50 sig_type=std_logic lab=vdda}
T {power-down clamp} 620 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 440 0 0 {name=Mpd4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1040 410 0 1 {name=l51 sig_type=std_logic lab=start}
C {lab_pin.sym} 1000 440 0 0 {name=l52 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1040 470 0 1 {name=l53 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1040 440 0 1 {name=l54 sig_type=std_logic lab=vssa}
T {holds start low in power down} 960 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 440 0 0 {name=Mp3
l=6u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1380 410 0 1 {name=l55 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1340 440 0 0 {name=l56 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1380 470 0 1 {name=l57 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1380 440 0 1 {name=l58 sig_type=std_logic lab=vdda}
T {0.5 uA for vcmi} 1300 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 660 0 0 {name=Ci
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X}
C {lab_pin.sym} 680 630 0 1 {name=l65 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 680 690 0 1 {name=l66 sig_type=std_logic lab=vssa}
T {2 pF against top-plate kicks} 620 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 660 0 0 {name=Mpd5
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1040 630 0 1 {name=l67 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1000 660 0 0 {name=l68 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1040 690 0 1 {name=l69 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1040 660 0 1 {name=l70 sig_type=std_logic lab=vssa}
T {vcmi to 0 V in power down} 960 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 660 0 0 {name=Mp4
l=6u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1380 630 0 1 {name=l71 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1340 660 0 0 {name=l72 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1380 690 0 1 {name=l73 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1380 660 0 1 {name=l74 sig_type=std_logic lab=vdda}
T {0.5 uA for vcmo} 1300 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 880 0 0 {name=Co
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {lab_pin.sym} 680 850 0 1 {name=l81 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 680 910 0 1 {name=l82 sig_type=std_logic lab=vssa}
T {1 pF against CMFB kicks} 620 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 880 0 0 {name=Mpd6
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1040 850 0 1 {name=l83 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1000 880 0 0 {name=l84 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1040 910 0 1 {name=l85 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1040 880 0 1 {name=l86 sig_type=std_logic lab=vssa}
T {vcmo to 0 V in power down} 960 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 880 0 0 {name=Mo1
l=4u
w=40u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1380 850 0 1 {name=l87 sig_type=std_logic lab=sink1}
C {lab_pin.sym} 1340 880 0 0 {name=l88 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1380 910 0 1 {name=l89 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1380 880 0 1 {name=l90 sig_type=std_logic lab=vssa}
T {five units of Mn1, 5 uA} 1300 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=Mk1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l91 sig_type=std_logic lab=ib1}
C {lab_pin.sym} -20 1100 0 0 {name=l92 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 20 1130 0 1 {name=l93 sig_type=std_logic lab=sink1}
C {lab_pin.sym} 20 1100 0 1 {name=l94 sig_type=std_logic lab=vssa}
T {5x Mc; short L keeps the off leak low} -60 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1100 0 0 {name=Mo2
l=4u
w=40u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 360 1070 0 1 {name=l95 sig_type=std_logic lab=sink2}
C {lab_pin.sym} 320 1100 0 0 {name=l96 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 360 1130 0 1 {name=l97 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 360 1100 0 1 {name=l98 sig_type=std_logic lab=vssa}
T {five units of Mn1, 5 uA} 280 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1100 0 0 {name=Mk2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 700 1070 0 1 {name=l99 sig_type=std_logic lab=ib2}
C {lab_pin.sym} 660 1100 0 0 {name=l100 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 700 1130 0 1 {name=l101 sig_type=std_logic lab=sink2}
C {lab_pin.sym} 700 1100 0 1 {name=l102 sig_type=std_logic lab=vssa}
T {5x Mc; short L keeps the off leak low} 620 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=Mren
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l201 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -20 1320 0 0 {name=l202 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 1350 0 1 {name=l203 sig_type=std_logic lab=stack0}
C {lab_pin.sym} 20 1320 0 1 {name=l204 sig_type=std_logic lab=vssa}
T {opens the stack in power down} -60 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1320 0 0 {name=Mra1
l=4u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 360 1290 0 1 {name=l205 sig_type=std_logic lab=stack0}
C {lab_pin.sym} 320 1320 0 0 {name=l206 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 360 1350 0 1 {name=l207 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 360 1320 0 1 {name=l208 sig_type=std_logic lab=vssa}
T {four Mn1 units in series, I/4} 280 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1320 0 0 {name=Mra2
l=4u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 700 1290 0 1 {name=l209 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 660 1320 0 0 {name=l210 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 700 1350 0 1 {name=l211 sig_type=std_logic lab=stack2}
C {lab_pin.sym} 700 1320 0 1 {name=l212 sig_type=std_logic lab=vssa}
T {unit of Mn1} 620 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1320 0 0 {name=Mra3
l=4u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1040 1290 0 1 {name=l213 sig_type=std_logic lab=stack2}
C {lab_pin.sym} 1000 1320 0 0 {name=l214 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1040 1350 0 1 {name=l215 sig_type=std_logic lab=stack3}
C {lab_pin.sym} 1040 1320 0 1 {name=l216 sig_type=std_logic lab=vssa}
T {unit of Mn1} 960 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1320 0 0 {name=Mra4
l=4u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1380 1290 0 1 {name=l217 sig_type=std_logic lab=stack3}
C {lab_pin.sym} 1340 1320 0 0 {name=l218 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1380 1350 0 1 {name=l219 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1380 1320 0 1 {name=l220 sig_type=std_logic lab=vssa}
T {unit of Mn1} 1300 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1540 0 0 {name=Mrd
l=6u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l221 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1540 0 0 {name=l222 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 1570 0 1 {name=l223 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 1540 0 1 {name=l224 sig_type=std_logic lab=vdda}
T {long for matching} -60 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1540 0 0 {name=Mrp
l=6u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 360 1510 0 1 {name=l225 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 1540 0 0 {name=l226 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 360 1570 0 1 {name=l227 sig_type=std_logic lab=sense}
C {lab_pin.sym} 360 1540 0 1 {name=l228 sig_type=std_logic lab=vdda}
T {I/4 into the sense node} 280 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1540 0 0 {name=Mrn
l=4u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 700 1510 0 1 {name=l229 sig_type=std_logic lab=sense}
C {lab_pin.sym} 660 1540 0 0 {name=l230 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 700 1570 0 1 {name=l231 sig_type=std_logic lab=detect}
C {lab_pin.sym} 700 1540 0 1 {name=l232 sig_type=std_logic lab=vssa}
T {unit of Mn1 at a quarter of its density} 620 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 1540 0 0 {name=Rd
w=0.5u
l=45u
model=rppd
body=vssa
spiceprefix=X
b=15
m=1}
C {lab_pin.sym} 1020 1510 0 1 {name=l233 sig_type=std_logic lab=detect}
C {lab_pin.sym} 1020 1570 0 1 {name=l234 sig_type=std_logic lab=hyst}
T {374 k, trips at half the core current} 960 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 1540 0 0 {name=Rh
w=0.5u
l=45u
model=rppd
body=vssa
spiceprefix=X
b=7
m=1}
C {lab_pin.sym} 1360 1510 0 1 {name=l235 sig_type=std_logic lab=hyst}
C {lab_pin.sym} 1360 1570 0 1 {name=l236 sig_type=std_logic lab=vssa}
T {187 k, added once ready is high} 1300 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=Mrs
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l237 sig_type=std_logic lab=hyst}
C {lab_pin.sym} -20 1760 0 0 {name=l238 sig_type=std_logic lab=readyb}
C {lab_pin.sym} 20 1790 0 1 {name=l239 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 1760 0 1 {name=l240 sig_type=std_logic lab=vssa}
T {shorts Rh while ready is low} -60 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1760 0 0 {name=Mrpd
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 360 1730 0 1 {name=l241 sig_type=std_logic lab=sense}
C {lab_pin.sym} 320 1760 0 0 {name=l242 sig_type=std_logic lab=pd}
C {lab_pin.sym} 360 1790 0 1 {name=l243 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 360 1760 0 1 {name=l244 sig_type=std_logic lab=vssa}
T {ready low in power down} 280 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1760 0 0 {name=Mi1n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 700 1730 0 1 {name=l245 sig_type=std_logic lab=readyb}
C {lab_pin.sym} 660 1760 0 0 {name=l246 sig_type=std_logic lab=sense}
C {lab_pin.sym} 700 1790 0 1 {name=l247 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 700 1760 0 1 {name=l248 sig_type=std_logic lab=vssa}
T {minimum} 620 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 1760 0 0 {name=Mi1p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1040 1730 0 1 {name=l249 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1000 1760 0 0 {name=l250 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1040 1790 0 1 {name=l251 sig_type=std_logic lab=readyb}
C {lab_pin.sym} 1040 1760 0 1 {name=l252 sig_type=std_logic lab=vdda}
T {minimum} 960 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1760 0 0 {name=Mi2n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1380 1730 0 1 {name=l253 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1340 1760 0 0 {name=l254 sig_type=std_logic lab=readyb}
C {lab_pin.sym} 1380 1790 0 1 {name=l255 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1380 1760 0 1 {name=l256 sig_type=std_logic lab=vssa}
T {drives the logic input} 1300 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1760 0 0 {name=Mi2p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1720 1730 0 1 {name=l257 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1680 1760 0 0 {name=l258 sig_type=std_logic lab=readyb}
C {lab_pin.sym} 1720 1790 0 1 {name=l259 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1720 1760 0 1 {name=l260 sig_type=std_logic lab=vdda}
T {drives the logic input} 1640 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 660 0 0 {name=R1
w=0.5u
l=92.6u
model=rppd
body=vssa
spiceprefix=X
b=15
m=1}
C {lab_pin.sym} 0 630 0 1 {name=l261 sig_type=std_logic lab=vjunction}
C {lab_pin.sym} 0 690 0 1 {name=l262 sig_type=std_logic lab=vcmi}
T {750 k, sets vcmi with R3: 0.36 of the junction voltage plus 0.5 uA of PTAT current in 271 k} -60 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 660 0 0 {name=R3
w=0.5u
l=90.4u
model=rppd
body=vssa
spiceprefix=X
b=8
m=1}
C {lab_pin.sym} 340 630 0 1 {name=l263 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 340 690 0 1 {name=l264 sig_type=std_logic lab=vssa}
T {424 k} 280 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 880 0 0 {name=R2
w=0.5u
l=92.8u
model=rppd
body=vssa
spiceprefix=X
b=15
m=1}
C {lab_pin.sym} 0 850 0 1 {name=l265 sig_type=std_logic lab=vjunction}
C {lab_pin.sym} 0 910 0 1 {name=l266 sig_type=std_logic lab=vcmo}
T {752 k, sets vcmo with R4: 0.49 of the junction voltage plus 0.5 uA of PTAT current in 367 k} -60 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 880 0 0 {name=R4
w=0.5u
l=88.2u
model=rppd
body=vssa
spiceprefix=X
b=15
m=1}
C {lab_pin.sym} 340 850 0 1 {name=l267 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 340 910 0 1 {name=l268 sig_type=std_logic lab=vssa}
T {716 k} 280 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2030 0 0 {name=Mp5
l=6u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 2000 0 1 {name=l269 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 2030 0 0 {name=l270 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 2060 0 1 {name=l271 sig_type=std_logic lab=vjunction}
C {lab_pin.sym} 20 2030 0 1 {name=l272 sig_type=std_logic lab=vdda}
T {2 uA, keeps Mj conducting at -40 C beside both dividers} -60 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 2030 0 0 {name=Mj
l=1u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 360 2000 0 1 {name=l273 sig_type=std_logic lab=vjunction}
C {lab_pin.sym} 320 2030 0 0 {name=l274 sig_type=std_logic lab=vjunction}
C {lab_pin.sym} 360 2060 0 1 {name=l275 sig_type=std_logic lab=vjunction}
C {lab_pin.sym} 360 2030 0 1 {name=l276 sig_type=std_logic lab=vssa}
T {junction diode: source and drain into its own grounded n-well, off channel} 280 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 2030 0 0 {name=Mpd7
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 700 2000 0 1 {name=l277 sig_type=std_logic lab=vjunction}
C {lab_pin.sym} 660 2030 0 0 {name=l278 sig_type=std_logic lab=pd}
C {lab_pin.sym} 700 2060 0 1 {name=l279 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 700 2030 0 1 {name=l280 sig_type=std_logic lab=vssa}
T {vjunction to 0 V in power down} 620 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1020 2030 0 0 {name=Cj
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {lab_pin.sym} 1020 2000 0 1 {name=l281 sig_type=std_logic lab=vjunction}
C {lab_pin.sym} 1020 2060 0 1 {name=l282 sig_type=std_logic lab=vssa}
T {0.6 pF: with only its junction capacitance the node stopped the slow conversion with timestep too small} 960 2080 0 0 0.2 0.2 {}
T {Constant-gm bias} 0 -120 0 0 0.3 0.3 {}
T {pd high turns the core off and pulls every output to a rail.} 0 -90 0 0 0.3 0.3 {}
T {vcmi and vcmo are each a fraction of a junction's forward voltage plus the PTAT core current in rppd, so their temperature drifts cancel and no threshold enters.} 0 -65 0 0 0.3 0.3 {}
T {ready compares a quarter of the core current with a degenerated unit of Mn1, a scaled copy of the core's own balance,} 0 -40 0 0 0.3 0.3 {}
T {so it trips near half the final current at every corner. Rh gives the hysteresis.} 0 -15 0 0 0.3 0.3 {}

v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 30 0 0 {name=p2 lab=vssa}
C {ipin.sym} -200 60 0 0 {name=p3 lab=in}
C {opin.sym} -200 90 0 0 {name=p4 lab=e}
C {opin.sym} -200 120 0 0 {name=p5 lab=eb}
C {opin.sym} -200 150 0 0 {name=p6 lab=l}
C {opin.sym} -200 180 0 0 {name=p7 lab=lb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Ma1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=in_bar}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vssa}
T {minimum} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 0 0 0 {name=Ma2
l=0.35u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 360 30 0 1 {name=l7 sig_type=std_logic lab=in_bar}
C {lab_pin.sym} 360 0 0 1 {name=l8 sig_type=std_logic lab=vdda}
T {long: low leak with in high} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 680 0 0 0 {name=Rrise
w=0.5u
l=55u
model=rppd
body=vssa
spiceprefix=X
b=3
m=1}
C {lab_pin.sym} 680 -30 0 1 {name=l9 sig_type=std_logic lab=in_bar}
C {lab_pin.sym} 680 30 0 1 {name=l10 sig_type=std_logic lab=rise_rc}
T {115 k, sets the dead time} 620 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1020 0 0 0 {name=Crise
model=cap_cmim
w=2u
l=2u
m=1
spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l11 sig_type=std_logic lab=rise_rc}
C {lab_pin.sym} 1020 30 0 1 {name=l12 sig_type=std_logic lab=vssa}
T {6 fF beside the resistor's own} 960 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 0 0 0 {name=Mb1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 1 {name=l13 sig_type=std_logic lab=rise_delayed}
C {lab_pin.sym} 1340 0 0 0 {name=l14 sig_type=std_logic lab=rise_rc}
C {lab_pin.sym} 1380 30 0 1 {name=l15 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1380 0 0 1 {name=l16 sig_type=std_logic lab=vssa}
T {minimum} 1300 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=Mb2
l=0.35u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 220 0 0 {name=l18 sig_type=std_logic lab=rise_rc}
C {lab_pin.sym} 20 250 0 1 {name=l19 sig_type=std_logic lab=rise_delayed}
C {lab_pin.sym} 20 220 0 1 {name=l20 sig_type=std_logic lab=vdda}
T {weak: limits crowbar on the slow ramp} -60 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 220 0 0 {name=Mn1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 360 190 0 1 {name=l21 sig_type=std_logic lab=eb}
C {lab_pin.sym} 320 220 0 0 {name=l22 sig_type=std_logic lab=in}
C {lab_pin.sym} 360 250 0 1 {name=l23 sig_type=std_logic lab=nand_mid}
C {lab_pin.sym} 360 220 0 1 {name=l24 sig_type=std_logic lab=vssa}
T {eb fall into 60 fF} 280 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 220 0 0 {name=Mn2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 700 190 0 1 {name=l25 sig_type=std_logic lab=nand_mid}
C {lab_pin.sym} 660 220 0 0 {name=l26 sig_type=std_logic lab=rise_delayed}
C {lab_pin.sym} 700 250 0 1 {name=l27 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 700 220 0 1 {name=l28 sig_type=std_logic lab=vssa}
T {eb fall into 60 fF} 620 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 220 0 0 {name=Mn3
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1040 190 0 1 {name=l29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1000 220 0 0 {name=l30 sig_type=std_logic lab=in}
C {lab_pin.sym} 1040 250 0 1 {name=l31 sig_type=std_logic lab=eb}
C {lab_pin.sym} 1040 220 0 1 {name=l32 sig_type=std_logic lab=vdda}
T {prompt eb rise when in falls} 960 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 220 0 0 {name=Mn4
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1380 190 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1340 220 0 0 {name=l34 sig_type=std_logic lab=rise_delayed}
C {lab_pin.sym} 1380 250 0 1 {name=l35 sig_type=std_logic lab=eb}
C {lab_pin.sym} 1380 220 0 1 {name=l36 sig_type=std_logic lab=vdda}
T {matches Mn3} 1300 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=Me1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l37 sig_type=std_logic lab=e}
C {lab_pin.sym} -20 440 0 0 {name=l38 sig_type=std_logic lab=eb}
C {lab_pin.sym} 20 470 0 1 {name=l39 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 440 0 1 {name=l40 sig_type=std_logic lab=vssa}
T {prompt e fall into 60 fF} -60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 440 0 0 {name=Me2
l=0.18u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 360 410 0 1 {name=l41 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 440 0 0 {name=l42 sig_type=std_logic lab=eb}
C {lab_pin.sym} 360 470 0 1 {name=l43 sig_type=std_logic lab=e}
C {lab_pin.sym} 360 440 0 1 {name=l44 sig_type=std_logic lab=vdda}
T {L 0.18: off leak in power down} 280 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 680 440 0 0 {name=Rlate
w=0.5u
l=49u
model=rppd
body=vssa
spiceprefix=X
b=3
m=1}
C {lab_pin.sym} 680 410 0 1 {name=l45 sig_type=std_logic lab=e}
C {lab_pin.sym} 680 470 0 1 {name=l46 sig_type=std_logic lab=late_rc}
T {100 k, sets the l fall delay} 620 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 440 0 0 {name=Mc1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1040 410 0 1 {name=l47 sig_type=std_logic lab=late_delayed}
C {lab_pin.sym} 1000 440 0 0 {name=l48 sig_type=std_logic lab=late_rc}
C {lab_pin.sym} 1040 470 0 1 {name=l49 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1040 440 0 1 {name=l50 sig_type=std_logic lab=vssa}
T {minimum} 960 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 440 0 0 {name=Mc2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1380 410 0 1 {name=l51 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1340 440 0 0 {name=l52 sig_type=std_logic lab=late_rc}
C {lab_pin.sym} 1380 470 0 1 {name=l53 sig_type=std_logic lab=late_delayed}
C {lab_pin.sym} 1380 440 0 1 {name=l54 sig_type=std_logic lab=vdda}
T {fast late_delayed rise} 1300 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=Ml1
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l55 sig_type=std_logic lab=l}
C {lab_pin.sym} -20 660 0 0 {name=l56 sig_type=std_logic lab=eb}
C {lab_pin.sym} 20 690 0 1 {name=l57 sig_type=std_logic lab=l_mid}
C {lab_pin.sym} 20 660 0 1 {name=l58 sig_type=std_logic lab=vssa}
T {l fall into 60 fF} -60 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 660 0 0 {name=Ml2
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 360 630 0 1 {name=l59 sig_type=std_logic lab=l_mid}
C {lab_pin.sym} 320 660 0 0 {name=l60 sig_type=std_logic lab=late_delayed}
C {lab_pin.sym} 360 690 0 1 {name=l61 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 360 660 0 1 {name=l62 sig_type=std_logic lab=vssa}
T {l fall into 60 fF} 280 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 660 0 0 {name=Ml3
l=0.18u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 700 630 0 1 {name=l63 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 660 660 0 0 {name=l64 sig_type=std_logic lab=eb}
C {lab_pin.sym} 700 690 0 1 {name=l65 sig_type=std_logic lab=l}
C {lab_pin.sym} 700 660 0 1 {name=l66 sig_type=std_logic lab=vdda}
T {l rises with e} 620 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 660 0 0 {name=Ml4
l=0.18u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1040 630 0 1 {name=l67 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1000 660 0 0 {name=l68 sig_type=std_logic lab=late_delayed}
C {lab_pin.sym} 1040 690 0 1 {name=l69 sig_type=std_logic lab=l}
C {lab_pin.sym} 1040 660 0 1 {name=l70 sig_type=std_logic lab=vdda}
T {L 0.18: off leak in power down} 960 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 660 0 0 {name=Mf1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1380 630 0 1 {name=l71 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1340 660 0 0 {name=l72 sig_type=std_logic lab=l}
C {lab_pin.sym} 1380 690 0 1 {name=l73 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1380 660 0 1 {name=l74 sig_type=std_logic lab=vssa}
T {off in power down: kept small} 1300 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=Mf2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l75 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 880 0 0 {name=l76 sig_type=std_logic lab=l}
C {lab_pin.sym} 20 910 0 1 {name=l77 sig_type=std_logic lab=lb}
C {lab_pin.sym} 20 880 0 1 {name=l78 sig_type=std_logic lab=vdda}
T {prompt lb rise} -60 930 0 0 0.2 0.2 {}
T {Phase line driver} 0 -120 0 0 0.3 0.3 {}
T {e = in AND in delayed by Rrise, so only the rising edge waits.} 0 -90 0 0 0.3 0.3 {}
T {l = e OR e delayed by Rlate, so only the falling edge waits.} 0 -65 0 0 0.3 0.3 {}

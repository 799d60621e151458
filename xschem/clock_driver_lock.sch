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
C {iopin.sym} -200 210 0 0 {name=p8 lab=delay}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rd
w=0.5u
l=45u
model=rppd
body=vssa
spiceprefix=X
b=4
m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=delay}
T {117 k, sets the dead time} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 340 0 0 0 {name=Cd
model=cap_cmim
w=3u
l=3u
m=1
spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l3 sig_type=std_logic lab=delay}
C {lab_pin.sym} 340 30 0 1 {name=l4 sig_type=std_logic lab=vssa}
T {14 fF, so the output load does not set the delay} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 0 0 0 {name=Mby
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l5 sig_type=std_logic lab=delay}
C {lab_pin.sym} 660 0 0 0 {name=l6 sig_type=std_logic lab=e}
C {lab_pin.sym} 700 30 0 1 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 700 0 0 1 {name=l8 sig_type=std_logic lab=vssa}
T {empties the delay node while e is high} 620 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=Mbn
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l9 sig_type=std_logic lab=eb}
C {lab_pin.sym} -20 220 0 0 {name=l10 sig_type=std_logic lab=delay}
C {lab_pin.sym} 20 250 0 1 {name=l11 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 220 0 1 {name=l12 sig_type=std_logic lab=vssa}
T {eb fall into 60 fF} -60 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 220 0 0 {name=Mbp
l=0.18u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 360 190 0 1 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 220 0 0 {name=l14 sig_type=std_logic lab=delay}
C {lab_pin.sym} 360 250 0 1 {name=l15 sig_type=std_logic lab=eb}
C {lab_pin.sym} 360 220 0 1 {name=l16 sig_type=std_logic lab=vdda}
T {prompt eb rise; L 0.18 for off leak} 280 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 220 0 0 {name=Men
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 700 190 0 1 {name=l17 sig_type=std_logic lab=e}
C {lab_pin.sym} 660 220 0 0 {name=l18 sig_type=std_logic lab=eb}
C {lab_pin.sym} 700 250 0 1 {name=l19 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 700 220 0 1 {name=l20 sig_type=std_logic lab=vssa}
T {prompt e fall} 620 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 220 0 0 {name=Mep
l=0.18u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1040 190 0 1 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1000 220 0 0 {name=l22 sig_type=std_logic lab=eb}
C {lab_pin.sym} 1040 250 0 1 {name=l23 sig_type=std_logic lab=e}
C {lab_pin.sym} 1040 220 0 1 {name=l24 sig_type=std_logic lab=vdda}
T {e rise into 60 fF; L 0.18 for off leak} 960 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=Mkn
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l25 sig_type=std_logic lab=lb}
C {lab_pin.sym} -20 440 0 0 {name=l26 sig_type=std_logic lab=delay}
C {lab_pin.sym} 20 470 0 1 {name=l27 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 440 0 1 {name=l28 sig_type=std_logic lab=vssa}
T {lb falls with eb} -60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 440 0 0 {name=Mkp
l=0.5u
w=0.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 360 410 0 1 {name=l29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 440 0 0 {name=l30 sig_type=std_logic lab=e}
C {lab_pin.sym} 360 470 0 1 {name=l31 sig_type=std_logic lab=lb}
C {lab_pin.sym} 360 440 0 1 {name=l32 sig_type=std_logic lab=vdda}
T {weak: slow lb rise after e falls gives the late fall} 280 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 440 0 0 {name=Mln
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 700 410 0 1 {name=l33 sig_type=std_logic lab=l}
C {lab_pin.sym} 660 440 0 0 {name=l34 sig_type=std_logic lab=lb}
C {lab_pin.sym} 700 470 0 1 {name=l35 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 700 440 0 1 {name=l36 sig_type=std_logic lab=vssa}
T {follows the slow lb edge closely} 620 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 440 0 0 {name=Mlp
l=0.18u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1040 410 0 1 {name=l37 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1000 440 0 0 {name=l38 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1040 470 0 1 {name=l39 sig_type=std_logic lab=l}
C {lab_pin.sym} 1040 440 0 1 {name=l40 sig_type=std_logic lab=vdda}
T {l rises with e} 960 490 0 0 0.2 0.2 {}
T {Phase line driver with interlock} 0 -120 0 0 0.3 0.3 {}
T {Rd and Cd delay only the rise of in, because Mby empties the delay node as soon as in falls.} 0 -90 0 0 0.3 0.3 {}
T {eb and lb switch together on the rise. On the fall Mkp waits for e to fall, so l falls from the actual fall of e.} 0 -65 0 0 0.3 0.3 {}
T {A phase_hold on delay, gated by the late output of a line that must open first, holds the rise until that line has fallen.} 0 -40 0 0 0.3 0.3 {}

v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vssa}
C {iopin.sym} -200 30 0 0 {name=p2 lab=delay}
C {ipin.sym} -200 60 0 0 {name=p3 lab=hold}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mh
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=delay}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vssa}
T {Phase interlock} 0 -120 0 0 0.3 0.3 {}
T {Holds a driver's delay node low while hold, the late output of the line before, is high.} 0 -90 0 0 0.3 0.3 {}
T {Against the 117 k of Rd the node stays near vssa, so the dead time starts when hold falls.} 0 -65 0 0 0.3 0.3 {}

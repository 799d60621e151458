v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 200 80 200 {}
L 4 -80 -20 -80 200 {}
L 4 80 -20 80 200 {}
L 7 80 0 100 0 {}
T {vdda} 75 -5 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=vdda dir=inout}
L 7 80 20 100 20 {}
T {vssa} 75 15 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=vssa dir=inout}
L 7 -100 0 -80 0 {}
T {pd} -75 -5 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=pd dir=in}
L 7 -100 20 -80 20 {}
T {pdb} -75 15 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=pdb dir=in}
L 7 80 40 100 40 {}
T {ib} 75 35 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=ib dir=inout}
L 7 -100 40 -80 40 {}
T {vcmo} -75 35 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vcmo dir=in}
L 7 -100 60 -80 60 {}
T {inp} -75 55 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=inp dir=in}
L 7 -100 80 -80 80 {}
T {inn} -75 75 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=inn dir=in}
L 7 -100 100 -80 100 {}
T {cms} -75 95 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=cms dir=in}
L 7 -100 120 -80 120 {}
T {cmsb} -75 115 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=cmsb dir=in}
L 7 -100 140 -80 140 {}
T {cmt} -75 135 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=cmt dir=in}
L 7 -100 160 -80 160 {}
T {cmtb} -75 155 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=cmtb dir=in}
L 7 80 60 100 60 {}
T {outp} 75 55 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=outp dir=out}
L 7 80 80 100 80 {}
T {outn} 75 75 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=outn dir=out}
T {@symname} -60 205 0 0 0.2 0.2 {}
T {@name} -60 -40 0 0 0.2 0.2 {}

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
L 4 -80 100 80 100 {}
L 4 -80 -20 -80 100 {}
L 4 80 -20 80 100 {}
L 7 80 0 100 0 {}
T {vdda} 75 -5 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=vdda dir=inout}
L 7 80 20 100 20 {}
T {vssa} 75 15 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=vssa dir=inout}
L 7 -100 0 -80 0 {}
T {clk} -75 -5 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=clk dir=in}
L 7 -100 20 -80 20 {}
T {inp} -75 15 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=inp dir=in}
L 7 -100 40 -80 40 {}
T {inn} -75 35 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=inn dir=in}
L 7 80 40 100 40 {}
T {q} 75 35 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=q dir=out}
L 7 80 60 100 60 {}
T {qb} 75 55 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=qb dir=out}
T {@symname} -60 105 0 0 0.2 0.2 {}
T {@name} -60 -40 0 0 0.2 0.2 {}

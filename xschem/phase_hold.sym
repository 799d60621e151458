v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
B 4 -60 -20 60 60 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vssa dir=inout}
T {vssa} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=delay dir=inout}
T {delay} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=hold dir=in}
T {hold} -55 34 0 0 0.2 0.2 {}
T {@symname} -55 -40 0 0 0.3 0.3 {}
T {@name} 65 -40 0 0 0.2 0.2 {}

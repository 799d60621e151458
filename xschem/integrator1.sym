v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 420 100 420 {}
L 4 -100 -20 -100 420 {}
L 4 100 -20 100 420 {}
T {@symname} -40 -45 0 0 0.3 0.3 {}
T {@name} -40 425 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdda dir=inout}
T {vdda} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vssa dir=inout}
T {vssa} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=pd dir=in}
T {pd} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=pdb dir=in}
T {pdb} -95 54 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=vcmi dir=in}
T {vcmi} -95 74 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=vcmo dir=in}
T {vcmo} -95 94 0 0 0.2 0.2 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=ib dir=inout}
T {ib} -95 114 0 0 0.2 0.2 {}
L 4 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=inp dir=in}
T {inp} -95 134 0 0 0.2 0.2 {}
L 4 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=inn dir=in}
T {inn} -95 154 0 0 0.2 0.2 {}
L 4 -120 180 -100 180 {}
B 5 -122.5 177.5 -117.5 182.5 {name=refp dir=in}
T {refp} -95 174 0 0 0.2 0.2 {}
L 4 -120 200 -100 200 {}
B 5 -122.5 197.5 -117.5 202.5 {name=refn dir=in}
T {refn} -95 194 0 0 0.2 0.2 {}
L 4 -120 220 -100 220 {}
B 5 -122.5 217.5 -117.5 222.5 {name=o1p dir=out}
T {o1p} -95 214 0 0 0.2 0.2 {}
L 4 -120 240 -100 240 {}
B 5 -122.5 237.5 -117.5 242.5 {name=o1n dir=out}
T {o1n} -95 234 0 0 0.2 0.2 {}
L 4 -120 260 -100 260 {}
B 5 -122.5 257.5 -117.5 262.5 {name=c1p dir=inout}
T {c1p} -95 254 0 0 0.2 0.2 {}
L 4 -120 280 -100 280 {}
B 5 -122.5 277.5 -117.5 282.5 {name=c1n dir=inout}
T {c1n} -95 274 0 0 0.2 0.2 {}
L 4 -120 300 -100 300 {}
B 5 -122.5 297.5 -117.5 302.5 {name=sin dir=in}
T {sin} -95 294 0 0 0.2 0.2 {}
L 4 -120 320 -100 320 {}
B 5 -122.5 317.5 -117.5 322.5 {name=sinb dir=in}
T {sinb} -95 314 0 0 0.2 0.2 {}
L 4 -120 340 -100 340 {}
B 5 -122.5 337.5 -117.5 342.5 {name=sinx dir=in}
T {sinx} -95 334 0 0 0.2 0.2 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=sinxb dir=in}
T {sinxb} 95 -6 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=sref dir=in}
T {sref} 95 14 0 1 0.2 0.2 {}
L 4 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=srefb dir=in}
T {srefb} 95 34 0 1 0.2 0.2 {}
L 4 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=srefx dir=in}
T {srefx} 95 54 0 1 0.2 0.2 {}
L 4 100 80 120 80 {}
B 5 117.5 77.5 122.5 82.5 {name=srefxb dir=in}
T {srefxb} 95 74 0 1 0.2 0.2 {}
L 4 100 100 120 100 {}
B 5 117.5 97.5 122.5 102.5 {name=stop dir=in}
T {stop} 95 94 0 1 0.2 0.2 {}
L 4 100 140 120 140 {}
B 5 117.5 137.5 122.5 142.5 {name=tre dir=in}
T {tre} 95 134 0 1 0.2 0.2 {}
L 4 100 160 120 160 {}
B 5 117.5 157.5 122.5 162.5 {name=treb dir=in}
T {treb} 95 154 0 1 0.2 0.2 {}
L 4 100 180 120 180 {}
B 5 117.5 177.5 122.5 182.5 {name=trl dir=in}
T {trl} 95 174 0 1 0.2 0.2 {}
L 4 100 200 120 200 {}
B 5 117.5 197.5 122.5 202.5 {name=trlb dir=in}
T {trlb} 95 194 0 1 0.2 0.2 {}
L 4 100 220 120 220 {}
B 5 117.5 217.5 122.5 222.5 {name=rst dir=in}
T {rst} 95 214 0 1 0.2 0.2 {}
L 4 100 240 120 240 {}
B 5 117.5 237.5 122.5 242.5 {name=rstb dir=in}
T {rstb} 95 234 0 1 0.2 0.2 {}
L 4 100 260 120 260 {}
B 5 117.5 257.5 122.5 262.5 {name=cms dir=in}
T {cms} 95 254 0 1 0.2 0.2 {}
L 4 100 280 120 280 {}
B 5 117.5 277.5 122.5 282.5 {name=cmsb dir=in}
T {cmsb} 95 274 0 1 0.2 0.2 {}
L 4 100 300 120 300 {}
B 5 117.5 297.5 122.5 302.5 {name=cmt dir=in}
T {cmt} 95 294 0 1 0.2 0.2 {}
L 4 100 320 120 320 {}
B 5 117.5 317.5 122.5 322.5 {name=cmtb dir=in}
T {cmtb} 95 314 0 1 0.2 0.2 {}
L 4 100 340 120 340 {}
B 5 117.5 337.5 122.5 342.5 {name=bop dir=out}
T {bop} 95 334 0 1 0.2 0.2 {}
L 4 100 360 120 360 {}
B 5 117.5 357.5 122.5 362.5 {name=bon dir=out}
T {bon} 95 354 0 1 0.2 0.2 {}
L 4 100 380 120 380 {}
B 5 117.5 377.5 122.5 382.5 {name=gcp dir=in}
T {gcp} 95 374 0 1 0.2 0.2 {}
L 4 100 400 120 400 {}
B 5 117.5 397.5 122.5 402.5 {name=gcn dir=in}
T {gcn} 95 394 0 1 0.2 0.2 {}

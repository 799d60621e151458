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
L 4 -80 620 80 620 {}
L 4 -80 -20 -80 620 {}
L 4 80 -20 80 620 {}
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
L 7 -100 40 -80 40 {}
T {vcmi} -75 35 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vcmi dir=in}
L 7 -100 60 -80 60 {}
T {vcmo} -75 55 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vcmo dir=in}
L 7 80 40 100 40 {}
T {ib} 75 35 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=ib dir=inout}
L 7 -100 80 -80 80 {}
T {v1p} -75 75 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=v1p dir=in}
L 7 -100 100 -80 100 {}
T {v1n} -75 95 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=v1n dir=in}
L 7 -100 120 -80 120 {}
T {refp} -75 115 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=refp dir=in}
L 7 -100 140 -80 140 {}
T {refn} -75 135 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=refn dir=in}
L 7 80 60 100 60 {}
T {o2p} 75 55 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=o2p dir=out}
L 7 80 80 100 80 {}
T {o2n} 75 75 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=o2n dir=out}
L 7 -100 160 -80 160 {}
T {smp} -75 155 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=smp dir=in}
L 7 -100 180 -80 180 {}
T {smpb} -75 175 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=smpb dir=in}
L 7 -100 200 -80 200 {}
T {sref} -75 195 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=sref dir=in}
L 7 -100 220 -80 220 {}
T {srefb} -75 215 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=srefb dir=in}
L 7 -100 240 -80 240 {}
T {srefx} -75 235 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=srefx dir=in}
L 7 -100 260 -80 260 {}
T {srefxb} -75 255 0 0 0.15 0.15 {}
B 5 -102.5 257.5 -97.5 262.5 {name=srefxb dir=in}
L 7 -100 280 -80 280 {}
T {stop} -75 275 0 0 0.15 0.15 {}
B 5 -102.5 277.5 -97.5 282.5 {name=stop dir=in}
L 7 -100 300 -80 300 {}
T {stopb} -75 295 0 0 0.15 0.15 {}
B 5 -102.5 297.5 -97.5 302.5 {name=stopb dir=in}
L 7 -100 320 -80 320 {}
T {tre} -75 315 0 0 0.15 0.15 {}
B 5 -102.5 317.5 -97.5 322.5 {name=tre dir=in}
L 7 -100 340 -80 340 {}
T {treb} -75 335 0 0 0.15 0.15 {}
B 5 -102.5 337.5 -97.5 342.5 {name=treb dir=in}
L 7 -100 360 -80 360 {}
T {trl} -75 355 0 0 0.15 0.15 {}
B 5 -102.5 357.5 -97.5 362.5 {name=trl dir=in}
L 7 -100 380 -80 380 {}
T {trlb} -75 375 0 0 0.15 0.15 {}
B 5 -102.5 377.5 -97.5 382.5 {name=trlb dir=in}
L 7 -100 400 -80 400 {}
T {rst} -75 395 0 0 0.15 0.15 {}
B 5 -102.5 397.5 -97.5 402.5 {name=rst dir=in}
L 7 -100 420 -80 420 {}
T {rstb} -75 415 0 0 0.15 0.15 {}
B 5 -102.5 417.5 -97.5 422.5 {name=rstb dir=in}
L 7 -100 440 -80 440 {}
T {keep} -75 435 0 0 0.15 0.15 {}
B 5 -102.5 437.5 -97.5 442.5 {name=keep dir=in}
L 7 -100 460 -80 460 {}
T {keepb} -75 455 0 0 0.15 0.15 {}
B 5 -102.5 457.5 -97.5 462.5 {name=keepb dir=in}
L 7 -100 480 -80 480 {}
T {swap} -75 475 0 0 0.15 0.15 {}
B 5 -102.5 477.5 -97.5 482.5 {name=swap dir=in}
L 7 -100 500 -80 500 {}
T {swapb} -75 495 0 0 0.15 0.15 {}
B 5 -102.5 497.5 -97.5 502.5 {name=swapb dir=in}
L 7 -100 520 -80 520 {}
T {cms} -75 515 0 0 0.15 0.15 {}
B 5 -102.5 517.5 -97.5 522.5 {name=cms dir=in}
L 7 -100 540 -80 540 {}
T {cmsb} -75 535 0 0 0.15 0.15 {}
B 5 -102.5 537.5 -97.5 542.5 {name=cmsb dir=in}
L 7 -100 560 -80 560 {}
T {cmt} -75 555 0 0 0.15 0.15 {}
B 5 -102.5 557.5 -97.5 562.5 {name=cmt dir=in}
L 7 -100 580 -80 580 {}
T {cmtb} -75 575 0 0 0.15 0.15 {}
B 5 -102.5 577.5 -97.5 582.5 {name=cmtb dir=in}
T {@symname} -60 625 0 0 0.2 0.2 {}
T {@name} -60 -40 0 0 0.2 0.2 {}

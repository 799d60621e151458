ota1 output common mode after a step of vcmo

.param step=0.05 period=500n slot=62.5n tstep=10u

* supplies
vdda vdda 0 {vdd}
vssa vssa 0 0

* bias cell on a supply of its own, its vcmo stepped by a source in series
* ib2 feeds a copy of ota2's input diode, and the levels carry the analog top's wire loads.
vddb vddb 0 {vdd}
xbias vddb vssa low high vcmi vcmo_bias ib ib2 ready bias
vstep vcmo vcmo_bias pwl(0 0 {tstep} 0 {tstep+1n} {step})
xib2 ib2 ib2 vddb vddb sg13_lv_pmos w=10u l=1u ng=1 m=1
cready ready 0 5f
cwire_vcmi vcmi 0 60f
cwire_vcmo vcmo 0 60f
cwire_ib ib 0 20f

* inputs and references, idle in reset
vins ins 0 0.6
rinp ins inp 1k
rinn ins inn 1k
vrefps refps 0 0.8
vrefns refns 0 0.4
rrefp refps refp 1k
rrefn refns refn 1k

* phase lines, held in reset with the CMFB clocked
vcmt cmt_s 0 pulse(0 {vdd} 4n 1n 1n {2*slot-5n} {period})
vcmtb cmtb_s 0 pulse({vdd} 0 4n 1n 1n {2*slot-5n} {period})
vcms cms_s 0 pulse(0 {vdd} {4*slot+4n} 1n 1n {2*slot-5n} {period})
vcmsb cmsb_s 0 pulse({vdd} 0 {4*slot+4n} 1n 1n {2*slot-5n} {period})
rcmt cmt_s cmt 200
rcmtb cmtb_s cmtb 200
rcms cms_s cms 200
rcmsb cmsb_s cmsb 200
vlow low_s 0 0
vhigh high_s 0 {vdd}
rlow low_s low 200
rhigh high_s high 200

* device under test, outputs joined to the Ci1 plates as in the analog top
x1 vdda vssa low high vcmi vcmo ib inp inn refp refn o1p o1n o1p o1n
+ low high low high low high low high high low high low high high low cms cmsb cmt cmtb
+ bstp bstn bstp bstn integrator1
cnextp o1p 0 140f
cnextn o1n 0 140f

.options method=gear reltol=1e-4
.save v(o1p) v(o1n) v(vcmo) v(x1.sump) v(x1.sumn)

.control
set num_threads=1
echo "ota1_cm_step: transient, vcmo steps by 50 mV at 10 us"
tran 1n 20u
let ocm = (v(o1p) + v(o1n))/2
let before = -1
let after = -1
meas tran before find ocm at=9.6875u
meas tran after find ocm at=19.6875u
meas tran target find v(vcmo) at=19.6875u
let moved = after - before
let offset = after - target
echo "ota1_cm_step: output cm $&before V before the step, $&after V after, vcmo $&target V"
if before < 0 | after < 0
  echo "ota1_cm_step: output cm not measured"
  quit 1
end
if abs(moved - 0.05) > 0.005
  echo "ota1_cm_step: output cm moved by $&moved V, not 50 mV"
  quit 1
end
if abs(offset) > 0.02
  echo "ota1_cm_step: output cm ends $&offset V from vcmo"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata cm_step.txt ocm
echo "ota1_cm_step: wrote cm_step.txt"
quit 0
.endc

.end

integrator2 output step of one reference transfer each way

.param period=500n slot=62.5n
.param ta={10*period} tb={11*period}

* supplies
vdda vdda 0 {vdd}
vssa vssa 0 0

* bias cell on a supply of its own, as in the loop decks
* ib1 feeds a copy of ota1's input diode, and the levels carry the analog top's wire loads.
vddb vddb 0 {vdd}
xbias vddb vssa low high vcmi vcmo ib1 ib2 ready bias
vsib ib ib2 0
xib1 ib1 ib1 vddb vddb sg13_lv_pmos w=32u l=1u ng=4 m=1
cready ready 0 5f
cwire_vcmi vcmi 0 60f
cwire_vcmo vcmo 0 60f
cwire_ib ib 0 20f

* zero input at vcmo, as integrator1's outputs sit, and the reference, each through 1 kOhm
vv1p v1ps vcmo 0
vv1n v1ns vcmo 0
rv1p v1ps v1p 1k
rv1n v1ns v1n 1k
vrefps refps 0 0.8
vrefns refns 0 0.4
rrefp refps refp 1k
rrefn refns refn 1k

* phase lines
* Reset until ta, then two periods that sample the zero input in phi1 and
* transfer it in phi2. Period a samples the reference in phi3 and period b
* the crossed reference, each transferred in phi4. Every top-plate switch
* opens 2 ns before its bottom-plate switch.
vrst rst_s 0 pwl(0 {vdd} {ta} {vdd} {ta+1n} 0)
vrstb rstb_s 0 pwl(0 0 {ta} 0 {ta+1n} {vdd})
vstop stop_s 0 pwl(0 {vdd} {ta+121n} {vdd} {ta+122n} 0
+ {ta+316.5n} 0 {ta+317.5n} {vdd} {ta+371n} {vdd} {ta+372n} 0
+ {tb+4n} 0 {tb+5n} {vdd} {tb+121n} {vdd} {tb+122n} 0
+ {tb+316.5n} 0 {tb+317.5n} {vdd} {tb+371n} {vdd} {tb+372n} 0)
vstopb stopb_s 0 pwl(0 0 {ta+121n} 0 {ta+122n} {vdd}
+ {ta+316.5n} {vdd} {ta+317.5n} 0 {ta+371n} 0 {ta+372n} {vdd}
+ {tb+4n} {vdd} {tb+5n} 0 {tb+121n} 0 {tb+122n} {vdd}
+ {tb+316.5n} {vdd} {tb+317.5n} 0 {tb+371n} 0 {tb+372n} {vdd})
vsmp smp_s 0 pwl(0 0 {ta+4n} 0 {ta+5n} {vdd} {ta+123n} {vdd} {ta+124n} 0
+ {tb+4n} 0 {tb+5n} {vdd} {tb+123n} {vdd} {tb+124n} 0)
vsmpb smpb_s 0 pwl(0 {vdd} {ta+4n} {vdd} {ta+5n} 0 {ta+123n} 0 {ta+124n} {vdd}
+ {tb+4n} {vdd} {tb+5n} 0 {tb+123n} 0 {tb+124n} {vdd})
vsref sref_s 0 pwl(0 0 {ta+316.5n} 0 {ta+317.5n} {vdd} {ta+373n} {vdd} {ta+374n} 0)
vsrefb srefb_s 0 pwl(0 {vdd} {ta+316.5n} {vdd} {ta+317.5n} 0 {ta+373n} 0 {ta+374n} {vdd})
vsrefx srefx_s 0 pwl(0 0 {tb+316.5n} 0 {tb+317.5n} {vdd} {tb+373n} {vdd} {tb+374n} 0)
vsrefxb srefxb_s 0 pwl(0 {vdd} {tb+316.5n} {vdd} {tb+317.5n} 0 {tb+373n} 0 {tb+374n} {vdd})
vtre tre_s 0 pwl(0 0 {ta+129n} 0 {ta+130n} {vdd} {ta+246n} {vdd} {ta+247n} 0
+ {ta+379n} 0 {ta+380n} {vdd} {ta+496n} {vdd} {ta+497n} 0
+ {tb+129n} 0 {tb+130n} {vdd} {tb+246n} {vdd} {tb+247n} 0
+ {tb+379n} 0 {tb+380n} {vdd} {tb+496n} {vdd} {tb+497n} 0)
vtreb treb_s 0 pwl(0 {vdd} {ta+129n} {vdd} {ta+130n} 0 {ta+246n} 0 {ta+247n} {vdd}
+ {ta+379n} {vdd} {ta+380n} 0 {ta+496n} 0 {ta+497n} {vdd}
+ {tb+129n} {vdd} {tb+130n} 0 {tb+246n} 0 {tb+247n} {vdd}
+ {tb+379n} {vdd} {tb+380n} 0 {tb+496n} 0 {tb+497n} {vdd})
vtrl trl_s 0 pwl(0 0 {ta+129n} 0 {ta+130n} {vdd} {ta+248n} {vdd} {ta+249n} 0
+ {ta+379n} 0 {ta+380n} {vdd} {ta+498n} {vdd} {ta+499n} 0
+ {tb+129n} 0 {tb+130n} {vdd} {tb+248n} {vdd} {tb+249n} 0
+ {tb+379n} 0 {tb+380n} {vdd} {tb+498n} {vdd} {tb+499n} 0)
vtrlb trlb_s 0 pwl(0 {vdd} {ta+129n} {vdd} {ta+130n} 0 {ta+248n} 0 {ta+249n} {vdd}
+ {ta+379n} {vdd} {ta+380n} 0 {ta+498n} 0 {ta+499n} {vdd}
+ {tb+129n} {vdd} {tb+130n} 0 {tb+248n} 0 {tb+249n} {vdd}
+ {tb+379n} {vdd} {tb+380n} 0 {tb+498n} 0 {tb+499n} {vdd})
vcmt cmt_s 0 pulse(0 {vdd} 4n 1n 1n {2*slot-5n} {period})
vcmtb cmtb_s 0 pulse({vdd} 0 4n 1n 1n {2*slot-5n} {period})
vcms cms_s 0 pulse(0 {vdd} {4*slot+4n} 1n 1n {2*slot-5n} {period})
vcmsb cmsb_s 0 pulse({vdd} 0 {4*slot+4n} 1n 1n {2*slot-5n} {period})
rrst rst_s rst 200
rrstb rstb_s rstb 200
rstop stop_s stop 200
rstopb stopb_s stopb 200
rsmp smp_s smp 200
rsmpb smpb_s smpb 200
rsref sref_s sref 200
rsrefb srefb_s srefb 200
rsrefx srefx_s srefx 200
rsrefxb srefxb_s srefxb 200
rtre tre_s tre 200
rtreb treb_s treb 200
rtrl trl_s trl 200
rtrlb trlb_s trlb 200
rcmt cmt_s cmt 200
rcmtb cmtb_s cmtb 200
rcms cms_s cms 200
rcmsb cmsb_s cmsb 200
vlow low 0 0
vhigh high 0 {vdd}

* device under test, Ci2 kept on its own side
x1 vdda vssa low high vcmi vcmo ib v1p v1n refp refn o2p o2n smp smpb sref srefb srefx srefxb
+ stop stopb tre treb trl trlb rst rstb high low low high cms cmsb cmt cmtb integrator2

* next stage: comparator b, its strobe low, and the wire
vddc vddc 0 {vdd}
xcmpb vddc vssa low o2p o2n bq bqb comparator
cwp o2p 0 20f
cwn o2n 0 20f

.save v(o2p) v(o2n) v(refp) v(refn) v(vcmi) v(vcmo)

.control
set num_threads=1
let tend = 5.999u

echo "int2_step: reset, then one reference transfer each way"
tran 0.5n 6u
let tlast = time[length(time)-1]
if tlast < tend
  echo "int2_step: transient stopped at $&tlast s"
  quit 1
end

* differential output before and after each reference transfer
let od = v(o2p) - v(o2n)
let oc = (v(o2p) + v(o2n))/2
let vr = v(refp) - v(refn)
let a0 = -1
let a1 = -1
let b0 = -1
let b1 = -1
let ref = -1
let ocm = -1
let cmo = -1
meas tran a0 find od at=5.3u
meas tran a1 find od at=5.499u
meas tran b0 find od at=5.8u
meas tran b1 find od at=5.999u
meas tran ref find vr at=5.37u
meas tran ocm find oc at=5.999u
meas tran cmo find v(vcmo) at=5.999u
let stepa = a1 - a0
let stepb = b1 - b0
let alpha = (stepa - stepb) / (2 * ref)
if alpha < 0
  let alpha = -alpha
end
let stepamv = stepa * 1e3
let stepbmv = stepb * 1e3
let ocmmv = (ocm - cmo) * 1e3
echo "int2_step: steps $&stepamv and $&stepbmv mV for a $&ref V reference, output common mode $&ocmmv mV from vcmo"

* refuse steps that are not one transfer each way
let small = 0.1 * ref
let large = 0.9 * ref
if stepa * stepb > 0 | abs(stepa) < small | abs(stepb) < small | abs(stepa) > large | abs(stepb) > large
  echo "int2_step: the two steps are not one reference transfer each way"
  quit 1
end
if abs(ocmmv) > 50
  echo "int2_step: output common mode more than 50 mV from vcmo"
  quit 1
end
echo "alpha = $&alpha"
echo "ref_v = $&ref"
echo "start_a_v = $&a0"
echo "end_a_v = $&a1"
echo "start_b_v = $&b0"
echo "end_b_v = $&b1"
quit 0
.endc
.end

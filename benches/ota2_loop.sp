ota2 loop gain in the integrating phase

* Supplies
vint vdda 0 {vdd}
vcmp vdda_cmp 0 {vdd}

* Bias cell on a supply of its own
* ib1 feeds a copy of ota1's input diode, and the levels carry the analog top's wire loads.
vddb vddb 0 {vdd}
xbias vddb 0 pd pdb vcmi vcmo ib1 ib ready bias
xib1 ib1 ib1 vddb vddb sg13_lv_pmos w=32u l=1u ng=4 m=1
cready ready 0 5f
cwire_vcmi vcmi 0 60f
cwire_vcmo vcmo 0 60f
cwire_ib ib 0 20f

* Inputs and reference from 1 kOhm, the inputs at vcmo as ota1's outputs are
vv1p v1p_src vcmo 0
vv1n v1n_src vcmo 0
rv1p v1p_src v1p 1k
rv1n v1n_src v1n 1k
vrefp refp_src 0 0.8
vrefn refn_src 0 0.4
rrefp refp_src refp 1k
rrefn refn_src refn 1k

* Phase lines: reset until 8 us, then phi2 held; the dc values are the held state
.param hi={vdd}
vpd pd_src 0 0
vpdb pdb_src 0 {hi}
vrst rst_src 0 dc 0 pwl(0 {hi} 8u {hi} 8.001u 0)
vrstb rstb_src 0 dc {hi} pwl(0 0 8u 0 8.001u {hi})
vstop stop_src 0 dc 0 pwl(0 {hi} 8u {hi} 8.001u 0)
vstopb stopb_src 0 dc {hi} pwl(0 0 8u 0 8.001u {hi})
vsmp smp_src 0 dc 0 pwl(0 {hi} 8.002u {hi} 8.003u 0)
vsmpb smpb_src 0 dc {hi} pwl(0 0 8.002u 0 8.003u {hi})
vtre tre_src 0 dc {hi} pwl(0 0 8.004u 0 8.005u {hi})
vtreb treb_src 0 dc 0 pwl(0 {hi} 8.004u {hi} 8.005u 0)
vtrl trl_src 0 dc {hi} pwl(0 0 8.004u 0 8.005u {hi})
vtrlb trlb_src 0 dc 0 pwl(0 {hi} 8.004u {hi} 8.005u 0)
vkeep keep_src 0 {hi}
vkeepb keepb_src 0 0
vsref sref 0 0
vsrefb srefb 0 {hi}
vsrefx srefx 0 0
vsrefxb srefxb 0 {hi}
vswap swap 0 0
vswapb swapb 0 {hi}

* CMFB phases keep running: cmt in slots 0 and 1, cms in slots 4 and 5
vcmt cmt_src 0 dc 0 pulse(0 {hi} 504n 1n 1n 122n 500n)
vcmtb cmtb_src 0 dc {hi} pulse({hi} 0 504n 1n 1n 122n 500n)
vcms cms_src 0 dc 0 pulse(0 {hi} 254n 1n 1n 122n 500n)
vcmsb cmsb_src 0 dc {hi} pulse({hi} 0 254n 1n 1n 122n 500n)

* Line source impedance
rpd pd_src pd 200
rpdb pdb_src pdb 200
rrst rst_src rst 200
rrstb rstb_src rstb 200
rstop stop_src stop 200
rstopb stopb_src stopb 200
rsmp smp_src smp 200
rsmpb smpb_src smpb 200
rtre tre_src tre 200
rtreb treb_src treb 200
rtrl trl_src trl 200
rtrlb trlb_src trlb 200
rkeep keep_src keep 200
rkeepb keepb_src keepb 200
rcmt cmt_src cmt 200
rcmtb cmtb_src cmtb 200
rcms cms_src cms 200
rcmsb cmsb_src cmsb 200

xdut vdda 0 pd pdb vcmi vcmo ib v1p v1n refp refn o2p o2n smp smpb sref srefb srefx srefxb
+ stop stopb tre treb trl trlb rst rstb keep keepb swap swapb cms cmsb cmt cmtb integrator2

* Next stage: comparator b in precharge and the wire
xcmpb vdda_cmp 0 0 o2p o2n bq bqb comparator
cwp o2p 0 20f
cwn o2n 0 20f

* DC memory for the nodes that only capacitors hold
* Each path is open in the transient and closed for op and ac. The summing
* nodes and the CMFB gate follow the outputs with the shift found in the
* transient, so the dc loops stay closed, and the CMFB capacitor plates take a
* fixed level. Each choke is raised to 1e12 H only after the transient,
* because the transient stalls at its first step with so large an inductance.
vmsp o2p msp1 0
rmsp msp1 msp2 1e15
lmsp msp2 xdut.sp 1u
vmsn o2n msn1 0
rmsn msn1 msn2 1e15
lmsn msn2 xdut.sn 1u
vmfp o2p mfp1 0
rmfp mfp1 mfp2 1e15
lmfp mfp2 xdut.xota.vcmfb 1u
vmfn o2n mfn1 0
rmfn mfn1 mfn2 1e15
lmfn mfn2 xdut.xota.vcmfb 1u
vmop mop1 0 0
rmop mop1 mop2 1e15
lmop mop2 xdut.xota.cmop 1u
vmon mon1 0 0
rmon mon1 mon2 1e15
lmon mon2 xdut.xota.cmon 1u
vmbp mbp1 0 0
rmbp mbp1 mbp2 1e15
lmbp mbp2 xdut.xota.cmbp 1u
vmbn mbn1 0 0
rmbn mbn1 mbn2 1e15
lmbn mbn2 xdut.xota.cmbn 1u

* Differential test currents at the outputs and at the summing nodes
iout o2n o2p dc 0 ac 1
isum xdut.sn xdut.sp dc 0 ac 0

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(o2p) v(o2n) v(vcmi) v(vcmo) v(xdut.sp) v(xdut.sn) v(xdut.bp) v(xdut.bn) v(xdut.xota.vcmfb)
+ v(xdut.xota.cmop) v(xdut.xota.cmon) v(xdut.xota.cmbp) v(xdut.xota.cmbn) i(vint)
+ v(xdut.xota.tail) v(xdut.xota.fp) v(xdut.xota.fn) v(xdut.xota.yp) v(xdut.xota.vcn) v(xdut.xota.vcp)
+ v(xdut.xota.vbn) v(ib)

* Settle the reset and the CMFB with the clocks running
tran 1n 12.2u
strcmp other $curplot tran1
if $other ne 0
  echo ota2_loop: transient did not run
  quit 1
end
let last = length(v(o2p)) - 1
let tlast = time[last]
if tlast < 12.2e-6 - 1e-9
  echo ota2_loop: transient stopped at $&tlast s
  quit 1
end

* Take the levels in the last CMFB transfer slot
* The cmt switches kick the outputs by about 30 mV when they open at the fast
* corner, and the outputs drift until the next transfer, so the levels are read
* while the CMFB capacitors are connected.
let tsample = 12.12e-6
foreach name outp outn sump sumn gate cmop cmon cmbp cmbn
  let $name = -1
end
meas tran outp find v(o2p) at=$&tsample
meas tran outn find v(o2n) at=$&tsample
meas tran sump find v(xdut.sp) at=$&tsample
meas tran sumn find v(xdut.sn) at=$&tsample
meas tran gate find v(xdut.xota.vcmfb) at=$&tsample
meas tran cmop find v(xdut.xota.cmop) at=$&tsample
meas tran cmon find v(xdut.xota.cmon) at=$&tsample
meas tran cmbp find v(xdut.xota.cmbp) at=$&tsample
meas tran cmbn find v(xdut.xota.cmbn) at=$&tsample
foreach name outp outn sump sumn gate cmop cmon cmbp cmbn
  if $name < 0
    echo ota2_loop: transient level $name missing
    quit 1
  end
end
let tocm = (outp + outn)/2
let shiftp = outp - sump
let shiftn = outn - sumn
let shiftc = tocm - gate
echo transient: input cm $&sump $&sumn V, output cm $&tocm V, cmfb gate $&gate V

* Close the dc memory with the transient levels
alter vmsp dc = $&shiftp
alter vmsn dc = $&shiftn
alter vmfp dc = $&shiftc
alter vmfn dc = $&shiftc
alter vmop dc = $&cmop
alter vmon dc = $&cmon
alter vmbp dc = $&cmbp
alter vmbn dc = $&cmbn
foreach r rmsp rmsn rmfp rmfn rmop rmon rmbp rmbn
  alter $r = 1e6
end
foreach l lmsp lmsn lmfp lmfn lmop lmon lmbp lmbn
  alter $l = 1e12
end

* Operating point
* A 1 TOhm shunt on every node lets the op find the nodes that only off
* switches touch. It is far above every resistance that sets a figure.
option rshunt=1e12
op
strcmp other $curplot op1
if $other ne 0
  echo ota2_loop: operating point failed
  quit 1
end
let icm = (v(xdut.sp) + v(xdut.sn))/2
let ocm = (v(o2p) + v(o2n))/2
let idiff = v(xdut.sp) - v(xdut.sn)
let odiff = v(o2p) - v(o2n)
let vcmi_pin = v(vcmi)
let vcmo_pin = v(vcmo)
let vfb = v(xdut.xota.vcmfb)
let supply = -i(vint)*1e6
set supply_ua = $&supply
print icm vcmi_pin ocm vcmo_pin idiff odiff vfb
print v(xdut.xota.tail) v(xdut.xota.fp) v(xdut.xota.fn) v(xdut.xota.yp) v(xdut.xota.vcn) v(xdut.xota.vcp) v(xdut.xota.vbn) v(ib)
let icm_error = abs(icm - vcmi_pin)
let ocm_error = abs(ocm - vcmo_pin)
if icm_error > 0.02 or ocm_error > 0.02
  echo ota2_loop: operating point off, input cm error $&icm_error V, output cm error $&ocm_error V
  quit 1
end

* Two-port measurement at the outputs and the summing nodes
ac dec 20 100 3g
alter iout acmag = 0
alter isum acmag = 1
ac dec 20 100 3g
let zoo = ac1.v(o2p) - ac1.v(o2n)
let zso = ac1.v(xdut.sp) - ac1.v(xdut.sn)
let zos = v(o2p) - v(o2n)
let zss = v(xdut.sp) - v(xdut.sn)
let det = zoo*zss - zos*zso
let yoo = zss/det
let yos = -zos/det
let yso = -zso/det
let yss = zoo/det

* The OTA is the only non-reciprocal part, so it carries yos - yso
let gm = yos - yso
let detp = yoo*yss - yso*yso
let zpso = -yso/detp
let zpoo = yss/detp
let loop = gm*zpso
let open = gm*zpoo
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
let opendb = db(open)
let ugf = -1
let phase = -1000
let gain = -1000
meas ac ugf when loopdb=0 fall=1
meas ac phase find loopph at=$&ugf
meas ac gain find opendb at=1e3
if ugf < 0 or phase < -999 or gain < -999
  echo ota2_loop: loop gain never crossed unity
  quit 1
end
let pm_deg = 180 + phase
let ugf_mhz = ugf/1e6
let gain_db = gain
echo pm_deg = $&pm_deg
echo gain_db = $&gain_db
echo ugf_mhz = $&ugf_mhz
echo ota2_ua = $supply_ua
.endc
.end

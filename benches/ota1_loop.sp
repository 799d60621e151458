ota1 loop gain in the integrating phase

.param period=500n slot=62.5n
.param treset={12*period}

* supplies
vdda vdda 0 {vdd}
vssa vssa 0 0

* bias cell on a supply of its own, so that vdda carries only integrator1
* ib2 feeds a copy of ota2's input diode, and the levels carry the analog top's wire loads.
vddb vddb 0 {vdd}
xbias vddb vssa low high vcmi vcmo ib1 ib2 ready bias
vsib ib ib1 0
xib2 ib2 ib2 vddb vddb sg13_lv_pmos w=10u l=1u ng=1 m=1
cready ready 0 5f
cwire_vcmi vcmi 0 60f
cwire_vcmo vcmo 0 60f
cwire_ib ib 0 20f

* inputs and references, idle in this phase
vins ins 0 0.6
rinp ins inp 1k
rinn ins inn 1k
vrefps refps 0 0.8
vrefns refns 0 0.4
rrefp refps refp 1k
rrefn refns refn 1k

* phase lines
* The dc values hold the phi2 state for op and ac. The transient first resets
* during phi1, as in period 0, and then holds phi2 with the CMFB clocked. The
* top plates open before the bottom plates, so Cs1 keeps the sampled charge.
vrst rst_s 0 dc 0 pwl(0 {vdd} {treset} {vdd} {treset+1n} 0)
vrstb rstb_s 0 dc {vdd} pwl(0 0 {treset} 0 {treset+1n} {vdd})
vstop stop_s 0 dc 0 pwl(0 {vdd} {treset} {vdd} {treset+1n} 0)
vsin sin_s 0 dc 0 pwl(0 {vdd} {treset+3n} {vdd} {treset+4n} 0)
vsinb sinb_s 0 dc {vdd} pwl(0 0 {treset+3n} 0 {treset+4n} {vdd})
vtre tre_s 0 dc {vdd} pwl(0 0 {treset+6n} 0 {treset+7n} {vdd})
vtreb treb_s 0 dc 0 pwl(0 {vdd} {treset+6n} {vdd} {treset+7n} 0)
vtrl trl_s 0 dc {vdd} pwl(0 0 {treset+9n} 0 {treset+10n} {vdd})
vtrlb trlb_s 0 dc 0 pwl(0 {vdd} {treset+9n} {vdd} {treset+10n} 0)
vcmt cmt_s 0 dc 0 pulse(0 {vdd} 4n 1n 1n {2*slot-5n} {period})
vcmtb cmtb_s 0 dc {vdd} pulse({vdd} 0 4n 1n 1n {2*slot-5n} {period})
vcms cms_s 0 dc 0 pulse(0 {vdd} {4*slot+4n} 1n 1n {2*slot-5n} {period})
vcmsb cmsb_s 0 dc {vdd} pulse({vdd} 0 {4*slot+4n} 1n 1n {2*slot-5n} {period})
rrst rst_s rst 200
rrstb rstb_s rstb 200
rstop stop_s stop 200
rsin sin_s sin 200
rsinb sinb_s sinb 200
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

* device under test
x1 vdda vssa vssa high vcmi vcmo ib inp inn refp refn o1p o1n c1p c1n
+ sin sinb low high low high low high stop tre treb trl trlb rst rstb cms cmsb cmt cmtb
+ bop bon gcp gcn integrator1

* next stage: integrator2 sampling capacitors and comparator a, reset
* The comparator has its own supply, so that vdda carries only integrator1.
cnextp o1p 0 100f
cnextn o1n 0 100f
vddc vddc 0 {vdd}
xcmp vddc vssa low o1p o1n cq cqb comparator

* main loop break at the Ci1 output plates, closed at dc
* Each side takes a voltage and a current injection (double injection), so
* both the OTA output and the Ci1 plate keep their real loads.
vlvp c1p lmp dc 0 ac 0
vlip lmp o1p dc 0
ilp 0 lmp dc 0 ac 0
vlvn c1n lmn dc 0 ac 0
vlin lmn o1n dc 0
iln 0 lmn dc 0 ac 0

* booster loop breaks at the booster outputs, closed at dc
vbvp gcp bmp dc 0 ac 0
vbip bmp bop dc 0
ibp 0 bmp dc 0 ac 0
vbvn gcn bmn dc 0 ac 0
vbin bmn bon dc 0
ibn 0 bmn dc 0 ac 0

* dc memory of the nodes that only capacitors hold
* Each path is open in the transient and closed for op and ac. The summing
* nodes and the CMFB gate follow the outputs with the shift found in the
* transient, so the dc loops stay closed, and the other nodes take a fixed
* level. Each choke is raised to 1e12 H only after the transient, because the
* transient stalls at its first step with so large an inductance.
vmsp o1p msp1 0
rmsp msp1 msp2 1e15
lmsp msp2 x1.sump 1u
vmsn o1n msn1 0
rmsn msn1 msn2 1e15
lmsn msn2 x1.sumn 1u
vmcp o1p mcp1 0
rmcp mcp1 mcp2 1e15
lmcp mcp2 x1.xota.cm 1u
vmcn o1n mcn1 0
rmcn mcn1 mcn2 1e15
lmcn mcn2 x1.xota.cm 1u
vmbp mbp1 0 0
rmbp mbp1 mbp2 1e15
lmbp mbp2 x1.bpp 1u
vmbn mbn1 0 0
rmbn mbn1 mbn2 1e15
lmbn mbn2 x1.bpn 1u
vmap map1 0 0
rmap map1 map2 1e15
lmap map2 x1.xota.ap 1u
vman man1 0 0
rman man1 man2 1e15
lman man2 x1.xota.an 1u
vmrp mrp1 0 0
rmrp mrp1 mrp2 1e15
lmrp mrp2 x1.xota.bp 1u
vmrn mrn1 0 0
rmrn mrn1 mrn2 1e15
lmrn mrn2 x1.xota.bn 1u

.options method=gear reltol=1e-4
.save v(o1p) v(o1n) v(c1p) v(c1n) v(x1.sump) v(x1.sumn) v(x1.xota.cm) v(vcmi) v(vcmo) i(vdda)
.save v(x1.bpp) v(x1.bpn) v(x1.xota.ap) v(x1.xota.an) v(x1.xota.bp) v(x1.xota.bn)
.save v(bop) v(bon) v(gcp) v(gcn) v(x1.xota.xp) v(x1.xota.xn) v(x1.xota.tpp) v(x1.xota.tpn) i(vsib)
.save i(vlvp) i(vlvn) i(vlip) i(vlin) i(vbvp) i(vbvn) i(vbip) i(vbin)

.control
set num_threads=1
let tend = 7.6875e-6

* settle the integrator in phi2 with the CMFB clocked
echo "ota1_loop: transient, reset then phi2 hold"
tran 1n 7.6875u
strcmp other $curplot tran1
if $other ne 0
  echo "ota1_loop: transient did not run"
  quit 1
end
let tlast = time[length(time)-1]
if tlast < tend - 1n
  echo "ota1_loop: transient stopped at $&tlast s"
  quit 1
end
let resetcm = -1
let sump = -1
let sumn = -1
let outp = -1
let outn = -1
let gate = -1
let bppl = -1
let bpnl = -1
let apl = -1
let anl = -1
let bpl = -1
let bnl = -1
meas tran resetcm find v(o1p) at=5.9u
meas tran sump find v(x1.sump) at=$&tend
meas tran sumn find v(x1.sumn) at=$&tend
meas tran outp find v(o1p) at=$&tend
meas tran outn find v(o1n) at=$&tend
meas tran gate find v(x1.xota.cm) at=$&tend
meas tran bppl find v(x1.bpp) at=$&tend
meas tran bpnl find v(x1.bpn) at=$&tend
meas tran apl find v(x1.xota.ap) at=$&tend
meas tran anl find v(x1.xota.an) at=$&tend
meas tran bpl find v(x1.xota.bp) at=$&tend
meas tran bnl find v(x1.xota.bn) at=$&tend
if resetcm < 0 | sump < 0 | sumn < 0 | outp < 0 | outn < 0 | gate < 0
  echo "ota1_loop: transient levels missing"
  quit 1
end
if bppl < 0 | bpnl < 0 | apl < 0 | anl < 0 | bpl < 0 | bnl < 0
  echo "ota1_loop: transient levels missing"
  quit 1
end
let shiftp = outp - sump
let shiftn = outn - sumn
let shiftc = (outp + outn)/2 - gate
set shiftp_fig = "$&shiftp"
set shiftn_fig = "$&shiftn"
echo "ota1_loop: output at the end of reset $&resetcm V"
echo "ota1_loop: transient input cm $&sump $&sumn V, output $&outp $&outn V, cmfb gate $&gate V"

* close the dc memory with the transient levels
alter vmsp dc = $&shiftp
alter vmsn dc = $&shiftn
alter vmcp dc = $&shiftc
alter vmcn dc = $&shiftc
alter vmbp dc = $&bppl
alter vmbn dc = $&bpnl
alter vmap dc = $&apl
alter vman dc = $&anl
alter vmrp dc = $&bpl
alter vmrn dc = $&bnl
foreach r rmsp rmsn rmcp rmcn rmbp rmbn rmap rman rmrp rmrn
  alter $r = 1e6
end
foreach l lmsp lmsn lmcp lmcn lmbp lmbn lmap lman lmrp lmrn
  alter $l = 1e12
end

* operating point
* A 1 TOhm shunt on every node lets the op find the nodes that only off
* switches touch. It is far above every resistance that sets a figure.
option rshunt=1e12
op
strcmp other $curplot op1
if $other ne 0
  echo "ota1_loop: operating point failed"
  quit 1
end
let failed = 0
let incm = (v(x1.sump) + v(x1.sumn))/2
let outcm = (v(o1p) + v(o1n))/2
let incm_err = incm - v(vcmi)
let outcm_err = outcm - v(vcmo)
let ota1_ua = -i(vdda)*1e6
set ota1_fig = "$&ota1_ua"
let ib1_ua = i(vsib)*1e6
echo "ota1_loop: bias ib1 $&ib1_ua uA, vcmi $&v(vcmi) V, vcmo $&v(vcmo) V"
echo "ota1_loop: op input cm $&incm V (vcmi $&v(vcmi) V), output cm $&outcm V (vcmo $&v(vcmo) V)"
echo "ota1_loop: op outputs $&v(o1p) $&v(o1n) V, cmfb gate $&v(x1.xota.cm) V"
let op_diff = v(o1p) - v(o1n)
set op_diff_fig = "$&op_diff"
echo "ota1_loop: op folding nodes $&v(x1.xota.xp) $&v(x1.xota.xn) V, cascode gates $&v(gcp) $&v(gcn) V"
if abs(incm_err) > 0.02
  echo "ota1_loop: input cm is $&incm_err V from vcmi"
  let failed = 1
end
if abs(outcm_err) > 0.02
  echo "ota1_loop: output cm is $&outcm_err V from vcmo"
  let failed = 1
end
if abs(v(o1p) - v(o1n)) > 0.02
  echo "ota1_loop: differential output is off by more than 20 mV"
  let failed = 1
end
if failed = 1
  quit 1
end

* main loop, voltage injection
echo "ota1_loop: ac of the differential loop"
alter @vlvp[acmag] = 0.5
alter @vlvn[acmag] = 0.5
alter @vlvn[acphase] = 180
ac dec 40 100 10g
strcmp other $curplot ac1
if $other ne 0
  echo "ota1_loop: ac failed"
  quit 1
end
let tv = -(v(o1p) - v(o1n))/(v(c1p) - v(c1n))
let own = (v(o1p) - v(o1n))/(v(x1.sumn) - v(x1.sump))
let own_db = db(own)
let gain_db = -1
meas ac gain_db find own_db at=1e3
if gain_db < 0
  echo "ota1_loop: gain not measured"
  quit 1
end
set gain_fig = "$&gain_db"
alter @vlvp[acmag] = 0
alter @vlvn[acmag] = 0

* main loop, current injection
alter @ilp[acmag] = 0.5
alter @iln[acmag] = 0.5
alter @iln[acphase] = 180
ac dec 40 100 10g
strcmp other $curplot ac2
if $other ne 0
  echo "ota1_loop: ac failed"
  quit 1
end
let ti = (i(vlip) - i(vlin))/(i(vlvn) - i(vlvp))
let tv = ac1.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let low_db = -1000
let ugf = -1
let phase_deg = 1
meas ac low_db find loop_db at=1e3
meas ac ugf when loop_db=0 cross=last
meas ac phase_deg find loop_deg when loop_db=0 cross=last
if ugf < 0 | phase_deg > 0 | low_db < 0
  echo "ota1_loop: differential loop has no crossover"
  quit 1
end
let pm_deg = 180 + phase_deg
let ugf_mhz = ugf/1e6
set pm_fig = "$&pm_deg"
set ugf_fig = "$&ugf_mhz"
echo "ota1_loop: loop gain $&low_db dB at 1 kHz"
alter @ilp[acmag] = 0
alter @iln[acmag] = 0

* booster loop p, voltage then current injection
echo "ota1_loop: ac of the booster loops"
alter @vbvp[acmag] = 1
ac dec 40 100 10g
strcmp other $curplot ac3
if $other ne 0
  echo "ota1_loop: ac failed"
  quit 1
end
let btv = -v(bop)/v(gcp)
alter @vbvp[acmag] = 0
alter @ibp[acmag] = 1
ac dec 40 100 10g
strcmp other $curplot ac4
if $other ne 0
  echo "ota1_loop: ac failed"
  quit 1
end
let bti = -i(vbip)/i(vbvp)
let btv = ac3.btv
let boost = (btv*bti - 1)/(btv + bti + 2)
let boost_db = db(boost)
let boost_deg = 180/pi*cph(boost)
alter @ibp[acmag] = 0
let blow_db = -1000
let bugf = -1
let bphase = 1
meas ac blow_db find boost_db at=1e3
meas ac bugf when boost_db=0 cross=last
meas ac bphase find boost_deg when boost_db=0 cross=last
if bugf < 0 | bphase > 0 | blow_db < 0
  echo "ota1_loop: booster loop p has no crossover"
  quit 1
end
let bpm = 180 + bphase
let bmhz = bugf/1e6
set bpm_p = "$&bpm"
set bugf_p = "$&bmhz"
echo "ota1_loop: booster p loop $&blow_db dB at 1 kHz, unity gain $&bmhz MHz, margin $&bpm deg"

* booster loop n, voltage then current injection
alter @vbvn[acmag] = 1
ac dec 40 100 10g
strcmp other $curplot ac5
if $other ne 0
  echo "ota1_loop: ac failed"
  quit 1
end
let btv = -v(bon)/v(gcn)
alter @vbvn[acmag] = 0
alter @ibn[acmag] = 1
ac dec 40 100 10g
strcmp other $curplot ac6
if $other ne 0
  echo "ota1_loop: ac failed"
  quit 1
end
let bti = -i(vbin)/i(vbvn)
let btv = ac5.btv
let boost = (btv*bti - 1)/(btv + bti + 2)
let boost_db = db(boost)
let boost_deg = 180/pi*cph(boost)
alter @ibn[acmag] = 0
let blow_db = -1000
let bugf = -1
let bphase = 1
meas ac blow_db find boost_db at=1e3
meas ac bugf when boost_db=0 cross=last
meas ac bphase find boost_deg when boost_db=0 cross=last
if bugf < 0 | bphase > 0 | blow_db < 0
  echo "ota1_loop: booster loop n has no crossover"
  quit 1
end
let bpm = 180 + bphase
let bmhz = bugf/1e6
echo "ota1_loop: booster n loop $&blow_db dB at 1 kHz, unity gain $&bmhz MHz, margin $&bpm deg"

* take the worse booster
let booster_pm_deg = $bpm_p
if bpm < booster_pm_deg
  let booster_pm_deg = bpm
end
let booster_ugf_mhz = $bugf_p
if bmhz < booster_ugf_mhz
  let booster_ugf_mhz = bmhz
end

set booster_pm_fig = "$&booster_pm_deg"
set booster_ugf_fig = "$&booster_ugf_mhz"

* gain with the outputs held at the converter's extremes
* The dc memory of the summing nodes moves each output 0.22 V from the common
* mode that the bias gives, one way and then the other. Take out the
* differential offset of the operating point first, so that a mismatch sample
* reaches the same extremes.
echo "ota1_loop: gain at the output extremes"
set swing_fig = 1000
foreach sign 1 -1
  let dp = $shiftp_fig - $op_diff_fig / 2 + $sign * 0.22
  let dn = $shiftn_fig + $op_diff_fig / 2 - $sign * 0.22
  alter vmsp dc = $&dp
  alter vmsn dc = $&dn
  op
  let swing_cm = (v(o1p) + v(o1n))/2
  let swing_diff = v(o1p) - v(o1n)
  let swing_cm_err = swing_cm - v(vcmo)
  echo "ota1_loop: extreme $sign: outputs $&v(o1p) $&v(o1n) V, output cm $&swing_cm_err V from vcmo $&v(vcmo) V"
  echo "ota1_loop: extreme $sign: folding nodes $&v(x1.xota.xp) $&v(x1.xota.xn) V, cascode sources $&v(x1.xota.tpp) $&v(x1.xota.tpn) V"
  if abs(swing_diff - $sign * 0.44) > 0.01 | abs(swing_cm_err) > 0.02
    echo "ota1_loop: the outputs did not reach the extreme"
    quit 1
  end
  alter @vlvp[acmag] = 0.5
  alter @vlvn[acmag] = 0.5
  alter @vlvn[acphase] = 180
  ac dec 10 100 10k
  let own = (v(o1p) - v(o1n))/(v(x1.sumn) - v(x1.sump))
  let own_db = db(own)
  let extreme_db = -1
  meas ac extreme_db find own_db at=1e3
  if extreme_db < 0
    echo "ota1_loop: gain at the extreme not measured"
    quit 1
  end
  echo "ota1_loop: extreme $sign: gain $&extreme_db dB"
  alter @vlvp[acmag] = 0
  alter @vlvn[acmag] = 0
  if extreme_db < $swing_fig
    set swing_fig = "$&extreme_db"
  end
end

* figures
echo "gain_db = $gain_fig"
echo "swing_gain_db = $swing_fig"
echo "pm_deg = $pm_fig"
echo "ugf_mhz = $ugf_fig"
echo "booster_pm_deg = $booster_pm_fig"
echo "booster_ugf_mhz = $booster_ugf_fig"
echo "ota1_ua = $ota1_fig"
quit 0
.endc

.end

integrator1 noise in each phase

.param vcmi=0.4 vcmo=0.55 period=500n slot=62.5n
.param treset={12*period}

* supplies and bias stand-ins
vdda vdda 0 {vdd}
vssa vssa 0 0
iib ib 0 5u
vcmis vcmis 0 {vcmi}
rcmi vcmis vcmi 5k
vcmos vcmos 0 {vcmo}
rcmo vcmos vcmo 5k

* inputs and references through their source impedances
* vins carries the unit ac value that .noise needs for its input.
vins ins 0 dc 0.6 ac 1
rinp ins inp 1k
rinn ins inn 1k
vrefps refps 0 0.8
vrefns refns 0 0.4
rrefp refps refp 1k
rrefn refns refn 1k

* phase lines
* The transient resets during phi1, as in period 0, and then holds phi2 with
* the CMFB clocked. The top plates open before the bottom plates. The dc
* values are set for each phase before its op and noise.
vrst rst_s 0 dc 0 pwl(0 {vdd} {treset} {vdd} {treset+1n} 0)
vrstb rstb_s 0 dc {vdd} pwl(0 0 {treset} 0 {treset+1n} {vdd})
vstop stop_s 0 dc 0 pwl(0 {vdd} {treset} {vdd} {treset+1n} 0)
vsin sin_s 0 dc 0 pwl(0 {vdd} {treset+3n} {vdd} {treset+4n} 0)
vsinb sinb_s 0 dc {vdd} pwl(0 0 {treset+3n} 0 {treset+4n} {vdd})
vsref sref_s 0 dc 0
vsrefb srefb_s 0 dc {vdd}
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
rsref sref_s sref 200
rsrefb srefb_s srefb 200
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

* device under test, with its feedback and booster pins joined as in the top
x1 vdda vssa vssa high vcmi vcmo ib inp inn refp refn o1p o1n o1p o1n
+ sin sinb low high sref srefb low high stop tre treb trl trlb rst rstb cms cmsb cmt cmtb
+ bo1p bo1n bo1p bo1n integrator1

* next stage: the sampling capacitors of integrator2
cnextp o1p 0 100f
cnextn o1n 0 100f

* differential voltages across Cs1 and Ci1
* Each is read across integrator1's own nets, which keep their names in the
* extracted cell. Noiseless controlled sources form the sums, so .noise can
* take each as its output. The 55 mOhm in series inside each cap_cmim adds a
* flat noise at the pins that is not stored charge and never rolls off, so a
* noiseless 100 GHz low-pass takes it out, far above every switched pole.
ecs1 csa 0 x1.tpp x1.bpp 1
ecs2 csr csa x1.bpn x1.tpn 1
rcs csr cs 1 noisy=0
ccs cs 0 1.5915p
eci1 cia 0 x1.sump o1p 1
eci2 cir cia o1n x1.sumn 1
rci cir ci 1 noisy=0
cci ci 0 1.5915p

* dc memory of the nodes that only capacitors hold
* Each path is open in the transient and closed for op and noise. Its choke
* is raised to 1e12 H only after the transient, which stalls on so large an
* inductance. Above 1 Hz the 1 MOhm resistors add no noise through it. The
* summing nodes and the CMFB gate follow the outputs with the shift found in
* the transient, so the dc loops stay closed; the others take a fixed level.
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

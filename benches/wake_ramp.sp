wake_ramp: bias wake-up on a supply ramp

.param force=0 kick=101u

* Supply ramps from 0 V to vdd in 100 us, then holds
vsupply vdda 0 pwl(0 0 100u {vdd})
vss vssa 0 0

* Power-down line held low by the logic
vpd source 0 0
rpd source pd_logic 1k
xpd vdda vssa pd_logic pd pdb pd_late pdb_late clock_driver
cpd_late pd_late 0 60f
cpdb_late pdb_late 0 60f

* Bias under test
xbias vdda vssa pd pdb vcmi vcmo ib1 ib2 ready bias

* Sequencer reset input on ready
cready ready 0 10f

* Integrator bias inputs, each a diode-connected PMOS, read through 0 V sources
vsense1 vdda load1 0
xload1 ib1 ib1 load1 load1 sg13_lv_pmos w=4u l=1u ng=1 m=1
vsense2 vdda load2 0
xload2 ib2 ib2 load2 load2 sg13_lv_pmos w=4u l=1u ng=1 m=1

* Top plates on vcmi, CMFB capacitors on vcmo
ctop vcmi 0 1.5p
ccmfb vcmo 0 1p

* Forced start, a bench-only pull on the core's PMOS gate for 1 us once the supply is up
iforce xbias.pbias 0 pwl(0 0 {kick} 0 {kick+10n} {force} {kick+1u} {force} {kick+1.01u} 0)

.control
save v(vdda) v(vcmi) v(vcmo) v(ready) i(vsense1) i(vsense2)
set wr_singlescale
set wr_vecnames

* Run with the start-up circuit alone
tran 20n 140u
let vdda = v(vdda)
let vcmi = v(vcmi)
let vcmo = v(vcmo)
let ib1 = i(vsense1) * 1e6
let ib2 = i(vsense2) * 1e6
wrdata ramp.txt vdda vcmi vcmo ib1 ib2
let last = length(time) - 1
let vcmi_final = vcmi[last]
let vcmo_final = vcmo[last]
let ib1_final = ib1[last]
let ib2_final = ib2[last]
echo "vcmi_v = $&vcmi_final"
echo "vcmo_v = $&vcmo_final"
echo "ib1_ua = $&ib1_final"
echo "ib2_ua = $&ib2_final"

* Find where ready last rose through half of vdda, ignoring the first few hundred mV
let ready_margin = v(ready) - v(vdda) / 2 - 0.1 * (v(vdda) lt 0.3)
let ready_rise = -1
let ready_vdd = -1
let ready_final = -1
meas tran ready_rise when ready_margin=0 rise=last
meas tran ready_vdd find v(vdda) when ready_margin=0 rise=last
meas tran ready_final min v(ready) from=130u to=140u
if ( ready_rise < 0 | ready_vdd < 0 | ready_final < 0.9 * vdda[last] )
  echo "wake_ramp: ready never rose"
  quit 1
end
let ready_us = ready_rise * 1e6
echo "ready_us = $&ready_us"
echo "ready_vdd = $&ready_vdd"
if ( ready_vdd > 1.0 )
  echo "wake_ramp: ready rose above 1.0 V of vdda"
  quit 1
end

* Run again with the core forced on, for the reference values
alterparam force=5u
reset
tran 20n 140u
let vdda = v(vdda)
let vcmi = v(vcmi)
let vcmo = v(vcmo)
let ib1 = i(vsense1) * 1e6
let ib2 = i(vsense2) * 1e6
wrdata forced.txt vdda vcmi vcmo ib1 ib2
let last = length(time) - 1
let forced_vcmi = vcmi[last]
let forced_ib1 = ib1[last]
echo "forced run ends at vcmi $&forced_vcmi V, ib1 $&forced_ib1 uA"
.endc

.end

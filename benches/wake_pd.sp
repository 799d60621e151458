wake_pd: bias wake-up after power-down release

.param release=5u force=0

* Supplies, split so the bias current can be read alone
vbias vdda_bias 0 {vdd}
vdriver vdda_driver 0 {vdd}
vload vdda_load 0 {vdd}
vss vssa 0 0

* Power-down line, high from t = 0 and released at 5 us
vpd source 0 pwl(0 {vddd} {release} {vddd} {release+1n} 0)
rpd source pd_logic 1k
xpd vdda_driver vssa pd_logic pd pdb pd_late pdb_late clock_driver
cpd_late pd_late 0 60f
cpdb_late pdb_late 0 60f

* Bias under test
xbias vdda_bias vssa pd pdb vcmi vcmo ib1 ib2 ready bias

* Sequencer reset input on ready
cready ready 0 10f

* Integrator bias inputs, each a diode-connected PMOS, read through 0 V sources
vsense1 vdda_load load1 0
xload1 ib1 ib1 load1 load1 sg13_lv_pmos w=4u l=1u ng=1 m=1
vsense2 vdda_load load2 0
xload2 ib2 ib2 load2 load2 sg13_lv_pmos w=4u l=1u ng=1 m=1

* Top plates on vcmi, CMFB capacitors on vcmo
ctop vcmi 0 1.5p
ccmfb vcmo 0 1p

* Forced start, a bench-only pull on the core's PMOS gate for 1 us after the release
iforce xbias.pbias 0 pwl(0 0 {release+100n} 0 {release+110n} {force} {release+1.1u} {force} {release+1.11u} 0)

.control
save v(vdda_bias) v(vcmi) v(vcmo) v(ready) i(vsense1) i(vsense2) i(vbias)
set wr_singlescale
set wr_vecnames

* Run with the start-up circuit alone
tran 10n 45u
let ib1 = i(vsense1) * 1e6
let ib2 = i(vsense2) * 1e6
let vcmi = v(vcmi)
let vcmo = v(vcmo)
wrdata wake.txt vcmi vcmo ib1 ib2
meas tran pd_supply avg i(vbias) from=1u to=4.9u
meas tran pd_out1 avg i(vsense1) from=1u to=4.9u
meas tran pd_out2 avg i(vsense2) from=1u to=4.9u
meas tran on_supply avg i(vbias) from=40u to=45u
let last = length(time) - 1
let vcmi_final = vcmi[last]
let vcmo_final = vcmo[last]
let ib1_final = ib1[last]
let ib2_final = ib2[last]
let pd_ua = (pd_out1 + pd_out2 - pd_supply) * 1e6
let active_ua = ib1[last] + ib2[last] - on_supply * 1e6
echo "vcmi_v = $&vcmi_final"
echo "vcmo_v = $&vcmo_final"
echo "ib1_ua = $&ib1_final"
echo "ib2_ua = $&ib2_final"
echo "bias_ua = $&active_ua"
echo "bias_pd_ua = $&pd_ua"

* Check ready, low in power down and up once after the release
let supply = v(vdda_bias)[0]
let release_time = 5e-6
let half = supply / 2
set half = "$&half"
let ready_rise = -1
let ready_pd_max = -1
let ready_final = -1
meas tran ready_rise when v(ready)=$half rise=last
meas tran ready_pd_max max v(ready) from=1u to=4.9u
meas tran ready_final min v(ready) from=40u to=45u
if ( ready_pd_max < 0 | ready_pd_max > 0.1 * supply )
  echo "wake_pd: ready is not low in power down"
  quit 1
end
let ready_ok = 1
if ( ready_rise < release_time | ready_final < 0.9 * supply )
  let ready_ok = 0
else
  let ready_us = (ready_rise - release_time) * 1e6
  echo "ready_us = $&ready_us"
end
set ready_state = "$&ready_ok"
set first_vcmi = "$&vcmi_final"

* Run again with the core forced on, for the reference values
alterparam force=5u
reset
tran 10n 45u
let ib1 = i(vsense1) * 1e6
let ib2 = i(vsense2) * 1e6
let vcmi = v(vcmi)
let vcmo = v(vcmo)
wrdata forced.txt vcmi vcmo ib1 ib2
let last = length(time) - 1
let forced_vcmi = vcmi[last]
let forced_ib1 = ib1[last]
echo "forced run ends at vcmi $&forced_vcmi V, ib1 $&forced_ib1 uA"

* Leave a core that never started to the settling figure, which fails it; else ready must have risen
let core_dead = abs($first_vcmi - forced_vcmi) > 0.1 * forced_vcmi
if core_dead
  echo "wake_pd: the core never started, so the bias is judged unsettled"
else
  if $ready_state = 0
    echo "wake_pd: ready did not rise after the release"
    quit 1
  end
end
.endc

.end

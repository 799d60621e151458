clock_early: early-only phase line driver against the full driver

* Supplies
vdd vdda 0 {vdd}
vss vssa 0 0

* Logic input, 1 ns edges through 1 kOhm, shared by both drivers
vin source 0 pulse(0 {vddd} 100n 1n 1n 249n 500n)
rin source in 1k

* Full driver, its late outputs loaded as unused outputs are in the analog top
xfull vdda vssa in full_e full_eb full_l full_lb clock_driver
cfull_e full_e 0 60f
cfull_eb full_eb 0 60f
cfull_l full_l 0 15f
cfull_lb full_lb 0 15f

* Early-only driver, same early loads
xearly vdda vssa in early_e early_eb clock_driver_early
cearly_e early_e 0 60f
cearly_eb early_eb 0 60f

.control
save v(vdda) v(in) v(full_e) v(full_eb) v(early_e) v(early_eb) i(vdd)
tran 5p 1600n

let half = v(vdda)[0] / 2
set half = "$&half"

* Measure the third period, after the start-up edges
* Seed every result with -1 first, because a measure that fails keeps the old value.
foreach name in_rise in_fall full_e_rise full_e_fall full_eb_rise full_eb_fall early_e_rise early_e_fall early_eb_rise early_eb_fall
  let $name = -1
end
meas tran in_rise when v(in)=$half rise=3
meas tran in_fall when v(in)=$half fall=3
meas tran full_e_rise when v(full_e)=$half rise=3
meas tran full_e_fall when v(full_e)=$half fall=3
meas tran full_eb_rise when v(full_eb)=$half rise=3
meas tran full_eb_fall when v(full_eb)=$half fall=3
meas tran early_e_rise when v(early_e)=$half rise=3
meas tran early_e_fall when v(early_e)=$half fall=3
meas tran early_eb_rise when v(early_eb)=$half rise=3
meas tran early_eb_fall when v(early_eb)=$half fall=3

* Fail unless every edge of this run was found
foreach name in_rise in_fall full_e_rise full_e_fall full_eb_rise full_eb_fall early_e_rise early_e_fall early_eb_rise early_eb_fall
  if ( $name < 0 )
    echo "clock_early: no $name edge"
    quit 1
  end
end

* Edge of the early-only driver less the same edge of the full driver
let e_rise = (early_e_rise - full_e_rise) * 1e12
let e_fall = (early_e_fall - full_e_fall) * 1e12
let eb_rise = (early_eb_rise - full_eb_rise) * 1e12
let eb_fall = (early_eb_fall - full_eb_fall) * 1e12
echo "early less full: e rise $&e_rise ps, e fall $&e_fall ps, eb rise $&eb_rise ps, eb fall $&eb_fall ps"
let skew = vector(4)
let skew[0] = abs(e_rise)
let skew[1] = abs(e_fall)
let skew[2] = abs(eb_rise)
let skew[3] = abs(eb_fall)
let worst = vecmax(skew)
let dead = (early_e_rise - in_rise) * 1e9
let full_dead = (full_e_rise - in_rise) * 1e9
echo "full driver dead time $&full_dead ns"

echo "dead_ns = $&dead"
echo "edge_ps = $&worst"
.endc

.end

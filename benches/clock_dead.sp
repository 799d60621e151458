clock_dead: one phase line driver at 2 MHz

* Supplies
vdd vdda 0 {vdd}
vss vssa 0 0

* Logic input, 1 ns edges through 1 kOhm
vin source 0 pulse(0 {vddd} 100n 1n 1n 249n 500n)
rin source in 1k

* Driver with 40 switch gates on each output
xdriver vdda vssa in e eb l lb delay clock_driver_lock
ce e 0 60f
ceb eb 0 60f
cl l 0 60f
clb lb 0 60f

* Driver of a line that uses only e and eb, from its own source
vplain plain_source 0 pulse(0 {vddd} 100n 1n 1n 249n 500n)
rplain plain_source plain_in 1k
xplain vdda vssa plain_in plain_e plain_eb plain_l plain_lb clock_driver
cplain_e plain_e 0 60f
cplain_eb plain_eb 0 60f
cplain_l plain_l 0 60f
cplain_lb plain_lb 0 60f

* Interlocked pair, as sin and tr1, each input edge of next 0.5 ns outside those of first
vfirst first_source 0 pulse(0 {vddd} 100.5n 1n 1n 249n 500n)
rfirst first_source first_in 1k
vdd_pair vdda_pair 0 {vdd}
vnext next_source 0 pulse(0 {vddd} 350n 1n 1n 250n 500n)
rnext next_source next_in 1k
xfirst vdda_pair vssa first_in first_e first_eb first_l first_lb first_delay clock_driver_lock
xnext vdda_pair vssa next_in next_e next_eb next_l next_lb next_delay clock_driver_lock
xhold_next vssa next_delay first_l phase_hold
xhold_first vssa first_delay next_l phase_hold
cfirst_e first_e 0 60f
cfirst_eb first_eb 0 60f
cfirst_l first_l 0 60f
cfirst_lb first_lb 0 60f
cnext_e next_e 0 60f
cnext_eb next_eb 0 60f
cnext_l next_l 0 60f
cnext_lb next_lb 0 60f

.control
save v(vdda) v(in) v(e) v(eb) v(l) v(lb) i(vdd) v(plain_in) v(plain_e) v(first_in) v(first_e) v(first_l) v(next_in) v(next_e) v(next_l)
tran 20p 1600n

let half = v(vdda)[0] / 2
set half = "$&half"

* Measure the third period, after the start-up edges
* Seed every result with -1 first, because a measure that fails keeps the old value.
foreach name in_rise e_rise l_rise in_fall e_fall l_fall eb_fall eb_rise lb_fall lb_rise plain_in_rise plain_e_rise supply first_fall next_rise next_in_rise next_fall first_rise first_in_rise
  let $name = -1
end
meas tran in_rise when v(in)=$half rise=3
meas tran e_rise when v(e)=$half rise=3
meas tran l_rise when v(l)=$half rise=3
meas tran in_fall when v(in)=$half fall=3
meas tran e_fall when v(e)=$half fall=3
meas tran l_fall when v(l)=$half fall=3
meas tran eb_fall when v(eb)=$half fall=3
meas tran eb_rise when v(eb)=$half rise=3
meas tran lb_fall when v(lb)=$half fall=3
meas tran lb_rise when v(lb)=$half rise=3
meas tran supply avg i(vdd) from=1100n to=1600n
meas tran plain_in_rise when v(plain_in)=$half rise=3
meas tran plain_e_rise when v(plain_e)=$half rise=3

* Measure both hand-overs of the pair in the third period
meas tran first_fall when v(first_l)=$half fall=3
meas tran next_rise when v(next_e)=$half rise=3
meas tran next_in_rise when v(next_in)=$half rise=3
meas tran next_fall when v(next_l)=$half fall=2
meas tran first_rise when v(first_e)=$half rise=3
meas tran first_in_rise when v(first_in)=$half rise=3

* Fail unless every edge of this run was found
foreach name in_rise e_rise l_rise in_fall e_fall l_fall eb_fall eb_rise lb_fall lb_rise plain_in_rise plain_e_rise first_fall next_rise next_in_rise next_fall first_rise first_in_rise
  if ( $name < 0 )
    echo "clock_dead: no $name edge"
    quit 1
  end
end
if ( supply >= 0 )
  echo "clock_dead: no supply current"
  quit 1
end

let dead = (e_rise - in_rise) * 1e9
let plain_dead = (plain_e_rise - plain_in_rise) * 1e9
let late = (l_fall - e_fall) * 1e9
let fall = (e_fall - in_fall) * 1e9
let early = (l_rise - e_rise) * 1e9
let eb_skew = (eb_fall - e_rise) * 1e9
let lb_skew = (lb_rise - l_fall) * 1e9
let driver = -supply * 1e6

* Margin from a late fall to the next line's rise, the worse hand-over
let order_next = (next_rise - first_fall) * 1e9
let order_first = (first_rise - next_fall) * 1e9
let order = min(order_next, order_first)
let held = max(next_rise - next_in_rise, first_rise - first_in_rise) * 1e9
echo "next rises $&order_next ns after first's late fall, first rises $&order_first ns after next's late fall"
echo "eb leads e by $&eb_skew ns, lb trails l by $&lb_skew ns, l rises $&early ns after e"

* Check the complements and that l rises with e
if ( abs(eb_skew) > 1.5 | abs(lb_skew) > 1.5 | abs(early) > 1.5 )
  echo "clock_dead: a complement or the early rise of l is off"
  quit 1
end
if ( dead <= 0 | late <= 0 | fall <= 0 | plain_dead <= 0 )
  echo "clock_dead: edges out of order"
  quit 1
end

echo "dead_ns = $&dead"
echo "plain_dead_ns = $&plain_dead"
echo "late_ns = $&late"
echo "fall_ns = $&fall"
echo "driver_ua = $&driver"
echo "order_ns = $&order"
echo "held_ns = $&held"
.endc

.end

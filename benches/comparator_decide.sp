comparator decision time and current at 1 mV

* Supplies
vcmp vdda_cmp 0 {vdd}
vclkdrv vdda_clk 0 {vdd}

* Strobe every 500 ns, 62.5 ns high, from the logic through its phase line driver
vstrobe strobe_src 0 pulse(0 {vddd} 100n 1n 1n 61.5n 500n)
rstrobe strobe_src strobe 1k
xdriver vdda_clk 0 strobe clk clkb clkl clklb clock_driver
cwire_e clk 0 15f
cwire_eb clkb 0 15f
cwire_l clkl 0 15f
cwire_lb clklb 0 15f

* The other comparator on the same strobe, 10 mV apart so that it never hangs
vloadp loadp 0 0.555
vloadn loadn 0 0.545
xload vdda_clk 0 clk loadp loadn loadq loadqb comparator
cloadq loadq 0 20f
cloadqb loadqb 0 20f

* Inputs at 0.55 V common mode, 1 mV steps between strobes, from 1 kOhm
.param hd=0.5m
vdiff dm 0 pwl(0 {-hd} 350n {-hd} 351n {hd} 850n {hd} 851n {-hd} 1350n {-hd} 1351n {hd}
+ 2350n {hd} 2351n {-hd} 3350n {-hd} 3351n {hd})
vcm cm 0 0.55
bp inp_src 0 v=v(cm)+v(dm)
bn inn_src 0 v=v(cm)-v(dm)
rinp inp_src inp 1k
rinn inn_src inn 1k

* Comparator under test with a flip-flop input load
xdut vdda_cmp 0 clk inp inn q qb comparator
cq q 0 20f
cqb qb 0 20f

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(clk) v(q) v(qb) v(inp) v(inn) v(vdda_cmp) i(vcmp)
tran 0.1n 4200n

* Expected decisions: -, +, -, +, +, -, -, +
let expect = vector(8)
let expect[0] = -1
let expect[1] = 1
let expect[2] = -1
let expect[3] = 1
let expect[4] = 1
let expect[5] = -1
let expect[6] = -1
let expect[7] = 1
meas tran vsupply find v(vdda_cmp) at=50n
let half = vsupply/2
let worst = 0
let wrong = 0
let measured = 0
let k = 0
while k < 8
  let start = 100n + k*500n
  let settled = start + 60n
  let before = start + 490n
  * Check the held state after the strobe and just before the next one
  meas tran qset find v(q) at=$&settled
  meas tran qbset find v(qb) at=$&settled
  meas tran qheld find v(q) at=$&before
  let sign = expect[k]
  if sign > 0
    if qset < half or qbset > half or qheld < half
      let wrong = wrong + 1
      echo strobe $&k: wrong decision, expected q high
    end
  else
    if qset > half or qbset < half or qheld > half
      let wrong = wrong + 1
      echo strobe $&k: wrong decision, expected q low
    end
  end
  * Time the strobes that change the state
  if k > 0
    let previous = expect[k-1]
    if previous <> sign
      let stop = start + 60n
      let tclk = -1
      let tq = -1
      let tqb = -1
      meas tran tclk when v(clk)=$&half rise=1 from=$&start to=$&stop
      meas tran tq when v(q)=$&half cross=1 from=$&start to=$&stop
      meas tran tqb when v(qb)=$&half cross=1 from=$&start to=$&stop
      if tclk < start or tq < start or tqb < start
        echo strobe $&k: an output never crossed
        let wrong = wrong + 1
      end
      let late = max(tq, tqb) - tclk
      echo strobe $&k: q after $&late s
      if late > worst
        let worst = late
      end
      let measured = measured + 1
    end
  end
  let k = k + 1
end

* Average supply current over six whole strobe periods
meas tran icmp avg i(vcmp) from=500n to=3500n

if wrong > 0 or measured < 5
  echo comparator_decide: $&wrong wrong decisions, $&measured timed strobes
  quit 1
end
let decide_ns = worst*1e9
let cmp_ua = -icmp*1e6
echo decide_ns = $&decide_ns
echo cmp_ua = $&cmp_ua
.endc
.end

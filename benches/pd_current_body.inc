* Power-down current of the analog top, sequencer held in reset

* Supplies, ramped up over 1 us because the operating point at full supply fails at ss and -40 C
vanalog vdda 0 pwl(0 0 1u {vdd})
vlogic vddd 0 pwl(0 0 1u {vddd - logic_drop})

* Clock running, pd high, start low, input and reference at their levels
vclock clk_source 0 pulse(0 {vddd - logic_drop} 1030.75n 1n 1n 30.25n 62.5n)
rclock clk_source clk 1k
vpd pd_source 0 pwl(0 0 1u {vddd - logic_drop})
rpd pd_source pd 1k
vstart start 0 0
vinp inp_source 0 0.6
vinn inn_source 0 0.6
rinp inp_source inp 1k
rinn inn_source inn 1k
vrefp refp_source 0 0.8
vrefn refn_source 0 0.4
rrefp refp_source refp 1k
rrefn refn_source refn 1k

* Sequencer
.param supply={vdd} logic_supply={vddd - logic_drop}
.include $ROOT/benches/sequencer_hookup.inc
abridge_clock [clk] [dclk] logic_in
.model sequencer d_cosim simulation="$ROOT/build/cosim/sequencer_cosim.so"

* Converter
xadc vdda 0 inp inn refp refn pd sin sinx stop1 tr1 sref1 srefx1 rst1 smp2 stop2 tr2 sref2 srefx2 rst2 keep swap cms cmt strobe a b ready snipe_tally_analog

.control
save i(vanalog) v(rst1) v(keep) v(ready)
tran 1n 6u
meas tran supply avg i(vanalog) from=3u to=6u
meas tran reset_line avg v(rst1) from=3u to=6u
meas tran ready_level max v(ready) from=3u to=6u

* Refuse a run whose sequencer did not load, because its outputs would all rest low
if reset_line < 0.5
  echo "pd_current: rst1 rests low, so the sequencer is not driving its lines"
else
  let idd = -supply * 1e6
  echo "idd_ua = $&idd"
end
echo "ready_v = $&ready_level"
.endc

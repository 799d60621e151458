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
abridge_in [clk pd start] [dclk dpd dstart] logic_in
abridge_bits [a b ready] [da db dready] comparator_in
asequencer [dready db da dstart dpd dclk] [dout31 dout30 dout29 dout28 dout27 dout26 dout25 dout24 dout23 dout22 dout21 dout20 dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] sequencer
abridge_lines [dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 dout16 dout17] [sin_cell sinx_cell stop1_cell tr1_cell sref1_cell srefx1_cell rst1_cell smp2_cell stop2_cell tr2_cell sref2_cell srefx2_cell rst2_cell keep_cell swap_cell cms_cell cmt_cell strobe_cell] logic_out
rline_sin sin_cell sin 1k
rline_sinx sinx_cell sinx 1k
rline_stop1 stop1_cell stop1 1k
rline_tr1 tr1_cell tr1 1k
rline_sref1 sref1_cell sref1 1k
rline_srefx1 srefx1_cell srefx1 1k
rline_rst1 rst1_cell rst1 1k
rline_smp2 smp2_cell smp2 1k
rline_stop2 stop2_cell stop2 1k
rline_tr2 tr2_cell tr2 1k
rline_sref2 sref2_cell sref2 1k
rline_srefx2 srefx2_cell srefx2 1k
rline_rst2 rst2_cell rst2 1k
rline_keep keep_cell keep 1k
rline_swap swap_cell swap 1k
rline_cms cms_cell cms 1k
rline_cmt cmt_cell cmt 1k
rline_strobe strobe_cell strobe 1k
.model logic_in adc_bridge in_low={(vddd - logic_drop) / 2} in_high={(vddd - logic_drop) / 2} rise_delay=0.2n fall_delay=0.2n
.model comparator_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=0.2n fall_delay=0.2n
.model logic_out dac_bridge out_low=0 out_high={vddd - logic_drop} t_rise=0.5n t_fall=0.5n input_load=1e-15
.model sequencer d_cosim simulation="$ROOT/build/cosim/sequencer_cosim.so"
cload_a a 0 3f
cload_b b 0 3f
cload_ready ready 0 3f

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

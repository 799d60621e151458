* Sequencer hookup through d_cosim

* The including deck sets supply and logic_supply, drives the sequencer's clock dclk and gives
* the d_cosim model of the sequencer, named sequencer, because its library path depends on the
* run folder.

* Bridges into the sequencer, the clock's own bridge or source in the including deck
abridge_in [pd start] [dpd dstart] logic_in
abridge_bits [a b ready] [da db dready] comparator_in

* Sequencer, the first node of each vector its most significant bit
asequencer [dready db da dstart dpd dclk] [dout31 dout30 dout29 dout28 dout27 dout26 dout25 dout24 dout23 dout22 dout21 dout20 dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] sequencer

* Phase lines through 1 kOhm, and the code
abridge_lines [dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 dout16 dout17] [sin_cell sinx_cell stop1_cell tr1_cell sref1_cell srefx1_cell rst1_cell smp2_cell stop2_cell tr2_cell sref2_cell srefx2_cell rst2_cell keep_cell swap_cell cms_cell cmt_cell strobe_cell] logic_out
abridge_code [dout18 dout19 dout20 dout21 dout22 dout23 dout24 dout25 dout26 dout27 dout28 dout29 dout30 dout31] [code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 done] logic_out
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

* Bridge thresholds at mid-supply, equal so that no time point falls inside the band
.model logic_in adc_bridge in_low={logic_supply / 2} in_high={logic_supply / 2} rise_delay=0.2n fall_delay=0.2n
.model comparator_in adc_bridge in_low={supply / 2} in_high={supply / 2} rise_delay=0.2n fall_delay=0.2n
.model logic_out dac_bridge out_low=0 out_high={logic_supply} t_rise=0.5n t_fall=0.5n input_load=1e-15

* Sequencer input loads
cload_a a 0 3f
cload_b b 0 3f
cload_ready ready 0 3f

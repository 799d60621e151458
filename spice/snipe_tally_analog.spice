* snipe-tally analog top

.subckt snipe_tally_analog vdda vssa inp inn refp refn pd sin sinx stop1 tr1 sref1 srefx1 rst1 smp2 stop2 tr2 sref2 srefx2 rst2 keep swap cms cmt strobe a b ready

* Phase line drivers
xdriver_pd vdda vssa pd pd_e pd_eb pd_l pd_lb clock_driver
xdriver_sin vdda vssa sin sin_e sin_eb sin_l sin_lb sin_delay clock_driver_lock
xdriver_sinx vdda vssa sinx sinx_e sinx_eb sinx_l sinx_lb sinx_delay clock_driver_lock
xdriver_stop1 vdda vssa stop1 stop1_e stop1_eb stop1_l stop1_lb clock_driver
xdriver_tr1 vdda vssa tr1 tr1_e tr1_eb tr1_l tr1_lb tr1_delay clock_driver_lock
xdriver_sref1 vdda vssa sref1 sref1_e sref1_eb sref1_l sref1_lb sref1_delay clock_driver_lock
xdriver_srefx1 vdda vssa srefx1 srefx1_e srefx1_eb srefx1_l srefx1_lb srefx1_delay clock_driver_lock
xdriver_rst1 vdda vssa rst1 rst1_e rst1_eb rst1_l rst1_lb clock_driver
xdriver_smp2 vdda vssa smp2 smp2_e smp2_eb smp2_l smp2_lb smp2_delay clock_driver_lock
xdriver_stop2 vdda vssa stop2 stop2_e stop2_eb stop2_l stop2_lb clock_driver
xdriver_tr2 vdda vssa tr2 tr2_e tr2_eb tr2_l tr2_lb tr2_delay clock_driver_lock
xdriver_sref2 vdda vssa sref2 sref2_e sref2_eb sref2_l sref2_lb sref2_delay clock_driver_lock
xdriver_srefx2 vdda vssa srefx2 srefx2_e srefx2_eb srefx2_l srefx2_lb srefx2_delay clock_driver_lock
xdriver_rst2 vdda vssa rst2 rst2_e rst2_eb rst2_l rst2_lb clock_driver
xdriver_keep vdda vssa keep keep_e keep_eb keep_l keep_lb clock_driver
xdriver_swap vdda vssa swap swap_e swap_eb swap_l swap_lb clock_driver
xdriver_cms vdda vssa cms cms_e cms_eb cms_l cms_lb clock_driver
xdriver_cmt vdda vssa cmt cmt_e cmt_eb cmt_l cmt_lb clock_driver
xdriver_strobe vdda vssa strobe strobe_e strobe_eb strobe_l strobe_lb clock_driver

* Interlocks, each a rise held until the late output of the line before has fallen.
* sref1 and srefx1 follow tr1 only after the strobe slot, as sref2 and srefx2 follow tr2, so they need none.
xhold_tr1_sin vssa tr1_delay sin_l phase_hold
xhold_tr1_sinx vssa tr1_delay sinx_l phase_hold
xhold_tr1_sref1 vssa tr1_delay sref1_l phase_hold
xhold_tr1_srefx1 vssa tr1_delay srefx1_l phase_hold
xhold_sin_tr1 vssa sin_delay tr1_l phase_hold
xhold_sinx_tr1 vssa sinx_delay tr1_l phase_hold
xhold_tr2_smp2 vssa tr2_delay smp2_l phase_hold
xhold_tr2_sref2 vssa tr2_delay sref2_l phase_hold
xhold_tr2_srefx2 vssa tr2_delay srefx2_l phase_hold
xhold_smp2_tr2 vssa smp2_delay tr2_l phase_hold

* Bias
xbias vdda vssa pd_e pd_eb vcmi vcmo ib1 ib2 ready bias

* First integrator, its OTA outputs joined to its Ci1 plates and its booster outputs to their cascode gates here
xint1 vdda vssa pd_e pd_eb vcmi vcmo ib1 inp inn refp refn o1p o1n c1p c1n
+ sin_l sin_lb sinx_l sinx_lb sref1_l sref1_lb srefx1_l srefx1_lb stop1_e
+ tr1_e tr1_eb tr1_l tr1_lb rst1_e rst1_eb cms_e cms_eb cmt_e cmt_eb boostp boostn boostp boostn integrator1
rjoinp o1p c1p 20
rjoinn o1n c1n 20

* Second integrator
xint2 vdda vssa pd_e pd_eb vcmi vcmo ib2 o1p o1n refp refn o2p o2n
+ smp2_l smp2_lb sref2_l sref2_lb srefx2_l srefx2_lb stop2_e stop2_eb
+ tr2_e tr2_eb tr2_l tr2_lb rst2_e rst2_eb keep_e keep_eb swap_e swap_eb cms_e cms_eb cmt_e cmt_eb integrator2

* Comparators
xcompare_a vdda vssa strobe_e o1p o1n a a_b comparator
xcompare_b vdda vssa strobe_e o2p o2n b b_b comparator

* Estimated wire loads
cwire_o1p o1p vssa 20f
cwire_o1n o1n vssa 20f
cwire_o2p o2p vssa 15f
cwire_o2n o2n vssa 15f
cwire_vcmi vcmi vssa 60f
cwire_vcmo vcmo vssa 60f
cwire_ib1 ib1 vssa 20f
cwire_ib2 ib2 vssa 20f
cwire_inp inp vssa 30f
cwire_inn inn vssa 30f
cwire_refp refp vssa 40f
cwire_refn refn vssa 40f
cwire_a a vssa 5f
cwire_b b vssa 5f
cwire_ready ready vssa 5f
cwire_pd_e pd_e vssa 15f
cwire_pd_eb pd_eb vssa 15f
cwire_pd_l pd_l vssa 15f
cwire_pd_lb pd_lb vssa 15f
cwire_sin_e sin_e vssa 15f
cwire_sin_eb sin_eb vssa 15f
cwire_sin_l sin_l vssa 20f
cwire_sin_lb sin_lb vssa 15f
cwire_sinx_e sinx_e vssa 15f
cwire_sinx_eb sinx_eb vssa 15f
cwire_sinx_l sinx_l vssa 20f
cwire_sinx_lb sinx_lb vssa 15f
cwire_stop1_e stop1_e vssa 15f
cwire_tr1_e tr1_e vssa 15f
cwire_tr1_eb tr1_eb vssa 15f
cwire_tr1_l tr1_l vssa 25f
cwire_tr1_lb tr1_lb vssa 15f
cwire_sref1_e sref1_e vssa 15f
cwire_sref1_eb sref1_eb vssa 15f
cwire_sref1_l sref1_l vssa 20f
cwire_sref1_lb sref1_lb vssa 15f
cwire_srefx1_e srefx1_e vssa 15f
cwire_srefx1_eb srefx1_eb vssa 15f
cwire_srefx1_l srefx1_l vssa 20f
cwire_srefx1_lb srefx1_lb vssa 15f
cwire_rst1_e rst1_e vssa 15f
cwire_rst1_eb rst1_eb vssa 15f
cwire_rst1_l rst1_l vssa 15f
cwire_rst1_lb rst1_lb vssa 15f
cwire_smp2_e smp2_e vssa 15f
cwire_smp2_eb smp2_eb vssa 15f
cwire_smp2_l smp2_l vssa 20f
cwire_smp2_lb smp2_lb vssa 15f
cwire_stop2_e stop2_e vssa 15f
cwire_stop2_eb stop2_eb vssa 15f
cwire_stop2_l stop2_l vssa 15f
cwire_stop2_lb stop2_lb vssa 15f
cwire_tr2_e tr2_e vssa 15f
cwire_tr2_eb tr2_eb vssa 15f
cwire_tr2_l tr2_l vssa 20f
cwire_tr2_lb tr2_lb vssa 15f
cwire_sref2_e sref2_e vssa 15f
cwire_sref2_eb sref2_eb vssa 15f
cwire_sref2_l sref2_l vssa 20f
cwire_sref2_lb sref2_lb vssa 15f
cwire_srefx2_e srefx2_e vssa 15f
cwire_srefx2_eb srefx2_eb vssa 15f
cwire_srefx2_l srefx2_l vssa 20f
cwire_srefx2_lb srefx2_lb vssa 15f
cwire_rst2_e rst2_e vssa 15f
cwire_rst2_eb rst2_eb vssa 15f
cwire_rst2_l rst2_l vssa 15f
cwire_rst2_lb rst2_lb vssa 15f
cwire_keep_e keep_e vssa 15f
cwire_keep_eb keep_eb vssa 15f
cwire_keep_l keep_l vssa 15f
cwire_keep_lb keep_lb vssa 15f
cwire_swap_e swap_e vssa 15f
cwire_swap_eb swap_eb vssa 15f
cwire_swap_l swap_l vssa 15f
cwire_swap_lb swap_lb vssa 15f
cwire_cms_e cms_e vssa 15f
cwire_cms_eb cms_eb vssa 15f
cwire_cms_l cms_l vssa 15f
cwire_cms_lb cms_lb vssa 15f
cwire_cmt_e cmt_e vssa 15f
cwire_cmt_eb cmt_eb vssa 15f
cwire_cmt_l cmt_l vssa 15f
cwire_cmt_lb cmt_lb vssa 15f
cwire_strobe_e strobe_e vssa 15f
cwire_strobe_eb strobe_eb vssa 15f
cwire_strobe_l strobe_l vssa 15f
cwire_strobe_lb strobe_lb vssa 15f
.ends snipe_tally_analog

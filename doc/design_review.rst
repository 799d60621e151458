Design review
=============

The plan of snipe-tally was reviewed before any circuit existed, again after the ready change, once more before the layout, the model's parameter sources and the serial scaler were built (rows 20 to 22), and last after integrator1 was drawn, when whole conversions were run at points of the supply and temperature ranges that the three corners leave out (rows 23 to 27). Rows 28 to 30 are cases met while the model's parameter sources, the serial scaler and the datasheet were built, each measured in the run that it names. Rows 31 to 35 come from a review of the completed specification, which ran the whole ``.ci/run``, held-out conversions at 1.08 V and 105 C, the sequencer and its scaler against testbenches of their own, and short benches of the analog blocks at the crossings. Each finding of the first three reviews is a failing case worked by hand or with a behavioural calculation on the conversion equations, and each of the last is a failing case measured in those conversions or in the extracted netlist. The last column names the test or run of this project that covers it today. Where that test is not built yet, the row says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A reset that shorts each Ci across itself ties the OTA inputs to vcmo instead of vcmi, so the PMOS input pair loses 0.14 V of tail headroom for a whole half at the slow corner.
     - likely breaks codes_corners
     - The reset ties both summing nodes to vcmi and shorts the two outputs together. In phi2 and phi4 the bottom plates of each pair are shorted.
     - convert prints each OTA's input common mode at phi2 of periods 0, 1 and 72 of both halves and fails beyond 50 mV from vcmi. With the bottom plates of each pair floating, ota2's input common mode sat 80 mV above vcmi at the fast corner; integrator2 now ties its shorted bottom plates to vcmo in phi2 and phi4, and in the whole `signoff run` of `.ci/run` on a clean clone of commit 27e4b8d, schematic ota2's input common mode stayed from -31 to +5 mV of vcmi at tt, -37 to +5 mV at slow and 0 to +17 mV at fast, and ota1's from -32 to +11 mV at every corner
   * - 2
     - Flipping each Ci2 in place at the half boundary reverses its 0.2 V of common mode and lifts the OTA2 inputs to about 0.8 V.
     - breaks codes_typical
     - The inversion exchanges Ci2p and Ci2n between the sides with their orientation kept.
     - the same common-mode print of convert in half 1; codes_typical
   * - 3
     - The loop benches have no DC operating point, because the summing nodes and the CMFB gates are held only by capacitors.
     - false result of ota1_dc_gain, ota1_phase_margin and ota2_phase_margin
     - Every capacitor-held node gets its DC level from a clocked transient, and the bench prints the operating point and fails beyond 20 mV.
     - ota1_loop and ota2_loop guards
   * - 4
     - A stuck loop gives code 0, the ideal code at vin = 0, and a run shorter than the wake-up wait reads the reset value 0.
     - false pass of codes_mismatch
     - convert reads the code on the rising edge of done and fails unless done rose once at the predicted clock and a and b toggled in both halves.
     - convert guards; ``tests/test_measure.py`` feeds a stuck a stream and a late done, which must fail
   * - 5
     - A bias core that never starts is settled from the first instant.
     - false pass of the wake rows
     - The wake benches compare their final values with a run with the core forced on and fail beyond 10%.
     - wake_pd and wake_ramp; the planted fault ``tests/faults/no_startup.patch`` must fail wake_from_power_down
   * - 6
     - A vcmo made as vdda/2 is still 8% low 10 us after the ramp crosses 1.08 V at the fast corner.
     - breaks wake_from_supply_ramp
     - vcmi and vcmo are made from the bias current, and the current outputs are cascoded.
     - wake_ramp at every corner
   * - 7
     - A plain folded cascode gives 55 to 61 dB at the fast corner, and a long cascode drops the folding pole.
     - breaks ota1_dc_gain or ota1_phase_margin
     - ota1 boosts its NMOS cascodes, which stay at L of 2 um or less.
     - ota1_loop at every corner
   * - 8
     - The INL budget rested on 70 dB. At 62 dB the behavioural INL is 0.88 LSB.
     - eats the margin of model_inl
     - ota1 is budgeted at 66 dB or more at the worst corner.
     - ota1_loop (68.1 dB at the fast corner) and the model bench, which gives 0.50, 0.50 and 0.54 LSB of INL at the typical, slow and fast corners
   * - 9
     - A conversion run must cover the wake-up too, which costs simulation time.
     - eats the CI time aim
     - The run is budgeted, and planted faults go on short benches.
     - the CI log's timing of each bench
   * - 10
     - After the supplies ramp with pd low, the sequencer registers hold arbitrary values and done can be high with a meaningless code.
     - breaks the known wake-up state
     - The bias drives ready, and the sequencer is reset while pd is high or ready is low.
     - wake_ramp prints when ready rose and the vdda at which it rose; convert fails when ready never rose; the reset test in ``benches/logic/sequencer_reset_tb.sv`` starts with every register unknown and ready low and requires the idle state with done low. It starts from unknown states in Icarus, not from random values
   * - 11
     - Each gain-boost loop of ota1 is a feedback amplifier of its own, which an outer loop margin can hide.
     - hides an unstable amplifier
     - ota1_loop breaks each booster loop at the booster output and reports its phase margin.
     - the project's row ota1_booster_phase_margin, 55 degrees at every corner
   * - 12
     - A vddd 0.24 V below vdda leaves the first driver PMOS of every high phase line with 0.24 V of gate drive in power-down.
     - breaks power_down_current for an allowed supply
     - vdda and vddd come from one source and stay within 50 mV. The port table says so.
     - the project's row power_down_current_split_supply, pd_current_split at the fast corner
   * - 13
     - A start pulse given with the pd release arrives while ready is still low and is lost.
     - breaks every code row when convert starts with the release
     - A start during the wait is held, one during the reset is ignored, and convert starts 12 us after the release.
     - convert's done guard; the reset test holds start high through the reset, gives a start early in the wait and one during a conversion
   * - 14
     - A run of 85 us ends before done.
     - breaks every code row
     - The run is 87 us and done is predicted from the clock edge that took the start.
     - convert's done guard
   * - 15
     - ready drove the asynchronous reset directly, so a release near a clock edge leaves part of the sequencer in reset for one more edge.
     - breaks the known wake-up state
     - One reset, asserted by pd or a low ready and released through two flip-flops.
     - the reset test releases ready at four offsets within a clock period and drops it for 1 ns during a conversion; the flow bench times recovery and removal at both corners
   * - 16
     - ready's supply trip tracked the thresholds and moved to 1.10 V at ss and -40 C.
     - breaks wake_from_supply_ramp at the slow corner
     - ready rises on the core current alone, below 1.0 V of vdda at ss and -40 C.
     - wake_ramp prints the vdda at which ready rose and fails above 1.0 V
   * - 17
     - The booster loop was to be broken at a net inside the drawn integrator1.
     - a check that cannot run on the extracted cell
     - Each booster output and the cascode gate it drives are separate pins of integrator1, joined in the analog top.
     - ota1_loop's booster_pm_deg on the extracted integrator1 at every corner and over five mismatch samples (the whole `.ci/run` on a clean clone of commit e5ffcbb)
   * - 18
     - A proxy converter of 391 MOSFETs took 27 minutes a run, and its StrongARM stopped with a too small time step at ff and 105 C.
     - eats the CI time aim, and a corner row cannot run
     - The analog top is held near 300 MOSFETs with short phase-line drivers, and the comparator runs alone at ff and 105 C first.
     - comparator_decide at every corner, and convert, which fails on 'timestep too small'. The converter once stopped at the slow corner at -0.75 VR; with the present circuit that run ends with code -1536 (the whole `signoff run` of `.ci/run` on a clean clone of commit 27e4b8d, schematic), and the cause of the earlier stop is not known
   * - 19
     - Bottom-plate sampling assumes that the top-plate switch freezes the sampled charge cleanly. A 4/0.2 NMOS with an 8/0.2 PMOS on each top plate injected charge that split between the sides by the impedance behind each bottom plate, so the input transfer fell 0.28% short of the reference transfer at +0.5 VR at tt and came 0.72% over at ss.
     - broke codes_typical (3 LSB at +0.5 VR) and codes_corners (7 LSB at slow)
     - Each top plate samples through a single NMOS 1/0.13, small enough to leave under 0.08% at tt, ss and ff and still settle Cs1 in the one reference slot at ss.
     - convert at +0.5 VR and -0.75 VR, which read the code error directly; codes_typical and codes_corners 0 LSB at all three inputs at tt, slow and fast (the whole `signoff run` of `.ci/run` on a clean clone of commit 27e4b8d, schematic)
   * - 20
     - The decks that a command writes (the model's ota1_loop runs, noise, convert) reached nets inside ota1 as ``x1.xota.cm``. In the extracted integrator1 that net is ``x1.xota_cm``, and only plain decks get the name rewritten, so the DC memory of the model's loop deck would attach to new, dangling nodes.
     - breaks codes_typical, codes_corners, codes_mismatch, active_current, model_agreement and model_inl once integrator1 is extracted
     - Every deck that a command writes takes the extracted names when integrator1 is flat in the netlist, and the model and noise benches refuse a deck that reaches a net that integrator1 does not have.
     - ``tests/test_extracted.py`` runs the model's ota1_loop deck on the extracted integrator1 at tt and checks its nets; the model, noise and convert benches with integrator1 extracted
   * - 21
     - The noise bench read each capacitor inside the kit's cap_cmim by instance name and weighted Ci1 as two halves. With two units a Cs1 and four a Ci1, and with the devices renumbered by extraction, the sensed nodes would float.
     - loses input_noise (a stretch row) and the noise figure of the documentation
     - The noise bench reads across integrator1's own nets (tpp to bpp, sump to c1p and their n-side twins), which keep their names. A noiseless 100 GHz low-pass takes out the flat noise of the series resistance inside each cap_cmim, which is not stored charge. The model reads no capacitor at all and takes alpha1 and alpha2 from the int1_step and int2_step transients.
     - noise with integrator1 extracted, which prints its figure for each phase; the model bench, which prints alpha1 and alpha2 at each corner
   * - 22
     - A serial scaler cannot bring the sequencer to 800 cells and a 120 by 120 um core, because the flip-flops alone take about 5,000 um².
     - misses the plan's budget, and a core cut to fit breaks placement, routing and the flow rows
     - The budget is at most 1,200 routed cells and a core of at most 145 by 145 um, and the scaler takes a fixed number of clocks.
     - flow_cells and flow_core_area (1,023 cells on a 144.96 by 143.64 um core in ``signoff sim`` of the flow bench on the serial scaler); the done guards of convert, the logic bench and the model testbench, which read the scaler's step count from the RTL
   * - 23
     - At 105 C the codes drifted as the supply fell: -1531 at -0.75 VR at ss, tt and ff at 1.08 V (5 LSB), and the ratio of integrator1's input step to its reference step fell from -0.74998 to -0.74765. The constant-gm current rises with temperature and vcmo rose with it to 0.628 V at ss, 1.08 V, 105 C, while ota1's devices, sized for the typical current, needed more headroom than the 0.31 V that each output stack has at 1.08 V. ota1's gain at its output extremes fell to 37 dB.
     - breaks codes_corners inside the specification's range, and the three corners cannot see it
     - vcmo and vcmi first made flat over temperature with MOS diodes, which left them 40 mV high at ss, then taken as a fraction of a forward-biased junction's voltage plus the PTAT core current in rppd, which holds them within 16 mV of 0.55 V and 12 mV of 0.40 V at every process, supply and temperature in DC operating points of the schematic. ota1 resized for the hot current: short, wide PMOS sources at 3.1 uA, wide PMOS and NMOS cascodes, a lower folding node.
     - ota1_swing_gain, ota1_swing_gain_slow_hot and ota1_swing_gain_fast_low_supply (ota1's gain at +-0.22 V about the bias's common mode); codes_slow_hot, codes_fast_low_supply and their model_agreement rows; bias_vcmo_cold, bias_vcmo_hot, bias_vcmi_cold and bias_vcmi_hot
   * - 24
     - The sequencer's rounding constant was 25441755 where ceil(1024 x 2^26 / 2701) is 25442236, so 117 magnitudes of N that a conversion can reach rounded one LSB toward zero. N = -4037 gave -1530, not -1531. The logic bench's 1 LSB bound at ten inputs could not see it.
     - a 1 LSB error at 3% of the codes
     - The scaler is a module of its own with an exact reciprocal, checked at every count.
     - the exhaustive scaler test of the logic bench, counted in logic_bench
   * - 25
     - The lanes right of the array ran c1p beside sumn, so c1p-sumn was 8.7 fF against 1.8 fF for c1n-sump in the extraction, an output coupled to the opposite summing node on one side only.
     - unmatched sides, no code moved
     - Each summing-node lane is shielded by vssa on both sides, on the left, on the right and in the TopMetal1 gaps.
     - ``tests/test_extracted.py`` prints every coupling from a summing node to the other side's nets with its mirror and fails beyond 1 fF
   * - 26
     - ota1_loop, ota1_cm_step, ota2_loop and int1_step took ib, vcmi and vcmo from ideal sources at every corner, so the ota1 rows were measured at an operating point that the converter never has at 105 C.
     - a check that passes on a circuit that fails
     - ota1_loop, ota1_cm_step and ota2_loop take their levels and current from the bias cell at the same corner, and so do the model's gains. On the bias cell ota2_loop showed a 31 mV input common-mode error at fast, from charge injection of ota2's CMFB switches and gate leakage of integrator2's summing-side switches, both mended. In the converter the lower vcmo that the bias gives at ff then let integrator2's bottom-plate tie pump the reference common mode onto its summing nodes every period, so the tie now acts in phi2 only. int1_step takes them from the bias schematic too, which its configuration includes beside integrator1.
     - ota1_loop, ota1_cm_step, ota2_loop and int1_step at every corner and at the crossing rows
   * - 27
     - At ff, 1.08 V, 105 C ota1's input common mode sat 39 and 32 mV below vcmi at period 0 of the two halves and drifted to 53 mV by period 72 at +0.79 VR, where convert refuses the run.
     - the converter stops at a point of the specification's range
     - At the reset release the Cs1 bottom plates draw charge from the bias cell's vcmi, which dips 62 mV and recovers in about 1 us. The drift toward period 72 is not explained yet. convert prints both OTAs' input and output common modes at the ends of slots 0, 1 and 3 of period 0, which span integrator1's reset release.
     - codes_fast_low_supply, whose convert run keeps its 50 mV guard; the cause of the drift stands in ``signoff/pending``
   * - 28
     - The model took alpha1 and alpha2 from the cap_cmim sizes in the netlist and its settling from a fixed 117 ns window, so a transfer that loses charge on transistors, or a bias that moves the summing nodes, left every model figure unchanged. On the junction-referenced bias, with R3 at 180.8 um instead of 90.4 um, vcmi rises from 0.393 to 0.581 V at the slow corner, integrator1's reference transfer falls to alpha1 = 0.233, and model_inl reads 6.16 LSB (``signoff sim`` of int1_step, wake_pd and the model bench at slow on a patched copy). The faults check of the run on 92e2247 caught it.
     - a model figure that cannot see a fault of the circuit
     - alpha1 and alpha2 come from reference-transfer transients of each integrator on the bias cell (int1_step on the extracted integrator1, int2_step), solved with the model's gain and settling terms, and the transfer window comes from the clock_dead deck at the same corner.
     - the model bench at every corner, which prints alpha1 and alpha2; the planted fault vcmi_resistor_length, which must fail model_inl
   * - 29
     - Sixteen transistor conversions of 35 to 40 minutes each made the whole ``.ci/run`` take 93 minutes against the specification's 30-minute aim. ngspice spent 84% of its time evaluating devices, and ten of the nineteen phase-line drivers drove their late outputs into nothing but a wire load. A 10 ns maximum step saved 14% of the conversion window but moved integrator1's output at a slot end by up to 217 uV.
     - CI far over its aim
     - The early-only drivers were taken out again after the conversion at slow and -0.75 VR stopped with "timestep too small". Later the bench clock became a digital source (14% fewer Newton iterations, and integrator states closer to a converged reference run), the solver KLU (7.5% less CPU), and convert stopped running the model's offset draw and the model in mismatch samples. The whole ``.ci/run`` on commit eb12384 took 114 minutes. The aim is not met.
     - the wall time of the whole ``.ci/run`` in the README; the notes Cost of a transistor conversion and Early-only drivers stop the slow conversion
   * - 30
     - At ±1.2 VR a bit stream sticks, and convert refuses the run, because a stuck loop at zero input reads as a valid code 0. The datasheet had no figure for an input beyond the range.
     - a datasheet entry with no run behind it
     - The bench overrange runs the same conversion, counts the stuck streams instead of refusing them, and still checks done and the code register against the registered bits. It is used by no row and runs outside CI.
     - ``tests/test_overrange.py``; the over-range section of the datasheet
   * - 31
     - The raw comparator outputs a and b each fed about 25 flip-flops (the counters, the reference lines and the scaler's sign). A decision that settles inside the setup window could count +1 while the feedback applied -1, an error of up to 146 steps of N, or raise sref1 and srefx1 together.
     - a wrong code from a near-metastable decision
     - a and b are each captured in one flip-flop on the falling clock edge in the middle of the strobe slot, which also takes the residue, and the counters, the reference lines and the residue term read only those bits at the next rising edge. Every phase line stayed the same on all 10,421 clock edges of eight conversions run against the sequencer before the change in Icarus.
     - logic_bench; the flow rows (1,014 cells, 0.293 and 0.124 ns of slack, ``signoff sim`` of flow on commit 95295f7); convert reads the bits at the capturing edge
   * - 32
     - The model testbench accepted a code within 1 LSB, so a sequencer without the residue term, or one whose done never cleared at the next start, passed with 0 failures. A start on the clock before done rises starts a new conversion and gives done for two clocks, which the README denied.
     - false pass of logic_bench
     - The testbench computes N from the decisions that it drives, requires the exact code, adds twelve stream patterns and checks that done falls at each start. The README gives the start rule that the logic follows.
     - logic_bench; the planted faults residue_missing and done_not_cleared, which fail it with 6 and 22 failures, and residue_sign with 21
   * - 33
     - The rows at the fast corner with ``at = {vdd = 1.08}`` kept vddd at 1.32 V, 240 mV above vdda, against the product's 50 mV rule. clock_dead's dead time at ff, 1.08 V, 105 C was then 3.35 ns, against 4.09 ns with vddd at 1.08 V.
     - crossing rows measured at a supply the product forbids
     - Every conversion row at the fast corner and 1.08 V sets vddd = 1.08 too. ota1_loop has no logic supply, and signoff refuses a parameter that a deck never uses, so its two rows there keep vdd = 1.08 alone.
     - codes_fast_low_supply and model_agreement_fast_low_supply
   * - 34
     - In phi2 and phi4 the shorted Cs1 bottom plates float, so about 50 fF of parasitic holds integrator1's input common mode against an island of about 850 fF, while mostly-NMOS switch charge pumps it down. At ff, 1.08 V, 105 C it sat -22.7, -34.1 and -45.5 mV from vcmi at 0, +0.5 and -0.75 VR, against convert's 50 mV. In idle every Cs1 switch is open, so period 0 draws the sampling capacitors' charge from vcmi through 271 kOhm, a dip of about 65 mV that depends on the idle time.
     - the converter near its common-mode guard inside the range, and a start state that depends on the idle time
     - integrator2 holds the Cs2 top plates at vcmi and the bottom plates at vcmo while it is reset. The tie of the shorted Cs1 bottom plates to the reference's common mode in phi4, with idle levels for Cs1, was measured in a 20-period deck at ff, 1.08 V, 105 C (ota1 within 2 mV of vcmi from period 5 on, the vcmi dip 4.0 mV with both fixes) but is not in integrator1 yet, because it must be made symmetric and drawn.
     - convert's common-mode guard at every corner and at the crossing rows; a conversion at tt and 0 with the start 30 us later (``--at idle_us=30``), which gave code 0 and model_lsb 0 in the whole ``.ci/run`` on commit eb12384 and runs outside CI, because its conversion lengthened the sign-off by about 10 minutes; the integrator1 tie stands in ``signoff/pending``
   * - 35
     - The late-fall window stands for two margins between lines: the top-plate switch opens before the bottom-plate switch, and sin_l falls before tr1 closes. The second was judged by no row and sat at 1.40 ns at ff, 1.08 V, 105 C. Dead time and late fall follow different corners, and d_cosim switches every line at one instant, so skew between lines was never simulated.
     - an overlap of sampling and transfer under skew
     - The nine lines whose late output drives a switch use clock_driver_lock, whose l falls from e's actual fall. A phase_hold NMOS holds the delay node of tr1 until sin_l, sinx_l, sref1_l and srefx1_l have fallen, of sin and sinx until tr1_l has fallen, and likewise for tr2 and smp2, which adds ten MOSFETs. With 0.5 ns of skew in the direction that hurts, the order margin is 3.22 ns at fast, 4.21 ns at tt and 6.08 ns at slow. The late fall still misses its window at ss, 1.08 V, 105 C (2.24 ns) and ff, 1.32 V, -40 C (0.94 ns).
     - clock_order_margin and the clock_dead rows; the two late-fall misses stand in ``signoff/pending`` with three recorded attempts (Late fall of the phase-line driver outside its window at the crossed corners)

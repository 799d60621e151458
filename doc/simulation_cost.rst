Cost of a transistor conversion
===============================

A convert run simulates 88 us: the supply ramp and power-down, the bias wake-up and the sequencer's wait (0 to 12.5 us), and one conversion of 148 periods with its scaling. The deck runs ngspice on one thread with the trapezoidal method, a relative tolerance of 1e-3, a maximum step of 2 ns and the KLU solver, and clocks the sequencer from a digital source. Sixteen of these runs take most of the time of the whole sign-off.

Where the time goes
-------------------

The cost follows the number of MOSFETs that are evaluated at each Newton iteration, and the number of time points. Loading the matrix, which is mostly the evaluation of the devices, takes 87% of the analysis time. The converter with integrator1 extracted holds 541 MOSFETs: 177 in the extracted integrator1, where every drawn unit of ota1 is a device of its own (77 in its schematic), 101 in integrator2, 54 in the comparators, 38 in the bias and 171 in the 19 phase-line drivers.

The figures below come from a partial deck: convert's deck at tt and +0.5 VR, integrator1 extracted, stopped at 22.5 us, which holds the first 20 periods of the conversion. ngspice's own statistics (``rusage all``) give the iterations and points, and the time points of the record give where they fall. Every period repeats the same phase-line edges.

With the analog bench clock of the deck before the change (a 1 ns pulse into an adc_bridge), a period took 773 accepted points. A slot in which no phase line changes took 46, of which the 2 ns maximum step alone gives 31, and the other 15 followed the four breakpoints that the pulse puts into every clock cycle. A slot in which lines change took 120 to 133, most of them from 1 to 8 ns after the clock edge, where the drivers' inverters switch, the dead time ends and the late outputs fall.

Reference for the states
------------------------

Each lever is judged by the integrators' differential outputs at the end of every slot of the 20 periods (152 slot ends) against a reference run with half the maximum step. At a relative tolerance of 1e-3 the run with half the step is no closer to the converged result, so the reference runs at 1e-4 as well: digital clock, 1 ns maximum step and a relative tolerance of 1e-4. At 1e-4 the runs at 2 ns and 1 ns agree within 2.1 uV at every slot end but one, the end of the first slot of phi4, where integrator1 is in the middle of its transfer and every run at 2 ns differs by 72 to 80 uV from the run at 1 ns.

.. list-table:: Partial deck, the largest difference from the reference at a slot end
   :header-rows: 1

   * - Deck
     - integrator1, mid-phi4 slot end excluded
     - integrator1, mid-phi4 slot end
     - integrator2
   * - before the change (analog clock, 2 ns, 1e-3)
     - 33.9 uV
     - 157.9 uV
     - 155.5 uV
   * - its half-step run (analog clock, 1 ns, 1e-3)
     - 58.2 uV
     - 147.6 uV
     - 241.0 uV
   * - digital clock, 2 ns, 1e-3
     - 10.2 uV
     - 72.1 uV
     - 21.0 uV
   * - digital clock and KLU, 2 ns, 1e-3 (kept)
     - 12.7 uV
     - 80.0 uV
     - 20.4 uV
   * - digital clock, 2 ns, 1e-4
     - 2.1 uV
     - 73.1 uV
     - 1.6 uV

The deck before the change therefore sat 34 uV from the reference at a settled slot end after 20 periods, and drifted from it by about 1.7 uV a period. Such a drift is the same in every period and acts as an offset, which the two halves of the conversion cancel, so no code moved. The kept deck holds integrator1 within 12.7 uV at every settled slot end, and integrator2 within 20.4 uV, which is 0.4 uV over the 20 uV that the levers were to keep. Against its own half-step run at a tolerance of 1e-3 the deck before the change differed by up to 42 uV in integrator1 and 87 uV in integrator2, so it did not meet the 20 uV either.

Levers
------

Each lever was run on the partial deck at tt and +0.5 VR (commit 75219fd's circuit, integrator1 extracted), one thread each, with three to ten other runs sharing the eight cores. CPU times are from runs that shared the machine and are given only where two runs ran side by side; the counts do not depend on the load.

.. list-table::
   :header-rows: 1

   * - Lever
     - Newton iterations
     - Accepted and rejected points
     - Kept
   * - none (analog clock, 2 ns, 1e-3)
     - 101,912
     - 28,220 and 5,482
     -
   * - KLU
     - 101,912
     - 28,220 and 5,482
     - yes
   * - digital bench clock
     - 87,690
     - 23,165 and 5,474
     - yes
   * - digital clock and KLU
     - 87,618
     - 23,171 and 5,451
     - yes
   * - digital clock, 4 ns maximum step
     - 78,156
     - 18,257 and 5,454
     - no
   * - digital clock, KLU, truncation tolerance trtol of 10
     - 23,345
     - 11,323 and 31
     - no
   * - half the step (analog clock, 1 ns)
     - 122,510
     - 38,175 and 5,481
     - reference only
   * - relative tolerance 1e-4 (digital clock, 2 ns)
     - 154,495
     - 38,261 and 11,926
     - reference only

Digital bench clock. The clock reaches only the sequencer, which runs inside d_cosim, so convert gives it as a d_source whose edges fall where the adc_bridge of a 1 ns analog edge switches (mid-rise plus the bridge's 0.2 ns). The analog pulse put four breakpoints into each cycle, 32 a period, and each breakpoint shortened the steps that followed it. Its bridge also took the edge at the first time point past mid-supply, so the phase lines moved with the time step: they crossed 1.663 ns after the clock's mid-rise at a 2 ns maximum step and 1.713 ns at 0.5 ns. With the digital clock they cross at 1.463 ns at every step. A quiet slot now takes the 31 points of the maximum step, a period 662, and the iterations fall by 14%. Every line into the analog blocks keeps its 0.5 ns edge from the dac_bridge and its 1 kOhm source.

KLU. The same deck with and without ``.options klu``, side by side, took the same time points and iterations, and 313 s against 338 s of CPU (7.5% less). Factoring fell from 47 s to 26 s and solving from 14 s to 8 s.

Maximum step of 4 ns. It removed another 11% of the iterations, but integrator1's output in the middle of phi4 differed by 385 uV from the reference and integrator2's by up to 26 uV, so the step stays at 2 ns (see also Longer maximum step moves the integrator states).

Truncation tolerance. With trtol at 10 the run took a quarter of the points, but its integrator outputs were 0.2 to 0.3 V off the reference from the first period on, so it was not kept.

Model runs inside convert. convert compares its code with the real-number model's, whose parameters come from block simulations at the same corner. It ran the model's whole extraction, eight mismatch runs of ota1's offset included, and then set the offset to zero. The offset runs are now skipped, which leaves ota1_loop, ota2_loop, clock_dead, int1_step and int2_step (149 s of CPU on a loaded machine). In a mismatch sample the model, which has no mismatch there, is not run, because only the samples' code rows are judged.

Phase-line drivers. Ten lines that use only e and eb had a driver without the late inverter for a while, which cut about 9% of a conversion's CPU time, until the conversion at slow and -0.75 VR stopped with "timestep too small" (Early-only drivers stop the slow conversion). Of the lines that change only between halves, pd, rst2 and keep could lose their dead-time cell, since no switch they drive must wait for another line. That removes 15 of the 541 MOSFETs, under 3% of the cost, so it was not done. rst1 must wait for tr1's late fall at the start of the second half, and swap for keep at the exchange of Ci2. stop1 and stop2 change every period.

Whole conversion
----------------

``signoff sim`` of convert at tt and +0.5 VR (``--at temp=27 --at vdd=1.2 --at vddd=1.2 --samples 0``), integrator1 extracted, on the circuit of commit 75219fd before and after the change. Both runs shared the machine with five to nine others.

.. list-table::
   :header-rows: 1

   * - Deck
     - Accepted points
     - Transient wall time
     - Model runs
     - Code, model_lsb
   * - before (commit 75219fd)
     - 129,400
     - 32.2 min
     - 7.7 min
     - 1024, 0
   * - digital clock and KLU, no offset draw
     - 109,924
     - 27.3 min
     - 2.0 min
     - 1024, 0

The registered streams are the same in both runs but for two b decisions of the second half, at periods 57 and 58, which trade places, so the sums, the residue and the code are the same. Up to period 56 of the second half, integrator1's differential output at a settled slot end differs by at most 108.6 uV between the runs, which is the drift of the deck before the change from the reference, accumulated over 74 periods.

Interlocked phase lines
-----------------------

The interlock of the phase lines (Phase-line order lost under skew) adds ten MOSFETs, so the converter with integrator1 extracted holds 551, 181 of them in the phase lines. It also staggers the edges, because a held line now switches a few nanoseconds after the lines around it instead of with them.

The cost was read from convert's deck at tt and +0.5 VR with its stop moved to 22.5 us, which covers the wake-up and the first 20 periods of the conversion. The deck before the change comes from ``signoff sim signoff/snipe_tally.toml convert --corner tt --at vin_vr=0.5 --samples 0`` on commit 75219fd and the deck after it from the same bench on commit 8a786c0 (pinned with ``--at temp=27 --at vdd=1.2 --at vddd=1.2``), each with integrator1 extracted. Both ran beside up to eight other ngspice runs, so the times are a guide and the time points are the firmer figure.

.. list-table::
   :header-rows: 1

   * - Deck
     - Analysis time
     - User CPU time
     - Accepted points
     - Rejected points
   * - 75219fd, before, first run
     - 326.1 s
     - not read
     - 28,220
     - 5,482
   * - 75219fd, before, second run
     - 370.6 s
     - 372.3 s
     - 28,220
     - 5,482
   * - 8a786c0, interlocked
     - 362.0 s
     - 340.2 s
     - 29,545
     - 6,316

The two runs of the same deck before the change differ by 14% in time and not at all in their points or states, so the load of the machine hides the change in time. The points are the firm figure. The interlocked deck takes 4.7% more accepted and 15% more rejected points, 6.4% more in all, against 2.4% more MOSFETs, so most of the added cost comes from the staggered edges. User CPU time was read with ``/usr/bin/time -v`` around ngspice.

At the 160 slot ends of the 20 periods integrator1's differential output moves by at most 2.17 mV, and integrator2's by at most 3.10 mV. The difference in integrator1 grows by about 40 uV each period, which is a change in the charge that each period leaves on Ci1, like an offset, and the second half of a conversion cancels such a charge.

Whole conversions on commit 8a786c0 (``signoff sim signoff/snipe_tally.toml convert --samples 0 -j 1``, integrator1 extracted) kept their codes exact. At tt and +0.5 VR (``--corner tt --at vin_vr=0.5``, pinned with ``--at temp=27 --at vdd=1.2 --at vddd=1.2``) the code was 1024 with model_lsb 0 and 79.7 uA of analog current. At the slow corner and -0.75 VR (``--corner slow --at vin_vr=-0.75``, pinned with ``--at temp=-40 --at vdd=1.08 --at vddd=1.08``) it was -1536 with model_lsb 0 and 53.1 uA, and the run did not stop.

Wall time of the sign-off
-------------------------

In the whole ``.ci/run`` on commit 75219fd the sign-off took 122 minutes. signoff starts its jobs in the order of the rows, eight at a time, so the conversions run in two waves, with the short benches beside the second, the conversions of the project's crossing rows last, and the faults check after them. ``.ci/run`` now runs the tests and the integrator1 sign-off beside the converter's sign-off (integrator1's took 50 s on its own).

The whole ``.ci/run`` on a clean clone of commit eb12384, alone on eight cores with an empty HOME, took 114 minutes. Its first eight conversions ran from minute 0 to minute 27 or 28, the second wave from minute 27 to about 55, the two crossing conversions from minute 52 to 83, and a conversion after 30 us more idle, the last row, from minute 59 to about 92. The spec check ended at minute 93 and the faults check, five faults, took 21 minutes. The conversion after the longer idle has since left CI, which should end the spec check with the crossing conversions, about 10 minutes earlier. The 30-minute aim is not met, and the item stands in ``signoff/pending``.

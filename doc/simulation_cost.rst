Cost of a transistor conversion
===============================

A convert run simulates 87.3 us: the supply ramp and power-down, the bias wake-up and the sequencer's wait (0 to 12.5 us), and one conversion of 148 periods with its scaling. The deck runs ngspice on one thread with the trapezoidal method, a relative tolerance of 1e-3 and a maximum step of 2 ns. Sixteen of these runs take most of the time of the whole sign-off.

Where the time goes
-------------------

The figures below come from ngspice's own statistics (``rusage all``) for convert's deck at tt and +0.5 VR on commit ec42d54, with integrator1 extracted and the other blocks schematic. The run was stopped at 12.5 us for a first reading and then resumed to 22.5 us, which covers the first 20 periods of the conversion. Every period repeats the same phase-line edges, so a window of 20 periods gives the cost of each period. Up to eight other ngspice runs shared the eight cores during the run.

.. list-table::
   :header-rows: 1

   * - Window
     - Wall time
     - Accepted points
     - Rejected points
     - Newton iterations
   * - 0 to 12.5 us, wake-up
     - 195 s
     - 12,874
     - 1,680
     - 39,801
   * - 12.5 to 22.5 us, conversion
     - 362 s
     - 15,383
     - 3,857
     - 62,207

In the conversion window a simulated microsecond costs 36 s, against 16 s in the wake-up. Each period of 500 ns takes 769 accepted and 193 rejected points, where the 2 ns maximum step alone would give 250, so about two thirds of the points are forced by the edges of the 19 phase lines and by the steps that the edges reject. Each point takes 3.2 Newton iterations and 19 ms. Of the whole analysis time, 84% is spent loading the matrix (evaluating the devices), 9% factoring it and 2% solving it.

The cost therefore follows the number of MOSFETs that are evaluated at every iteration. The analog top held 422 MOSFETs, 171 of them in the 19 phase-line drivers of nine MOSFETs each.

Phase-line drivers
------------------

Ten of the 19 phase lines use only the early outputs e and eb of their driver: pd, stop1, rst1, stop2, rst2, keep, swap, cms, cmt and strobe. Their late outputs l and lb drove only a wire load. These lines were given clock_driver_early, which is clock_driver without the inverter from lb to l. The inverter from delayed to lb stays, because its gates load the delay node and its drain couples back to it, and both set the dead time. Cl, a cap_cmim of 3.95 by 3.95 um (24 fF), stands in for the load that lb carried in the full driver (15 fF of wire and the gates of the removed inverter). The driver of a line that uses l or lb keeps all nine MOSFETs, because its early chain is what empties the delay node when in falls.

With it the analog top held 402 MOSFETs, 151 of them in the drivers. The dead-time design (Rd, Cd and Mby) is unchanged.

A variant without both late inverters (five MOSFETs) was simulated first, with Cd enlarged to make up for the lost gate load. The gate load of the lb inverter is far larger while delayed is low than while it is high, so no size of Cd matched both edges: at tt, when the rise of e matched, its fall came 14 ps late, and with Cd unchanged the rise came 445 ps early.

Edges of the early outputs. clock_early runs both drivers from one input, with 60 fF on e and eb as in clock_dead and with the full driver's unused l and lb on 15 fF, which is how they were loaded in the analog top. It prints each edge of the early-only driver less the same edge of the full driver (third period, 50% points, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - e rise
     - e fall
     - eb rise
     - eb fall
     - Dead time, early-only driver
   * - tt
     - 0 ps
     - 0 ps
     - 0 ps
     - 0 ps
     - 4.73 ns
   * - slow
     - −6 ps
     - −1 ps
     - 0 ps
     - −10 ps
     - 6.77 ns
   * - fast
     - +3 ps
     - 0 ps
     - 0 ps
     - +4 ps
     - 3.65 ns

Note that the full driver's own dead time depends on how its late outputs are loaded, because lb couples back to the delay node. With 60 fF on l and lb, as in clock_dead, its e rises 51 ps earlier at tt than with 15 fF, so the two drivers are compared with the loads of the analog top.

Maximum step
------------

A maximum step of 10 ns saved about 14% of the conversion window, but moved integrator1's output at a slot end by up to 217 uV, so the step stays at 2 ns (see Longer maximum step moves the integrator states).

Sparse solver
-------------

ngspice here is built with KLU. The same partial deck (tt, +0.5 VR, stopped at 22.5 us, integrator1 extracted) was run twice side by side, once with ``.options klu``, on the circuit of commit e9f1149 while other runs loaded the machine. Both took 28,257 accepted and 5,537 rejected time points and 102,205 iterations, so the solver did not change the trajectory. The analysis took 357 s with KLU against 378 s with the default solver, 5% less, which matches the share of factoring and solving in the table above. It was not taken into convert, because 5% of each conversion does not bring the sign-off near its aim and every conversion would have to be run again to show the codes unchanged.

Wall time of the sign-off
-------------------------

In the whole ``.ci/run`` on commit 0d9097f the configuration snipe_tally ran 16 conversions. signoff started its jobs in the order of the rows, eight at a time, as the start times of the run folders show. The first eight conversions ran from minute 0 to between 45 and 49, six more with the short benches beside them from minute 46 to 89, and the two conversions at the crossings, whose rows come last, from minute 71 to 105. Each conversion took 27 to 42 min of simulation and 5 to 7 min for the model's block runs. The benches other than convert took about 45 min of one core in all, the model bench 6 to 8 min a corner and the flow 3 min. Sixteen conversions of 35 to 45 min on eight cores need about 90 min however they are ordered, so the 30-minute aim cannot be met while the rows ask for them and a conversion costs what it does. The whole run on commit 92e2247, with the junction-referenced bias, took 131 min. Its first eight conversions took 37 min each, the next six 38 min, and the two at the crossings, started 64 min after the first ones, 44 min, while the nine conversions of ``make crossings`` shared the machine for the last 50 min. The faults check added 18.5 min at the end. The item stays open in the pending list with the wall time of the last whole runs.

Result
------

The partial run of the new circuit, the same deck with the same window as above, took 165 s to 12.5 us and 298 s from there to 22.5 us, with 14,902 accepted and 3,633 rejected points and 59,651 iterations in the conversion window, or 30 s a simulated microsecond against 36 s before. Its CPU time fell from 510 s to 463 s (9%). The machine carried a load of about 4 during this run and of 6 to 9 during the run before, so its wall time (463 s against 557 s) flatters the change.

Whole conversions at tt with the early-only drivers (circuit of commit f3fd9c5, integrator1 extracted, ``signoff sim`` of convert with ``--samples 0`` at each input) gave these codes. The run before the change is the same bench on commit ec42d54.

.. list-table::
   :header-rows: 1

   * - Input
     - Code
     - Wall time
     - Accepted points
     - Machine load
   * - +0.5 VR, before the change
     - 1024
     - 40.1 min
     - 128,392
     - 6 to 9
   * - −0.75 VR
     - −1536
     - 35.0 min
     - 124,300
     - 3 to 9
   * - 0
     - 0
     - 34.9 min
     - 123,932
     - 3 to 6
   * - +0.5 VR
     - 1024
     - 35.3 min
     - 124,043
     - 3 to 6

Against the run before the change at +0.5 VR, integrator1's differential output at the 1,184 slot ends differs by 5.4 uV at the median and by 19.2 uV at most (half 0, period 67, slot 6), which is 0.1 LSB. Over the first 20 periods the largest difference is 6.3 uV. integrator2's output differs by up to 265 uV, at period 1 of the second half, just after the Ci2 exchange. The edges of the early outputs moved by at most 10 ps, which suggests that most of this difference comes from the different sequence of time points, as with the longer maximum step. At +0.5 VR the sums of a and b, the residue and the code are those of the run before the change. Whether 19 uV is close enough has not been settled, and a conversion at the other two inputs before the change was not run.

The removed inverters also leaked in power-down. pd_current at the fast corner gave 0.64 uA on commit f3fd9c5 (``signoff sim``, integrator1 extracted), against 0.71 uA in the last whole sign-off run.

Withdrawn
---------

In the whole ``.ci/run`` on commit 660f8e2 the conversion at the slow corner and -0.75 VR stopped with "timestep too small" with the early-only drivers, so they were taken out again (Early-only drivers stop the slow conversion). Every phase line has the full clock_driver, the analog top again holds 422 MOSFETs, and a conversion costs what the first table above gives.

Interlocked phase lines
-----------------------

The interlock of the phase lines (Phase-line order lost under skew) adds ten MOSFETs, so the analog top holds 432, 181 of them in the phase lines. It also staggers the edges, because a held line now switches a few nanoseconds after the lines around it instead of with them.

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

Phase-line order lost under skew
================================

Two margins between phase lines rested on the late-fall window of clock_late_fall. The top-plate switch must open before the bottom-plate switch, and the sampling line's late output must fall before the transfer line closes (sin_l before tr1, as the bottom-plate short of tr1 would otherwise join inp to inn). Only the first was judged. The second is the dead time less the fall and the late fall, and on the plain driver it came to 1.40 ns at ff, 1.08 V, 105 C and 0.64 ns with vddd at 1.32 V.

Cause. The dead time comes from the Rd and Cd delay and the late fall from one weak PMOS, so the two follow different corners. The conversion bench switches every phase line at one instant through d_cosim, so no run ever saw skew between two lines, and 0.5 ns of skew between two input edges takes most of the margin at the fast corners.

Fix. The nine lines whose late output drives a switch (sin, sinx, sref1, srefx1, tr1, smp2, sref2, srefx2, tr2) get clock_driver_lock. It is clock_driver with two changes. Mkp takes its gate from e instead of the delay node, so l falls from the actual fall of e, and it is widened from 0.47 to 0.75 um (L 0.5 um) to keep the late fall near its old value at tt. The delay node is a port, named delay. A phase_hold, one 0.3/0.13 um NMOS, pulls the delay node of the following line to vssa while the late output of the line before it is high. Against the 117 kOhm of Rd the node stays near vssa, so the dead time of the following line starts only when the line before has fallen, whatever the skew of their inputs.

The holds are placed only where two lines hand over at the same clock edge:

.. list-table::
   :header-rows: 1

   * - Line
     - Held by
     - Slot edge
   * - tr1
     - sin_l, sinx_l, sref1_l, srefx1_l
     - 1 to 2, 5 to 6
   * - sin, sinx
     - tr1_l
     - 7 to 0
   * - tr2
     - smp2_l, sref2_l, srefx2_l
     - 1 to 2, 5 to 6
   * - smp2
     - tr2_l
     - 7 to 0

sref1 and srefx1 rise a whole slot after tr1 falls, with the strobe slot between them, and so do sref2 and srefx2 after tr2, so they take no hold. The lines that use only e and eb keep clock_driver. The ten holds add ten MOSFETs, so the analog top holds 432, 181 of them in the phase lines. Each late output that gates a hold carries 5 fF more wire for each hold it reaches.

clock_dead drives one clock_driver_lock for the dead time and the late fall, and beside it a pair of drivers held by each other's late output, as sin and tr1 are. Each input edge of the second driver lies 0.5 ns outside those of the first (it rises 0.5 ns before the first falls and falls 0.5 ns after the first rises), which is the direction that shortens both hand-overs. order_ns is the shorter of the two times from a late fall to the other line's rise, and clock_order_margin requires at least 2 ns, the plan's least dead time. held_ns is the longer delay from a held line's own input edge to its e rise.

Figures of clock_dead on commit 8a786c0 (``signoff sim signoff/snipe_tally.toml clock_dead --corner CORNER``, with ``--at temp=105 --at vdd=1.08 --at vddd=1.08`` on slow, ``--at temp=-40`` on fast and ``--at vdd=1.08 --at vddd=1.08`` on fast for the crossings, schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Dead time
     - Late fall
     - Order margin
     - Held delay
   * - tt
     - 4.33 ns
     - 1.43 ns
     - 4.21 ns
     - 7.34 ns
   * - slow
     - 6.31 ns
     - 1.98 ns
     - 6.08 ns
     - 10.30 ns
   * - fast
     - 3.29 ns
     - 1.11 ns
     - 3.22 ns
     - 5.74 ns
   * - ss, 1.08 V, 105 C
     - 5.78 ns
     - 2.24 ns
     - 5.52 ns
     - 10.01 ns
   * - ff, 1.32 V, -40 C
     - 3.34 ns
     - 0.94 ns
     - 3.28 ns
     - 5.59 ns
   * - ff, 1.08 V, 105 C
     - 3.79 ns
     - 1.53 ns
     - 3.66 ns
     - 6.87 ns

The order margin now follows the dead time of the held line alone, which is at least 3.2 ns with the skew, against 1.40 ns without skew on the plain driver at ff, 1.08 V, 105 C. The dead time of clock_driver_lock is 0.3 ns shorter than that of clock_driver (4.66 ns at tt), because the gate of Mkp no longer loads the delay node.

The held delay is the price. A held line closes after the line before has fallen and its own dead time has run, up to 10.3 ns after its input edge at the slow corner, so tr1 and tr2 lose about 2.3 ns of their 125 ns phase beyond the 8 ns that the plan allows for the dead time. No row judges it.

Whole conversions on commit 8a786c0 kept their codes exact with model_lsb 0: 1024 at tt and +0.5 VR and -1536 at the slow corner and -0.75 VR (convert, integrator1 extracted). A deck of 20 periods at tt takes 6.4% more time points than before the change (Cost of a transistor conversion).

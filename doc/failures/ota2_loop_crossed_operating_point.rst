ota2_loop found no operating point at the crossed corners
==========================================================

ota2_loop stopped at ss, 1.08 V, 105 C, at ff, 1.32 V, -40 C and at ff with wcs passives, 1.32 V, 105 C, so it gave no phase margin there. The transient stopped with "timestep too small" at t = 0 (trouble with node vdda), and the operating point that followed put the OTA input common mode at 2.99 V (signoff sim, crossings configuration, schematic).

Cause. The bench held the summing nodes, the CMFB gate and the CMFB capacitor plates through 1e9 H chokes at fixed levels chosen for the typical corner (0.4 V, 0.35 V, 0.55 V), already during the transient. At ss and 105 C the CMFB gate held at 0.35 V pulled both outputs down to 0.11 V in the initial operating point, and the transient stalled at its first step with so large an inductance. The operating point then took its levels from the aborted transient.

Fix. The DC memory follows ota1_loop. Each path has 1e15 Ohm and 1 uH during the transient, so it is open there, and is closed with 1e6 Ohm and 1e12 H only for the operating point and the AC analysis. The summing nodes and the CMFB gate follow the outputs with the shift found in the transient, so the DC loops stay closed, and the CMFB capacitor plates take their transient levels. The bench now stops when its transient ends early or its operating point fails, and keeps its 20 mV guards on the input and output common modes.

The levels are read at 12.12 us, in the last CMFB transfer slot. At the fast corner the cmt switches kick the outputs up by about 30 mV when they open, and the outputs drift until the next transfer, so a reading in the hold slot put the output common mode 31 mV above vcmo and tripped the guard.

The phase margin before and after the change (ota2_loop, schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - pm_deg before
     - pm_deg after
     - Input common mode after
     - Output common mode after
   * - tt
     - 87.28
     - 87.29
     - 0.391 V
     - 0.544 V
   * - slow
     - 86.98
     - 87.08
     - 0.393 V
     - 0.543 V
   * - fast
     - 87.38
     - 87.40
     - 0.419 V
     - 0.556 V
   * - ss, 1.08 V, 105 C
     - stopped
     - 87.96
     - 0.397 V
     - 0.541 V
   * - ff, 1.32 V, -40 C
     - stopped
     - 86.86
     - 0.397 V
     - 0.546 V
   * - ff, 1.08 V, 105 C
     - 87.50
     - 87.50
     - 0.398 V
     - 0.555 V
   * - ss with bcs passives, 1.08 V, -40 C
     - 86.49
     - 86.61
     - 0.392 V
     - 0.543 V
   * - ff with wcs passives, 1.32 V, 105 C
     - stopped
     - 87.62
     - 0.417 V
     - 0.553 V

Still open. The input common mode at the fast corner is 19.4 mV above vcmi, close to the 20 mV guard. The summing-node island floats through the 4.2 us phi2 hold of the bench, and at the fast corner it rises by about 8 mV/us in the transient of the bench.

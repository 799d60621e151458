ota1 gain below budget at ff, 1.08 V, 105 C
===========================================

ota1_loop gave 64.7 dB of DC gain at the crossing ff, 1.08 V, 105 C (fast_hot_low), under the 66 dB budget of "Blocks and budgets" in the architecture, while the fast corner at 1.32 V gave 68.1 dB.

Cause
-----

The PMOS top sources (MPTOPP, MPTOPN) leave saturation. Their drain, the cascode source tpp, sits one RCP drop below the cascode's own gate-source voltage, because MPCD replicated the cascode density exactly. At ff and 105 C the bcs resistor gives only 0.17 V across the top sources against a saturation voltage of 0.18 V, so their output conductance rises to 4.6 uS. At 1.08 V the cascodes keep only 0.35 V, and their output conductance nearly doubles. The PMOS half then falls from about 90 MOhm at 1.32 V to 33 MOhm, below the boosted NMOS half (about 25 MOhm), and the gain drops 3.4 dB. The NMOS half is the same at both supplies, since the folding node follows vref (0.17 V) and not vdda.

Fix
---

MPCD is 4/2 um (two fingers of 2 um) instead of 8/2 um, so it runs at twice the cascode's current density. Its larger gate-source voltage moves the cascode gate down by about 45 mV, and the top sources keep 0.22 V at that crossing (0.23 V at tt). The currents and every other device are unchanged. The drawn MPCD shrinks inside its old area, and no pin or outline of ota1 moves. The layout passes DRC with no errors and matches in LVS.

Results
-------

Every figure is from the schematic, run by ``signoff sim``. The crossings are those of the crossed-corner runs. ota1_cm_step settled in 3.19 us at every corner and crossing except fast_hot_low (2.69 us), before and after. The input-referred noise at tt stayed at 0.28 LSB rms.

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_db before
     - gain_db after
     - pm_deg after
     - booster_pm_deg after
     - ugf_mhz after
     - ota1_ua after
   * - tt
     - 75.8
     - 77.1
     - 82.8
     - 68.8
     - 28.4
     - 45.1
   * - slow
     - 77.1
     - 77.8
     - 85.5
     - 70.1
     - 33.6
     - 44.4
   * - fast
     - 68.1
     - 69.3
     - 79.6
     - 67.2
     - 24.0
     - 45.5
   * - slow_hot
     - 68.5
     - 70.7
     - 84.0
     - 71.0
     - 22.1
     - 44.8
   * - fast_cold
     - 79.7
     - 80.4
     - 81.6
     - 66.9
     - 36.5
     - 45.4
   * - fast_hot_low
     - 64.7
     - 67.1
     - 80.2
     - 67.8
     - 23.5
     - 45.2
   * - slow_fast_passives
     - 75.3
     - 77.4
     - 84.1
     - 67.7
     - 36.5
     - 44.4
   * - fast_slow_passives
     - 73.7
     - 74.5
     - 82.7
     - 69.6
     - 22.2
     - 45.5

The phase margins, unity gains and currents moved by at most 0.2 in every row.

Output swing
------------

At 1.08 V a swing of 0.25 V for each side already drives the high-side PMOS cascode and the low-side NMOS cascode out of saturation, before and after the fix. You can measure this with a copy of ota1_loop whose DC memory holds the outputs 0.25 V apart on each side. It gives the gain at the swing's end:

.. list-table::
   :header-rows: 1

   * - Corner
     - Before
     - After
   * - fast_hot_low
     - 43.8 dB
     - 45.1 dB
   * - slow_hot
     - 44.1 dB
     - 45.5 dB
   * - slow
     - 62.3 dB
     - 57.7 dB
   * - fast_cold
     - 79.5 dB
     - 79.4 dB

The fix takes 45 mV from the high-side cascode, so the cold corner loses 4.6 dB at the swing's end, while the hot corners gain. A smaller MPCD density step trades the two ends evenly: 5/2 um gives 66.6 dB at fast_hot_low and 59.1 dB at the slow swing's end.

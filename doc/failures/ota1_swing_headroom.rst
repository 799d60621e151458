ota1 lost its gain at the output extremes when hot
==================================================

At ss, 1.08 V and 105 C the converter read -1531 at -0.75 VR, 5 LSB from ideal, and the ratio of integrator1's input step to its reference step fell from -0.74998 to -0.74765 (the design review, finding 22). ota1_loop, driven from the bias cell and with its outputs held 0.22 V each side of the common mode that the bias gives, showed why: ota1's DC gain there was 37.2 dB, and 40.6 dB at ff, 1.08 V, 105 C, against 77 dB at tt (extracted integrator1, old bias and old ota1).

Cause
-----

Three things took the headroom of the two output stacks at 1.08 V.

- vcmo rose with the bias current to 0.628 V at ss, 1.08 V, 105 C, so the high output sat at 0.85 V and left 0.23 V for the PMOS top source and cascode.
- The constant-gm bias raises every current about 1.7 times from -40 to 105 C, and ota1's devices were sized for the typical current. At the hot current the PMOS top sources (48/4 um) and cascodes (24/2 um) each needed 0.19 V to stay saturated, and the NMOS sinks (L = 4 um) 0.20 V.
- The folding node followed vref to 0.24 V at 105 C, which left the boosted NMOS cascode under 0.1 V at the low output.

The outputs at 0.55 +- 0.22 V span 0.33 to 0.77 V, so at 1.08 V each stack has only 0.31 V. Both devices of a stack must run close to weak inversion, where about 0.14 V keeps each saturated at 105 C.

Attempts
--------

Each attempt was run with ota1_loop on the schematic at tt, slow, fast, ss 1.08 V 105 C (sh) and ff 1.08 V 105 C (fl). The first two held vcmi and vcmo at 0.40 and 0.55 V with the bias cell's currents, the third took every level from the bias cell. The figure is the DC gain at the worse extreme.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - fast
     - sh
     - fl
   * - before
     - old ota1, vcmo held at 0.55 V
     - 58.3 dB
     - 47.9 dB
     - 44.6 dB
   * - 1
     - folding node lowered (RREF 78 to 55 kOhm) and sinks doubled in width
     - 67.7 dB
     - 49.0 dB
     - 46.7 dB
   * - 2
     - PMOS mirrors and NMOS sinks at L = 2 um, top sources 32/2 um at 5 uA, PMOS cascodes 48/1 um, NMOS cascodes 20/1 um, RCP 0.5 kOhm
     - 72.3 dB
     - 63.9 dB
     - 61.2 dB
   * - 2, with the bias cell
     - as 2, vcmo 0.596 V at sh
     - 69.2 dB
     - 53.0 dB
     - 63.0 dB
   * - 3, with the bias cell
     - PMOS mirrors at L = 1 um, top sources 20/1 um at 3.1 uA, PMOS cascodes 48/0.5 um, MPCD 8/2 um, RCP 5.6 kOhm, vcmo 15 mV lower
     - 67.8 dB
     - 68.1 dB
     - 66.4 dB

Attempt 1 showed that the low side alone was not the limit, and attempt 2 with the bias cell that the high side at ss is. The bias holds vcmo flat over temperature but not over process, so vcmo sits 40 mV high at ss (the note on the bias levels). Attempt 3 lowers the PMOS stack's need by running the output branch at 3.1 uA with short, wide PMOS devices, and moves vcmo down by 15 mV so that ss and ff lose equal margin.

Fix
---

ota1 is attempt 3, drawn. The top sources carry 3.1 uA rather than 7.5 uA, so the CMFB sinks (6/2 um) balance within 12 mV of vcmo at every corner. The loop unity gain, set by the input pair, is unchanged. The output branch now slews at 3.1 uA, and one reference transfer of the extracted integrator1 still lands within 0.09% of 0.5 (integrator1_alpha 0.5008 to 0.5009 at tt, slow and fast, `signoff run` of the integrator1 configuration).

Results
-------

ota1_loop with integrator1 extracted and every level from the bias cell (`signoff sim`, the commit that merged the redrawn ota1):

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_db
     - swing_gain_db
     - pm_deg
     - booster_pm_deg
     - ugf_mhz
     - ota1_ua
   * - tt
     - 77.4
     - 76.8
     - 81.4
     - 72.6
     - 18.1
     - 38.4
   * - slow
     - 78.6
     - 76.9
     - 83.3
     - 72.7
     - 15.8
     - 25.0
   * - fast
     - 74.8
     - 68.0
     - 80.1
     - 72.3
     - 20.7
     - 58.0
   * - ss, 1.08 V, 105 C
     - 73.5
     - 67.6
     - 82.3
     - 73.9
     - 15.7
     - 42.8
   * - ff, 1.08 V, 105 C
     - 73.5
     - 66.5
     - 80.5
     - 72.7
     - 20.0
     - 56.1

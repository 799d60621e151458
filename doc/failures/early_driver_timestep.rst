Early-only drivers stop the slow conversion
===========================================

The ten phase lines that use only the early outputs were given clock_driver_early, a driver without the lb-to-l inverter, to cut the cost of a transistor conversion (Cost of a transistor conversion). Its kept edges matched the full driver's within 10 ps, and the three conversions at tt gave the same codes.

In the whole ``.ci/run`` on a clean clone of commit 660f8e2, the conversion at the slow corner and -0.75 VR stopped with "timestep too small" at 86.5 us, in the last periods of the second half, and gave no code. The over-range run at -1.2 VR at tt had stopped the same way at 13.97 us on that circuit (Over-range conversion stops at -1.2 VR). The same conversions with the full drivers on every line ran to the end in the whole run on commit e1c2f8a and in the over-range run on commit 05eecd5.

Cause. Not found. The log names no node. A stop of this kind at the slow corner and -0.75 VR was met once before and went away with a change of the circuit (Conversion stops at the slow corner), so the trajectory of the time points, which the new drivers change, is the likely trigger rather than the drivers themselves.

Fix. The early-only driver was taken out again, so every line has the full clock_driver and the analog top is the one of commit e1c2f8a. A conversion again costs what it did, and the specification's 30-minute aim for CI stays unmet.

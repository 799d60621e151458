Conversion stops at the slow corner
===================================

At the slow corner (ss, -40 C, 1.08 V) the run at -0.75 VR stopped with "timestep too small" at 52.5 us, a few periods after the Ci2 exchange at the start of the second half, so it gave no code. The runs at 0 and +0.5 VR finished.

Cause. Not found yet. The log names no node. A comparator that stopped a run at its clock edge at the fast corner is known from the plan, and the comparator bench runs at every corner without it.

Fix. Not made yet. The next run must save the comparator and switch nodes near 52.5 us.

ota1_loop stopped at its first time step
========================================

ota1_loop stopped with "timestep too small" before its DC-memory transient had begun, so it gave no gain or phase margin.

Cause. The bench held a second copy of ota1 with a floating bias, and its DC-memory chokes of 1e12 H were already in place during the transient.

Fix. The second copy is gone, each booster loop is broken by double injection in the one integrator, and the chokes start at 1 uH and are raised to 1e12 H only after the transient.

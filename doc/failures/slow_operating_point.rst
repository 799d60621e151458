Operating point of the analog top fails at the slow corner
==========================================================

pd_current stopped at the slow corner (ss, -40 C, 1.08 V) with "Transient op failed, timestep too small", so it gave no current.

Cause. Neither the DC operating point nor ngspice's transient fallback converged with the whole analog top at full supply, the sequencer in reset and the bias off.

Fix. The power-down and conversion benches ramp vdda and vddd from 0 V over the first microsecond (0.4 us in convert) while pd is high, so the operating point is taken with every supply at 0 V. pd_current gives 0.0012 uA at the slow corner (schematic).

Routed sequencer refused for a driver without parasitics
========================================================

The first flow run of the sequencer with the serial scaler placed, routed and met its slack with no detailed-route violations, but the flow bench stopped at the slow corner because OpenSTA found one unannotated driver, so it printed no figures.

Cause. The clock-tree synthesis balanced the tree with a dummy load, an inverter (clkload0) whose output is left unconnected. Its output has no net, so the SPEF holds no parasitics for it, and the bench refuses every routed layout in which a driver lacks them. The larger sequencer before it had needed no dummy load.

Fix. The flow configuration passes its clock-tree options with -dont_use_dummy_load, so no such cell is placed. The next run, and `signoff sim` of the flow bench after it, found no unannotated driver and gave 1,023 cells, 0.263 ns of slack at the slow corner and 0.104 ns at the fast corner, with no violations.

Late fall of the phase-line driver spread across corners
========================================================

With an rppd in the pull-up of lb, the late fall of the nine-transistor driver ran from 1.12 ns at the fast corner to 1.97 ns at the slow corner, against a window of 1 to 2 ns.

Cause. The slow corner lengthens both the resistor (wcs) and the devices, so the spread adds up.

Fix. A weak PMOS of 0.47/0.5 um sets the late fall instead. clock_dead gives 1.37, 1.82 and 1.12 ns at the typical, slow and fast corners (schematic). The margins are narrow, 0.18 ns at the slow corner and 0.12 ns at the fast corner, and the late fall shortens on lines that drive much less than 60 fF.

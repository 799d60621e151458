ota1 loop unity gain below its budget once integrator1 is extracted
===================================================================

With the drawn integrator1 extracted, ota1_loop gives a loop unity gain of 18.2 MHz at tt, 21.9 MHz at slow and 14.9 MHz at fast, against 28.4, 33.6 and 24.0 MHz on the schematic. The plan budgets 25 to 35 MHz at tt. The DC gain and both phase margins stay above their rows (whole `.ci/run` on a clean clone of commit e5ffcbb for the extracted figures, `signoff sim --schematic` of ota1_loop on the same commit for the schematic ones).

Cause. The extraction adds about 65 fF on each summing node and about 100 fF on each output, counting the Ci1 output plates (c1p, c1n). The summing-node capacitance comes mostly from the TopMetal1 straps that bring the Ci1 top plates out between the rows of the array, and it lowers the feedback factor. The output capacitance adds to the load that ota1 drives. The input pair's transconductance is unchanged, so the unity gain falls by about a third.

Status. Not changed. Linear settling within the 117 ns transfer window needs about 10 MHz, so 14.9 MHz at the fast corner still settles the transfer to better than one part in 10^4, and the converter gives 0 LSB of code error at the three test inputs at tt, slow and fast with the extracted cell (same run). A wider straps pitch in the array, or a little more current in the input pair, would restore the budget. Either change needs the layout checks and the conversions again.

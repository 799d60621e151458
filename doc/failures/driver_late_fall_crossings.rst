Late fall of the phase-line driver outside its window at the crossed corners
=============================================================================

clock_dead gave a late fall of 2.18 ns at ss, 1.08 V, 105 C and 0.90 ns at ff, 1.32 V, -40 C, against the window of 1 to 2 ns of clock_late_fall. The other three crossings stayed inside it, with 1.51 ns at ff, 1.08 V, 105 C, 1.82 ns at ss with bcs passives and 1.13 ns at ff with wcs passives (signoff sim, crossings configuration, schematic).

Cause. The late fall is set by the weak 0.47/0.5 um PMOS that pulls lb up, so it follows the drive of one transistor alone. Between the slowest crossing (ss, low supply, hot) and the fastest (ff, high supply, cold) that drive changes by a factor of 2.4, while the window allows a factor of 2. No sizing of the PMOS alone can keep both ends inside it.

No fix yet. A mend needs a delay that depends less on the transistors, for example a resistor and a MIM capacitor that set most of the late fall, and it changes every phase line of the converter, so it must be followed by convert at every corner. The driver is unchanged, and both cases stand as misses in the record of the crossed-corner runs.

ota1 booster phase margin below 55 degrees
==========================================

With the booster loops broken at their outputs, ota1_loop found 54.6 degrees of booster phase margin at the typical corner.

Cause. The 4/4 um current mirror inside each booster put a pole near 12 MHz, with its zero near 24 MHz, below the booster's 50 MHz crossover.

Fix. The mirror is 1/1 um, which moves its pole near 200 MHz, and a 26 fF capacitor loads each booster output. The booster margin is 67 to 70 degrees at a booster unity gain of 39 to 55 MHz, still above the main loop's 24 to 33 MHz (ota1_loop, schematic, three corners). The gain fell by 1 dB.

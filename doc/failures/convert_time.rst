Conversion run too slow
=======================

The first whole-converter run at the typical corner did not finish within the bench's 30-minute time-out, so it gave no code.

Cause. The analog top held 577 MOSFETs, 342 of them in the 19 phase-line drivers (18 each, with RC delay stages), and the deck ran gear integration at a relative tolerance of 1e-4. A 3 us window of the converter took 79 s at about 24 ms a time point. The same window took 42 s with 8-MOSFET drivers, and the default trapezoidal method at a relative tolerance of 1e-3 halved the time again.

Fix. The drivers are cut to at most three stages a line, the deck uses the default method and tolerances, and the bench's time-out is 100 minutes.

ota2_loop lost its supply current
=================================

ota2_loop never printed the OTA current, and its slow and fast runs failed with "RHS supply invalid".

Cause. The supply current was read from the operating-point vectors after the AC analysis had replaced them.

Fix. The bench keeps the current in a variable right after the operating point.

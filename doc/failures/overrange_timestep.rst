Over-range conversion stops at -1.2 VR
======================================

The over-range bench runs one transistor conversion at each of +-1.2 VR at tt for the datasheet. On commit 05eecd5 (full phase-line drivers on every line, one-clock scaler, integrator1 extracted) both runs finished, with codes -2156 and +2156 and three stuck streams each. On commit 4e5a5ee (early-only drivers on ten lines, serial scaler) the run at +1.2 VR gave +2156 again, but the run at -1.2 VR stopped with "timestep too small" at 13.97 us, in the first periods of the conversion, so it gave no code.

Cause. Not found. The log names no node, and the input lies 0.4 VR beyond the range, where integrator1's output runs to its rails. The early-only drivers change the edges of ten lines by at most 10 ps (Cost of a transistor conversion, section Phase-line drivers), which changes the sequence of time points, so the stop may come from the new trajectory rather than from a fault of the drivers.

Status. The early-only drivers were taken out again after the conversion at slow and -0.75 VR stopped the same way (Early-only drivers stop the slow conversion), so the present circuit is the one of commit 05eecd5, whose runs at both inputs finished. The datasheet gives the codes of those runs. convert and overrange still fail on any "timestep too small".

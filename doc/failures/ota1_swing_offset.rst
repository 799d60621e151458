ota1's extremes and the mismatch offset
=======================================

With the junction-referenced bias, ota1_loop stopped at tt in mismatch sample 2 with "the outputs did not reach the extreme". At the extreme of negative sign the outputs sat at 0.353 and 0.782 V, a differential of -0.429 V against the -0.44 V that the bench asks for, and its check allows 10 mV.

Cause
-----

The bench moves each output 0.22 V from its operating point by shifting the DC memory of the summing nodes, then checks the absolute differential. In sample 2 the operating point itself carries the OTA's offset: its outputs were 0.5715 and 0.5638 V, a differential of +7.7 mV. Both extremes moved by the same 0.437 V from there (+0.444 and -0.429 V), and the gain at the positive extreme was 76.5 dB, so the outputs were not clipped. The offset and the 1% shortfall of the DC memory's step added to 11.2 mV on one side. The sample had passed with the old bias by a smaller margin, and sample 5 was at 9.8 mV on the other side.

Fix
---

The bench takes the differential of its operating point out of the two DC memory shifts before it adds the 0.22 V, so every sample is held at the same extremes about the common mode and the 10 mV check is unchanged. With it, the outputs of all five samples at tt lie within 4 mV of 0.44 V in both signs, and the gain at the worse extreme is 74.3 to 77.0 dB (``signoff sim`` of ota1_loop at tt on commit 22d0756).

Code 3 LSB low at +0.5 VR
=========================

The first whole-converter runs at the typical corner gave codes -1536, 0 and 1021 at -0.75 VR, 0 and +0.5 VR (signoff sim convert, schematic). The first two are exact, and the third misses the typical limit of 2 LSB by one code.

What the bit streams show. At +0.5 VR both halves give the same magnitude, A = 1333 and -1333, B = 7 and -7, so N = 2693 against 2701 for an ideal converter. The sum of the two halves is zero, so the miss is no offset that the second half failed to cancel. A behavioural model of the same sequence, with the plan's decoding, gives N = 2701 at +0.5 VR for OTA offsets up to 30 mV, comparator offsets up to 20 mV, and alpha1 and alpha2 off by up to 10%, so the decoding and the coefficients are not the cause either. The error therefore lies in a transfer of the transistor circuit that depends on the signal, and -0.75 VR is not affected.

Status. The cause is not found yet. The runs saved only the comparator outputs and the summing nodes, so the next runs must save the integrator outputs at every strobe to compare the transistor trajectory with the model. codes_typical stays in the pending list with its measured figure.

Code 3 LSB low at +0.5 VR
=========================

The first whole-converter runs at the typical corner gave codes -1536, 0 and 1021 at -0.75 VR, 0 and +0.5 VR (signoff sim convert, schematic). The first two are exact, and the third missed the typical limit of 2 LSB by one code. At the slow corner the same design gave 1031 at +0.5 VR, 7 LSB high.

What the bit streams showed. At +0.5 VR both halves gave the same magnitude, A = 1333 and -1333, B = 7 and -7, so N = 2693 against 2701 for an ideal converter. The sum of the two halves is zero, so the miss was no offset that the second half failed to cancel. A behavioural model of the same sequence gives N = 2701 for OTA offsets up to 30 mV, comparator offsets up to 20 mV and alpha1 and alpha2 off by up to 10%, so the decoding and the coefficients were not the cause.

What the integrator showed. The convert runs save the integrator outputs, so the change of v1 over each input transfer (slots 2 and 3) and each reference transfer (slots 6 and 7) could be read period by period. At tt the input transfer gave 0.50358, 0.50453 and 0.50587 of the input at 0.1, 0.2 and 0.3 V differential, and the reference transfer 0.50595 of VR: the input charge was 0.47%, 0.28% and 0.01% short of the reference charge, which is the 8 counts of N at +0.5 VR. At ss the input charge was 0.72% over. Both transfers were also about 1.1% above the capacitor ratio of 0.5. These figures come from short runs of the whole converter over the first 7 to 12 periods of half 0 (ngspice, schematic, input at 0.25, 0.5 and 0.75 VR).

Cause. The top-plate sampling switches (NMOS 4/0.2 with a PMOS 8/0.2) set the sampled charge when they open, and they opened while their own channel charge was still pushing the top plates. The input pins moved by up to 12 mV differentially within a nanosecond of the switch edge. The part of that charge that stays on each top plate depends on the impedance behind its bottom plate, the input transmission gate and the 1 kOhm source, and that impedance differs between the sides by the signal. The injection was therefore signal dependent and not common mode, and it does not cancel between the halves because it is odd in the input. The PMOS never conducts at vcmi (0.4 V) and only added charge through its overlap.

Fix. The top-plate sampling switches are now a single NMOS 1/0.13 on each side. In the same short runs the input charge then differs from the reference charge by -0.074%, -0.045% and +0.017% at tt (0.1, 0.2, 0.3 V), +0.04% to +0.06% at ss and -0.05% at ff at 0.2 V, and both transfers sit within 0.16% of the capacitor ratio. A 0.5/0.13 switch halved the error at tt but left the reference sample 0.2% short at ss, where the switch no longer settles Cs1 in the single reference slot, so 1/0.13 was kept. With this switch the whole `signoff run` of `.ci/run` on a clean clone of commit 27e4b8d, schematic gave codes -1536, 0 and 1024, 0 LSB, at tt, slow and fast, and 0 LSB at 0 in all five mismatch samples.

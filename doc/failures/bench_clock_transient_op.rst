Digital bench clock stopped by the transient operating point
============================================================

With the bench clock given as a d_source, the conversion at slow and -0.75 VR ended with "done never rose". The record held 44,117 accepted points over the whole 88 us, no strobe and no reset: every phase line stayed low from the start, so the integrators were never reset and their outputs sat near the supply (``signoff sim`` of convert at slow on commit e1d777f, integrator1 extracted). The conversions at tt, at ff, 1.08 V, 105 C and after the longer idle on the same commit ran normally.

Cause. At the slow corner the operating point at t = 0 did not converge. The input and the reference sources stood at their levels while the supply was still at zero, and gmin stepping and source stepping both failed, so ngspice fell back to its transient operating point. That pseudo-transient runs the event-driven part of the deck too, so the d_source played its clock edges during the operating point and had none left for the transient. The analog pulse of the deck before the change was not affected: the conversion at slow and -0.75 VR on commit 8a786c0 also fell back to the transient operating point and ran normally. A 3 us deck at the slow corner confirmed it: with the sources as they were, rst1 never rose. With the input and reference ramped with the supply, the operating point converged and rst1 rose at the pd release.

Fix. convert ramps the input and the reference from zero with the supply, so every source is zero at t = 0 and the operating point converges at every corner. convert refuses a run whose log shows "Transient op started". The same conversion at slow and -0.75 VR then gave -1536 (``signoff sim`` of convert on commit d7b89d9).

Conversion stops at the slow corner
===================================

At the slow corner (ss, -40 C, 1.08 V) the run at -0.75 VR stopped with "timestep too small" at 52.5 us, a few periods after the Ci2 exchange at the start of the second half, so it gave no code. The runs at 0 and +0.5 VR finished.

Cause. Not found. The log names no node, and the comparator alone, run at the slow corner with the integrator output levels of the failing strobe (0.306 V and 0.165 V differential) and convert's own solver settings, decided without stopping. A comparator that stopped a run at its clock edge at the fast corner is known from the plan.

Status. After integrator1's top-plate switches were changed and integrator2's bottom plates were tied to vcmo (see the notes on the half-scale code error and on ota2's common mode), the same deck at slow and -0.75 VR ran to the end and gave code -1536, 0 LSB (ngspice run of convert's deck outside signoff, schematic), and so did the whole `signoff run` of `.ci/run` on a clean clone of commit 27e4b8d, schematic. The trajectory of the integrators changed with the circuit, so this shows that the stop is gone for this circuit, not that its cause was removed; convert still fails on any 'timestep too small'.

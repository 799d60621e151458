ota2 input common mode high at the fast corner
==============================================

At the fast corner convert refused all three runs, because ota2's input common mode sat 80 mV above vcmi at phi2 of the periods it checks, against its 50 mV guard. The codes themselves were -1532, 0 and 1020 (signoff sim convert, schematic).

Cause. In phi2 and phi4 the bottom plates of each Cs2 pair were shorted together and left floating, and each transfer pumped common-mode charge from the top-plate switches into the island of bottom plates, top plates and summing nodes. Only the bottom-plate parasitics pulled it back, so the common mode climbed over the first 16 periods and settled about 79 mV above vcmi. A clocked run of integrator2 alone showed the same drift before the converter was run. Removing the PMOS of the top-plate switches did not help: in a short run of the whole converter at ff the drift still reached +89 mV after 16 periods.

Fix. Two transmission gates (1/0.5 NMOS with 1/0.13 PMOS) now tie the shorted bottom plates to vcmo on the bottom-plate short line, so each Cs2 restores the island's common mode in every transfer. The differential charge is still Cs2 times the sampled difference, since both bottom plates go to the same node. In short runs of the whole converter over 24 periods at +0.5 VR (ngspice, schematic, with integrator1's top-plate switches at 0.5/0.13 in those runs) ota2's input common mode then settles at +14 mV from vcmi at ff, -11 mV at tt and -25 mV at ss. With integrator1's final 1/0.13 switches, the whole `signoff run` of `.ci/run` on a clean clone of commit 27e4b8d, schematic kept ota2's input common mode from 0 to +17 mV of vcmi at fast over the periods convert checks, and gave codes -1536, 0 and 1024 at fast with no guard refusing the run.

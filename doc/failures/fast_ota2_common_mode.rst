ota2 input common mode high at the fast corner
==============================================

At the fast corner convert refused all three runs, because ota2's input common mode sat 80 mV above vcmi at phi2 of the periods it checks, against its 50 mV guard. The codes themselves were -1532, 0 and 1020 (signoff sim convert, schematic).

Cause. In phi2 and phi4 the bottom plates of each Cs2 pair are shorted together and float, and each transfer pumps common-mode charge from the top-plate switches into the summing-node island. Only the bottom-plate parasitic pulls it back, so the common mode climbs over the first periods. A clocked run of integrator2 alone showed the same drift, to about 0.44 V, before the converter was run.

Fix. Not made yet. Dummy switches on the summing-node side, or a defined common-mode level for the shorted bottom plates, would hold the island. codes_corners stays in the pending list.

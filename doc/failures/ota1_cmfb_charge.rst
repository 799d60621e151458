ota1 output common mode above vcmo
==================================

In ota1_loop the output common mode sat 28 mV above vcmo at the typical corner.

Cause. Channel charge from the 1 um NMOS switches of the switched-capacitor CMFB landed on its floating gate node and moved the output by that charge over the 40 fF sense capacitor.

Fix. The four switches on the gate side are 0.15 um wide. The error is 6.5 mV at the typical corner and 13.8 mV at the fast corner (ota1_loop, schematic).

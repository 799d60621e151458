ota2 summing-node common mode off in its loop bench
===================================================

ota2_loop held integrator2 in phi2 and found the OTA input common mode 20.5 mV above vcmi at the typical corner and 31 mV at the fast corner, beyond the bench's 20 mV guard.

Cause. The top-plate switches (stop and tre) were 6/0.5 NMOS with 6/0.13 PMOS. Their channel charge lands on the summing-node island, which only capacitors hold, every time they open and close. At 0.4 V the PMOS half is barely on and cancels little of the NMOS charge.

Fix. Both top-plate switches shrank to 1/0.5 NMOS with 1/0.13 PMOS. That is still 4.7 kOhm at ss, -40 C and 1.08 V, well under a nanosecond with Cs2. The error fell to 2, 1 and 4 mV at the typical, slow and fast corners (ota2_loop, schematic).

Still open. In a clocked transient of integrator2 alone (ideal phases, outside the project) the summing-node common mode climbs over the first periods and settles near 0.44 V at the fast corner, because each transfer pumps common-mode charge into the floating island and only the bottom-plate parasitic pulls it back. convert's 50 mV guard on the OTA input common mode watches this case in the whole converter.

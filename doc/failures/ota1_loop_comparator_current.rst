ota1 current read high in its loop bench
========================================

ota1_loop read 74 uA for ota1 against a budget of 70 uA.

Cause. The comparator that loads the integrator shared its supply, and its latch sits half-way at the operating point and draws crowbar current.

Fix. The bench gives the load comparator its own supply. ota1 draws 45 uA.

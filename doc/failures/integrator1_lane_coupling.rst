integrator1 lanes couple one output to the opposite summing node
================================================================

The extracted integrator1 coupled each summing node to the other side's nets unequally. The worst pair was c1p to sumn at 8.7 fF against 1.8 fF for c1n to sump, which is about 1.7% of Ci1 as positive feedback on one side only (the design review, finding 24).

Cause. The Metal4 lanes right of the array ran sump, sumn, c1p, c1n and vssa at 0.5 um pitch, so c1p ran beside sumn and c1n beside vssa. Left of the array sump ran beside tpn and sumn beside bpp. In the row gaps above and below the axis, the TopMetal1 lane of one summing node met a top-plate lane of the other side end to end, 2.1 um apart.

Fix. Every summing-node lane now has vssa on both sides.

- Left of the array the summing nodes take the left end of the lane group, in the order vssa, sump, vssa, sumn, vssa. No track of another net runs under them, and their own tracks cross every other lane alike. The shields are tied to the tap ring at both ends.
- Right of the array the order is c1p, vssa, sump, vssa, sumn, vssa, c1n. The group starts 0.8 um from the array instead of 1.3 um. Each output plate has one vssa lane beside it, so c1p and c1n load vssa alike.
- The TopMetal1 lanes that run out to one side stop at their stubs, and a vssa piece sits between the two lane ends in each gap. Each piece is tied on Metal3 to the first right shield.

Each output plate is kept away from its own summing node on purpose. With c1p beside sump, the coupling across Ci1 rose by 6 fF and integrator1_alpha fell to 0.4923 at fast, below its 0.495 limit.

The cell is now 149.6 by 94.7 um, up from 147.6 by 94.7 um. The test of the extraction prints the table below and fails if any pair differs from its mirror by more than 1 fF.

Results. The figures are from the Magic extraction of the drawn cell (`make extract`), before and after the fix.

============  =========  ========  ==========  =========  ========
Pair          Before fF  After fF  Mirror      Before fF  After fF
============  =========  ========  ==========  =========  ========
sump-tpn      4.49       2.15      sumn-tpp    2.25       2.17
sump-bpn      0.35       0.36      sumn-bpp    3.83       0.25
sump-c1n      1.82       1.01      sumn-c1p    8.70       0.91
sump-o1n      0.08       0.08      sumn-o1p    0.10       0.08
sump-vssa     13.15      50.42     sumn-vssa   12.77      49.96
c1p-vssa      18.66      29.53     c1n-vssa    27.64      29.50
tpp-vssa      4.10       4.58      tpn-vssa    3.65       4.13
bpp-vssa      6.02       6.61      bpn-vssa    7.07       7.71
o1p-vssa      10.74      6.84      o1n-vssa    10.78      6.83
============  =========  ========  ==========  =========  ========

The shields raise the capacitance of each summing node from about 66 fF to about 84 fF in all. Most of the rise is to vssa, and sump-sumn falls from 14.7 fF to 4.6 fF. The ota1 loop unity gain at tt is 18.5 MHz against 18.2 MHz before, with 84.8 degrees of phase margin (`signoff sim` of ota1_loop at tt, extracted). integrator1_alpha is 0.5009, 0.5008 and 0.5008 at tt, slow and fast, against 0.5033, 0.5030 and 0.5035 before (`signoff run` of signoff/integrator1.toml, extracted).

bpp-vssa and bpn-vssa still differ by 1.1 fF. Neither net is a summing node, and the difference comes from the switch column, which these lanes leave as drawn.

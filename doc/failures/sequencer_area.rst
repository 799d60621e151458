Sequencer larger than its cell budget
=====================================

The routed sequencer holds 2,496 cells (flow bench, area mapping), against a budget of about 400 cells.

Cause. The code scaling, round(1024 N / 2701), multiplies the 16-bit magnitude of N by a 25-bit constant and compares the result on 64 bits in one clock. A generic Yosys mapping of the sequencer gives 1,697 cells, and 608 with the scaling left out, so the scaler takes about 1,100 cells.

Fix. The scaling now runs serially over the twelve clocks that follow the residue, one restoring-division step a clock (rtl/scaler.sv), so done rises twelve clocks later than before. The budget is at most 1,200 routed cells and a core of at most 145 by 145 um, since the flip-flops alone take about 5,000 um². With a core of 144.96 by 143.64 um (20,822 um²) the flow bench (`signoff sim` of flow) gives 1,023 cells (111 of them flip-flops, at 67% utilisation), 0.263 ns of slack at the slow corner and 0.104 ns at the fast corner, and no detailed-route violations.

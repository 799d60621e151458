Sequencer larger than its cell budget
=====================================

The routed sequencer holds 2,496 cells (flow bench, area mapping), against a budget of about 400 cells.

Cause. The code scaling, round(1024 N / 2701), multiplies the 16-bit magnitude of N by a 25-bit constant and compares the result on 64 bits in one clock. A generic Yosys mapping of the sequencer gives 1,697 cells, and 608 with the scaling left out, so the scaler takes about 1,100 cells.

Fix. Not made yet. Computing the scaling over the clocks that follow the residue, by shift and add, would remove most of it. The flow meets its slack and violation rows as it stands, with a core of 204 um by 204 um.

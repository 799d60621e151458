ota1 folding cascode does not fit its row
=========================================

When ota1 was resized for the low-supply swing, each boosted NMOS cascode (MNCASP, MNCASN) grew from 10/1 um in 4 fingers to 20/1 um in 8 fingers. The drawn integrator1 could no longer hold it beside the fixed sink in the sink row.

Cause. The nmos PCell places its fingers at a pitch of L + 0.38 um, so 8 fingers of 1 um take 11.34 um of active area. With the fixed sink (8/2 um in 2 fingers, 5.06 um) the row needs about 16.4 um, and the ptap ring of the core leaves 15.7 um between its taps. Widening the ring would have grown ota1 in x and pushed integrator1 past 150 um.

Fix. Each cascode is drawn as two parallel 10/1 um pieces of 4 fingers, which LVS merges into the schematic's device. The first piece stays in the sink row. The second sits in the row of the CMFB sink, which shrank from 12/4 um in 3 fingers to 6/2 um in 2 fingers and left that space free. The gate contact of the second piece faces away from the CMFB sink's gate line, and its gate reaches gcp or gcn on the same Metal3 line as the first piece. Its drain joins the output on the Metal3 line that already runs from the cascode rows to the PMOS cascodes, and its source joins the folding node at the sinks' Metal3 line.

A first try also left MNCP's gate open. At L = 2 um its gate contact line ended 1.2 um short of the via that lifts vbn to Metal3, because the line had relied on the wider 4 um gate to reach it. The line is now drawn out to that via.

Results. integrator1 is DRC clean and matches its schematic, and stays 149.6 by 94.7 um. integrator1_alpha is 0.5008, 0.5008 and 0.5007 at tt, slow and fast (`signoff run` of the integrator1 configuration, extracted). At tt on the extracted cell of commit f2676b1, before the top sources moved from 3.75 to 3.1 uA, ota1_loop gives 75.9 dB of gain, 82.0 degrees of phase margin at a unity gain of 17.6 MHz, and 73.5 degrees of booster phase margin.

Logic supply given to a deck without logic
==========================================

In the whole ``.ci/run`` on commit eb12384 the rows ota1_dc_gain_fast_low_supply and ota1_swing_gain_fast_low_supply gave no figure: signoff refused them because the ota1_loop deck never uses ``{vddd}``, which their ``at`` set. Every row at the fast corner and 1.08 V had been given ``vddd = 1.08`` so that the logic supply stays within 50 mV of vdda.

Cause. ota1_loop holds integrator1 alone, with no phase-line drivers or sequencer, so it has no logic supply, and signoff refuses a parameter that a deck does not use.

Fix. The two ota1_loop rows keep ``at = { vdd = 1.08 }``, and only the conversion rows at 1.08 V set vddd too. ``signoff sim`` of ota1_loop at fast and 1.08 V on commit dac1881 met both rows (73.7 and 68.8 dB). The whole ``.ci/run`` was not repeated on that commit.

OTA input common mode high and drifting at ff, 105 C
====================================================

With ib, vcmi and vcmo taken from the bias cell, ota2_loop at the fast corner (ff, 1.32 V, 105 C) stopped at its operating-point guard, with the input common mode 31 mV above vcmi against the 20 mV limit. In the converter at ff, 1.08 V, 105 C, ota1's input common mode sat 39 and 32 mV below vcmi at period 0 of the two halves and reached 53 mV by period 72, where convert refused the run.

ota2
----

ota2_loop resets integrator2 until 8 us, then holds phi2 with the CMFB clocked and reads the levels at 12.12 us, inside a CMFB transfer slot. Two separate effects were measured (ngspice, schematic, ff 1.32 V 105 C).

Output common mode. During the reset the output common mode sat 37 mV above vcmo between CMFB transfers. The four NMOS-only CMFB switches on the vbn and vcmfb side (MNSBP, MNSBN, MNTBP, MNTBN, 0.5/0.13 um) inject their channel charge into the refresh capacitors and the CMFB gate, and the power-down pull-down MNDFB (1/0.13 um) leaks vcmfb down between transfers. All five are now 0.15/0.13 um, as in ota1. The error between transfers fell to 9 mV, and to -2 mV inside the transfer slot.

Input common mode drift. After the reset opens, the summing-node island (sp with the Ci2 and Cs2 top plates, about 300 fF) has no dc path, and it rose by about 10 mV/us. Each device terminal on the island was given a 0 V ammeter and the currents were averaged from 9 to 12 us of the transient. The current into each side is listed below.

========================================================  ============
Device (one side)                                         Into island
========================================================  ============
keep NMOS MNKPS, 6/0.5 um, gate on vdda                   +1.73 nA
transfer NMOS MNTREP, 1/0.5 um, gate on vdda              +0.30 nA
swap PMOS MPWPS and MPWNS, 6/0.13 um, drains on island    +0.27 nA
keep PMOS MPKPS, 6/0.13 um                                +0.19 nA
swap NMOS, reset NMOS, top-plate PMOS and NMOS            -0.07 nA
OTA input PMOS gate                                       -0.04 nA
========================================================  ============

The two NMOS that are held on pass about 0.6 nA for each um² of gate, so the leak is gate tunnelling from the keep and transfer lines into the channel. The PMOS halves add junction leakage from their wells on vdda. The input pair's own gate current is small. The fix keeps the Ci2 keep and swap switches on the output side at 6/0.5 with 6/0.13, and makes the eight on the summing side 1/0.5 um NMOS with 1/0.13 um PMOS, the size of the top-plate switches. Their on-resistance stays under 5 kOhm at ss, -40 C and 1.08 V, far below the loop's unity-gain frequency with Ci2. The leak fell to about 0.65 nA a side.

Results. ota2_loop after the fix (signoff sim, schematic, bias cell):

=====================  =======  ===========================  ============================
Corner                 pm_deg   Input cm error (icm - vcmi)  Output cm error (ocm - vcmo)
=====================  =======  ===========================  ============================
tt                     85.27    -1.6 mV                      -6.7 mV
slow                   84.72    -2.5 mV                      -6.6 mV
fast                   84.94    +13.2 mV                     -1.9 mV
slow at 105 C          84.75    -1.3 mV                      -10.1 mV
fast at -40 C          85.31    +5.5 mV                      -3.5 mV
=====================  =======  ===========================  ============================

Before the fix the fast corner had no figure, and fast at -40 C gave 86.9 deg. Both CMFB loops settle alike: in ota2_loop at the slow corner the output common mode is within 2 mV of its final value from 4.5 us after start-up with either set of switches. pd_current at the fast corner is 0.697 uA before and after.

ota1
----

ota1_loop does not show the offset. At ff, 1.08 V, 105 C its input common mode is 1 mV from vcmi at the end of the phi2 hold, and the summing-node island of integrator1 takes about 0.7 nA a side (transfer switches and reset PMOS, measured as for ota2), which moves it up by about 1 mV/us. Leakage is therefore not the cause at period 0.

A clocked run was made from int1_step with the bias cell in place of its ideal sources (reset released at 5 us, then two periods, zero input at 0.6 V). When the reset opens and the Cs1 bottom plates connect to the input, vcmi from the bias cell falls by 62 mV at ff 1.08 V 105 C and by 107 mV at ff 1.32 V, and it takes about a microsecond to recover. The Cs1 top plates are charged against this low vcmi through the stop switches, and the island takes their charge in phi2, so the summing nodes start period 0 well away from the settled vcmi. Later periods in the same run give no measurable dip, so the drift toward period 72 was not reproduced in two periods, and its cause is still open.

Proposed fix. integrator1 must not draw the reset and sampling charge from the bias cell's vcmi line. Either a local cap_cmim reservoir of several pF on vcmi beside the stop switches (beside the 1.9 pF already on vcmi, 10 pF would share the charge down to about a sixth) or a stiffer vcmi output in the bias cell will do. Whichever is chosen must be checked with a clocked bench from the reset release over enough periods to see the drift, at ff, 1.08 V, 105 C and +0.79 VR. The loop benches should then also take the reset release with the bias cell, as the converter does.

ota2 in the clocked converter
-----------------------------

In the whole conversion at ff, 1.08 V, 105 C the summing-node common mode of ota2 fell instead, to 25 mV below vcmi by period 72 and to 53 mV below at phi2 of period 0 of the second half, where convert refused the run. A clocked bench of integrator2 alone reproduced it (ngspice, schematic, bias cell, phase lines from ideal sources through 1 kOhm and the clock driver cells, 10 periods a half plus the last period and the Ci2 exchange, output decisions taken from the output sign). All figures below are from that bench at ff, 105 C, in mV from vcmi at phi2.

Cause. The bias cell puts vcmo at 0.50 V at ff and 1.08 V, while the reference common mode is 0.60 V. In phi3 the Cs2 bottom plates sit at the references, and in phi4 the tie switches take them to vcmo, so every phi4 puts Cs2 times 0.1 V of common-mode charge on the summing-node island. The phi2 transfer pulls the island back toward vcmi. Between these the island settles about 37 mV low at phi2 and about 53 mV low after phi4. In period 0 of the second half integrator2 makes no transfer, so phi2 there reads the level left by phi4 of the last period, with the Ci2 exchange adding about 7 mV. The opening of the transfer switches moves the island by a further 6 mV each time. With the references centred on vcmo in the bench, the island stayed within 10 mV of vcmi and the step at the half change was 6 mV, which confirms the cause.

Fix. A latch set by smp and cleared by sref or srefx gates the bottom-plate tie, so the tie acts in phi2 only. In phi4 the bottom plates are only shorted together and keep the reference common mode, which moves no common-mode charge. Dummy switches of the transfer switch size, driven in antiphase, sit on each summing node and take back the channel charge of the transfer switch opening.

=====================  ==========  ==========  ===========  ===========  =====================
Bench run              half 0 p1   half 0 p11  half 1 p0    half 1 p11   worst over the run
=====================  ==========  ==========  ===========  ===========  =====================
before, 1.08 V         -7.6        -37.2       -60.2        -37.2        64.5
dummies only, 1.08 V   -15.6       -40.3       -51.3        -40.4        55.9
fixed, 1.08 V          -15.9       +1.4        +6.7         +1.3         24.2
fixed, 1.32 V          -21.6       +13.5       +26.4        +13.6        31.6
=====================  ==========  ==========  ===========  ===========  =====================

The worst column covers the ends of phi1, phi2, phi3 and phi4 of every period. The differential output followed the same decisions before and after the fix.

ota2_loop after the fix (signoff sim, schematic, bias cell) gives an input common mode of +2.0 mV from vcmi at fast, -9.0 mV at tt, -5.7 mV at slow, -5.1 mV at slow and 105 C, and -6.1 mV at fast and -40 C. pd_current at the fast corner is 0.707 uA. Whole conversions at +0.5 VR with the fix, integrator1 extracted (`signoff sim` of convert, commit 55bce98), gave code 1024 at both points and these ota2 input common modes, in mV from vcmi at phi2:

=====================  ==========  ==========  ===========  ===========  ===========  ===========
Run                    half 0 p0   half 0 p1   half 0 p72   half 1 p0    half 1 p1    half 1 p72
=====================  ==========  ==========  ===========  ===========  ===========  ===========
ff, 1.08 V, 105 C      -0.0        -2.4        +20.4        +22.3        +18.4        +20.0
ff, 1.32 V, 105 C      -0.0        -3.6        +39.0        +41.4        +38.6        +38.7
=====================  ==========  ==========  ===========  ===========  ===========  ===========

The same two conversions with integrator2 as it was before both fixes gave -46.8 and -44.0 mV at half 1 p0, and the conversion at ff, 1.32 V with only the first fix (the smaller summing-side switches) gave -54.3 mV, beyond convert's 50 mV guard. With the pump gone the island now settles above vcmi, by 20 mV at 1.08 V and 39 mV at 1.32 V, from the gate leakage measured in ota2_loop, so the margin to the guard at ff, 1.32 V, 105 C is 9 mV.

Larger vcmi reservoir
---------------------

With the junction-referenced bias, ota1's input common mode at ff, 1.08 V, 105 C drifts from about 27 mV below vcmi at period 0 to 45.5 mV below at period 72 at -0.75 VR (``make crossings`` on commit c714b8d), inside convert's 50 mV guard. A larger reservoir on vcmi was tried as the mend of the dip at integrator1's reset release. Ci was enlarged from 36 by 36 um (about 2 pF) to 72 by 72 um (about 7.8 pF), and convert's deck at ff, 1.08 V, 105 C and +0.5 VR was run to 14 us on the circuit of commit 562c96a.

.. list-table::
   :header-rows: 1

   * - Ci
     - vcmi dip at the reset release
     - ota1 input cm at phi2, period 0
     - Period 1
     - Period 2
   * - 2 pF
     - 45.7 mV
     - -23.0 mV
     - -24.2 mV
     - -40.8 mV
   * - 7.8 pF
     - 17.5 mV
     - -16.8 mV
     - -19.8 mV
     - -31.6 mV

The larger reservoir cut the dip by 60% but the offset of ota1's input common mode only by 4 to 9 mV, so most of that offset does not come from the dip. It also made the bias too slow: wake_from_power_down read 12.2 us at the slow corner against its limit of 10 us (``signoff sim`` of wake_pd on a patched copy). It was not kept. The cause of the offset and of its drift is still open, and a buffer on vcmi, which would stiffen it without slowing the wake-up, has not been tried.

Floating bottom plates in phi4, and the idle levels
---------------------------------------------------

Cause. In phi2 and phi4 the two Cs1 bottom plates are shorted together and left floating. The summing-node island (both summing nodes, the Ci1 top plates and the Cs1 plates, about 850 fF) then keeps its common mode only through the bottom plates' parasitic of about 50 fF, while the channel charge of the mostly-NMOS switches pumps it down each period. In idle every Cs1 switch is open, and so is every Cs2 switch while integrator2 is reset, so the first transfers of a conversion draw both capacitors' charge from vcmi through the bias cell's 271 kOhm. That dip depends on how long the converter idled.

Fix in integrator2. While rst is high every Cs2 switch is open, so four switches close on rst and hold the Cs2 top plates at vcmi (1/0.5 um NMOS) and the bottom plates at vcmo (1/0.5 um NMOS with 1/0.13 um PMOS), the levels they take in phi1. Period 1 then starts from the same charge whatever the idle time. The cell is a schematic, and rst and rstb were already its ports.

Fix for integrator1. The shorted bottom plates are tied to the reference's common mode in phi4, as integrator2's are tied to vcmo in phi2. These devices were measured in the deck below but are not yet in the schematic, because every device of integrator1 must be drawn too, and the layout has not been done:

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Gates
   * - Phase latch
     - two NOR2, 0.6/0.13 um PMOS and 0.3/0.13 um NMOS
     - set by cms and cleared by cmt, so q is high from slot 4 to slot 7
   * - Divider
     - rppd 0.5 by 77 um (9 bends), about 40 kOhm, from each reference to cm through a 2/0.5 um NMOS with a 4/0.5 um PMOS
     - trl and trlb, so it draws about 4 uA from the references in phi2 and phi4 only
   * - Tie
     - 1/0.5 um NMOS with 1/0.13 um PMOS from cm to bpp
     - q and qb, so cm meets the shorted bottom plates in phi4 only
   * - Idle gate
     - NOR2 and an inverter
     - idle = rst and q, never high in a conversion
   * - Idle levels
     - 1/0.5 um NMOS with 1/0.13 um PMOS from bpp to refp and from bpn to refn, 1/0.13 um NMOS from tpp and tpn to vcmi
     - idle and its complement

The trl gates of the divider sit near 0.6 V on both sides, so they match, and the divider current runs from refp to refn through cm, never through the bottom-plate switches. A tie of one bottom plate to each reference through its own resistor was avoided, because its current would cross the bottom-plate short and put a differential step of a few millivolts on Cs1 in every phi4. In idle Cs1 is held as phi3 leaves it, so phi1 of period 0 draws no common-mode charge from vcmi.

Results. convert's deck at ff, 1.08 V (vddd 1.08 V), 105 C and -0.75 VR, written by ``signoff sim signoff/snipe_tally.toml convert --corner fast --at vdd=1.08 --at vddd=1.08 --at temp=105 --at vin_vr=-0.75 --samples 0`` on commit 75219fd, was cut to 20 periods (``tran`` to 22.5 us). In the later runs the new devices were added to the extracted integrator1 and to integrator2 in its cells.spice, so their own wiring is not included. The figures are ota1's input common mode at the end of slot 3 (phi2), in mV from vcmi, and the lowest vcmi in periods 0 and 1 against its level before the start.

================================  ========  ========  ========  ========  =========  ===========
Run                               period 0  period 1  period 2  period 4  period 19  vcmi dip
================================  ========  ========  ========  ========  =========  ===========
before                            -22.4     -22.4     -36.3     -38.6     -29.4      46.1 mV
integrator1 tie and idle levels   -14.0     +8.1      -2.3      -3.1      +0.8       24.7 mV
both integrators                  -13.9     -4.5      -2.3      -0.8      +0.8       4.0 mV
================================  ========  ========  ========  ========  =========  ===========

From period 5 on, ota1's input common mode stays within 2 mV of vcmi, against -24 to -39 mV before. ota2's input common mode is unchanged, rising to about +19 mV by period 19 in every run. At the end of phi4 the bottom plates sit at 600 mV with the tie and at 551 mV without it. In idle before the start they sit at 794 and 388 mV (refp and refn through their 1 kOhm sources) and the top plates at 398 and 392 mV, against 888, 886, 367 and 365 mV left floating.

With both fixes, the same deck with the start 30 us later (the stop moved by as much) gave the same common modes within 0.2 mV in every one of the 20 periods and the same 4.0 mV dip, so the first periods no longer depend on the idle time. convert takes that extra idle as the optional bench parameter idle_us, which signoff passes as SIGNOFF_IDLE_US (``--at idle_us=30`` put the start at 42.5 us in the deck that signoff wrote). The default is 0.

Whole conversions at ff, 1.08 V (vddd 1.08 V), 105 C and -0.75 VR gave these ota1 input common modes at phi2, in mV from vcmi. The first is ``signoff sim`` of convert with the integrator2 fix alone (commit 6609194, integrator1 extracted as drawn). The second is convert run by hand on the same header and cells, with the integrator1 devices added to the extracted cell as above.

=============================  ==========  ==========  ===========  ==========  ==========  ===========  ======
Run                            half 0 p0   half 0 p1   half 0 p72   half 1 p0   half 1 p1   half 1 p72   code
=============================  ==========  ==========  ===========  ==========  ==========  ===========  ======
integrator2 fix                -21.8       -33.9       -28.3        -18.9       -16.9       -18.3        -1536
both fixes                     -13.9       -4.5        +0.9         -14.6       -4.0        -0.4         -1536
=============================  ==========  ==========  ===========  ==========  ==========  ===========  ======

Before either fix the crossed-corner record (commit c714b8d) gave -45.5 mV at period 72 and the same code. The integrator2 run gave model_lsb 0, idd_ua 113.3 and ota2's worst input common mode +21.3 mV. In the run with both fixes the transistor code was exact and ota2's worst input common mode was +19.2 mV, but the model's parameter runs stopped at ota1_loop, whose operating-point guard read the two outputs 55 mV apart (0.579 and 0.524 V). That bench holds phi2, with trl high, and keeps clocking cms and cmt, so q toggles while the tie is closed. The tie gate sits on bpp alone, so each toggle is likely to put its channel charge on one side of the island, which the held integrator then accumulates. In the converter q changes only in phi1 and in the strobe slot, while trl is low. The tie must therefore be made symmetric before it goes into the cell, for example with a q gate in series with a trl gate from cm to each bottom plate, and ota1_loop, int1_step and ota1_cm_step must be run on it.

vcmo and vcmi rose with temperature
===================================

The bias makes vcmi and vcmo from a PMOS copy of the core current, each into an rppd resistor and a diode. At ss and 1.08 V, vcmo was 0.532 V at -40 C and 0.628 V at 105 C, and vcmi 0.420 V and 0.438 V. ota1's output common mode follows vcmo, and the headroom lost at 105 C moved the codes by 5 LSB (the design review, finding 22).

Cause
-----

The constant-gm core holds I·Rs near ΔVGS of its pair, so the current is close to PTAT and rises about 1.7 times from -40 to 105 C. Each level is I·R plus the diode's VGS. The old vcmo had 290 k over a 4/4 um NMOS diode, so 0.29 V of the level was PTAT and rose about 140 mV over the range, while the diode fell only about 45 mV because its own current rose with it. vcmi (140 k over the same diode) was closer to balance but still rose 18 to 28 mV.

A resistor and a diode cancel only near one level, the diode's VGS extrapolated to 0 K. For a long NMOS in weak inversion this is about 0.40 V at tt, and for a short PMOS about 0.50 to 0.52 V. No single NMOS diode reaches 0.55 V with a flat level.

Fix
---

Both branches keep their 1 uA copy (Mp3, Mp4) and their capacitors.

.. list-table::
   :header-rows: 1

   * - Level
     - Resistor
     - Diode
   * - vcmi
     - R1, 164 k (seven 45 um segments)
     - Md1, NMOS 4/1 um, weak inversion, about -0.6 mV/K
   * - vcmo
     - R2, 88 k (four 42 um segments)
     - Md2, PMOS 1/0.5 um, source and n-well on vcmo_foot, gate and drain on vssa

Md1 is shorter than before, so it sits deeper in weak inversion and falls faster with temperature. Md2 is a short PMOS because its extrapolated VGS is close to 0.55 V. R2 was first sized for 0.55 V at tt (103 k). It is now 88 k, which puts vcmo 15 mV lower (0.538 V at tt), midway between the saturation limits of ota1's high and low output stacks at ss and ff, 1.08 V and 105 C (see the note on ota1's gain at its output extremes). It leaves a small rise of about 20 mV over the range. Md2 needs its own n-well tied to its source, because a well on vdda raises its threshold with the supply. R2 drops from 290 k to 103 k, so the output resistance of vcmo falls by about half.

Results
-------

DC operating points of the schematic with the kit's corner models (tt with typ, ss with wcs, ff with bcs passives), 1.08 and 1.32 V, -40, 27 and 105 C. The spread is the largest minus the smallest level at each process over supply and temperature.

.. list-table::
   :header-rows: 1

   * - Process
     - vcmo before
     - vcmo after
     - vcmi before
     - vcmi after
   * - ss
     - 0.532 to 0.634 V
     - 0.580 to 0.600 V
     - 0.420 to 0.441 V
     - 0.432 to 0.439 V
   * - tt
     - 0.504 to 0.611 V
     - 0.540 to 0.562 V
     - 0.390 to 0.416 V
     - 0.398 to 0.402 V
   * - ff
     - 0.478 to 0.591 V
     - 0.498 to 0.522 V
     - 0.362 to 0.392 V
     - 0.363 to 0.372 V

The table is for R2 = 103 k. With 88 k every vcmo is about 15 mV lower and its rise over temperature about 3 mV smaller. From `signoff sim` of wake_pd on the schematic bias with 88 k: vcmo is 0.538 V at tt, 0.568 V at slow, 0.577 V at ss, 1.08 V, 105 C and 0.501 V at fast, and vcmi 0.399, 0.436, 0.432 and 0.372 V.

The currents (ib1 5.14 uA at tt), the supply current, the wake-up time and ready are unchanged.

Process spread
--------------

The drift over temperature is gone, but the spread over process is not. The diode's threshold moves by 60 to 80 mV from ss to ff at the same temperature, and every temperature-flat level built from a MOS diode carries that shift. vcmo therefore sits about 40 mV high at ss and 45 mV low at ff, and vcmi about 35 mV high and low. At the slow corner, where the rows are judged, vcmo meets its row at -40 C (0.568 V) and misses it by 7 mV at 105 C (0.577 V), and vcmi misses its rows at both ends (0.436 and 0.432 V). Holding ±20 mV over process needs a level whose zero-temperature-coefficient point does not follow the threshold, or a trim.

Three designs of the levels were tried against the process spread, each with the kit's corner models on the schematic:

1. An NMOS diode under a resistor, long or short, in strong or weak inversion. The level is flat over temperature only near 0.40 V, and it moves 60 to 80 mV from ss to ff.
2. A short PMOS diode in its own n-well under a resistor, the present vcmo. It is flat near 0.50 to 0.55 V, and it moves about 80 mV from ss to ff.
3. The difference of a weak-inversion and a strong-inversion gate voltage, which cancels the threshold. It is flat over process, but the level it gives is negative, and no such stack that lifts it to 0.40 or 0.55 V fits under 1.08 V.

These three designs left bias_vcmo_hot, bias_vcmi_cold and bias_vcmi_hot open, and led to the fourth below.

Junction reference
------------------

The levels now come from a forward-biased junction instead of a MOS threshold. Mj is an sg13_lv_pmos whose gate, source and drain are joined, with its n-well on vssa, so its channel is off and its source and drain junctions carry the current as the emitter-base junction of the vertical PNP that the well forms with the substrate. The kit's corners move the MOS thresholds but leave the junction alone: at 1 uA a 10/1 um device gives 0.817, 0.728 and 0.565 V at -40, 27 and 105 C, the same within 2 mV at tt, ss and ff.

Mp5 (8/6 um, four times Mp3) feeds Mj with about 2 uA of the core current. Each level is the tap of a divider from the junction to vssa, into which a PMOS copy of 0.5 uA is also fed:

.. math::

   V = \frac{R_b}{R_a + R_b} V_J + I \frac{R_a R_b}{R_a + R_b}

.. list-table::
   :header-rows: 1

   * - Level
     - Ra (junction to tap)
     - Rb (tap to vssa)
     - Fraction of VJ
     - Resistance of the tap
   * - vcmi
     - R1, 750 k (sixteen 92.6 um segments)
     - R3, 424 k (nine 90.4 um segments)
     - 0.36
     - 271 k
   * - vcmo
     - R2, 752 k (sixteen 92.8 um segments)
     - R4, 716 k (sixteen 88.2 um segments)
     - 0.49
     - 367 k

The core current is I·Rs = n·VT·ln 8 in weak inversion, so the second term is PTAT and, as a ratio of rppd resistors, holds over process and resistor corner. The first term falls with temperature, so the two cancel near the fraction of the junction's extrapolated zero-temperature voltage that the divider takes. Mj's forward voltage is curved in the kit's model (-1.0 mV/K from -40 to -5 C and -2.2 mV/K from 65 to 105 C at a constant 1 uA), which leaves a bow of about 10 mV, highest near 27 C. Mp5's 2 uA keeps Mj conducting at -40 C, where both dividers draw most from it. The first cut, with 1 uA copies into dividers of half these values, held the levels as well, but it drew 28.2 uA at the fast corner against the bias budget of 25 uA. The price is area: the four dividers hold 57 rppd segments of about 91 um, and ``make area`` estimates the bias at 39,772 um² with Cj (below) against 19,758 um² before, from the device footprints scaled by the drawn integrator1's ratio.

DC operating points of the schematic, with the kit's corner models, at 1.08 and 1.32 V and at -40, 27 and 105 C. The crossed rows put the passives of one corner under the transistors of the other.

.. list-table::
   :header-rows: 1

   * - Transistors, passives
     - vcmi
     - vcmo
   * - tt, typical
     - 0.397 to 0.406 V
     - 0.545 to 0.559 V
   * - ss, wcs
     - 0.391 to 0.402 V
     - 0.537 to 0.553 V
   * - ff, bcs
     - 0.401 to 0.411 V
     - 0.551 to 0.566 V
   * - ss, bcs
     - 0.397 to 0.409 V
     - 0.546 to 0.562 V
   * - ff, wcs
     - 0.394 to 0.405 V
     - 0.542 to 0.556 V

Over all thirty points vcmi lies within 12 mV of 0.40 V and vcmo within 16 mV of 0.55 V.

From `signoff sim` of wake_pd, ota1_loop, ota1_cm_step, ota2_loop, wake_ramp and pd_current on the schematic bias (the circuit of commit 22d0756, integrator1 extracted where a bench holds it):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - slow at 105 C
     - fast
   * - vcmi
     - 0.405 V
     - 0.393 V
     - 0.391 V
     - 0.406 V
   * - vcmo
     - 0.557 V
     - 0.540 V
     - 0.537 V
     - 0.558 V
   * - ib1
     - 5.14 uA
     - 3.45 uA
     - 5.80 uA
     - 7.64 uA
   * - Bias supply with both OTA currents (bias_ua)
     - 16.1 uA
     - 10.9 uA
     - 18.0 uA
     - 23.8 uA
   * - Wake-up from pd to 2% (settle_us)
     - 3.92 us
     - 4.55 us
     - 4.93 us
     - 3.56 us

Before the change bias_ua was 15.0, 10.2 and 22.2 uA and the wake-up 3.01, 3.80 and 2.70 us at tt, slow and fast. The wake-up is longer because the levels now settle into the same capacitors through 271 k and 367 k, where the old ones saw 164 k and 88 k in series with a diode. The power-down current at the fast corner is 0.710 uA, as before. The rows bias_vcmo_cold, bias_vcmo_hot, bias_vcmi_cold and bias_vcmi_hot are met, and ota1's gain at its output extremes is 70.4 dB at ss, 1.08 V, 105 C and 68.7 dB at ff, 1.08 V, 105 C.

Junction node and the slow conversion
-------------------------------------

In the first whole ``.ci/run`` with the junction reference (commit 241ee71) the conversion at the slow corner and 0 stopped with "timestep too small" at 14.98 us, in period 4 of the first half, and the log named no node. The other eight conversions at tt, slow and fast gave exact codes. The same deck, stopped at 15.5 us, stopped at the same point when run again. With a 0.6 pF cap_cmim (Cj, 20 by 20 um) from vjunction to vssa it ran past it. Before Cj, vjunction had only the junction capacitance of Mj and Mp5's drain, a few femtofarads behind the diode's small-signal resistance of roughly 15 kΩ by estimate, a pole far faster than any time step of the conversion. Cj moves the slow wake-up from 4.55 to 4.81 us and leaves the levels unchanged. As with the earlier stops of this kind (Conversion stops at the slow corner), the run passing its old stopping point shows that this stop is gone for this circuit, not that every other trajectory is safe, and convert still fails on any "timestep too small".

With vcmo 20 mV higher at tt, one mismatch sample of ota1_loop first stopped in the check of its output extremes. The cause was the bench, not the headroom (see ota1's extremes and the mismatch offset).

At ff, 1.08 V and 105 C, over the first period of a conversion (a partial transient of convert's deck to 14 us), vcmi dips 46 mV when integrator1's reset opens, against 52 mV with the old levels, and ota1's input common mode sits 21 to 34 mV below vcmi in both.

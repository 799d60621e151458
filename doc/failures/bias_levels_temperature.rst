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

Open
----

The drift over temperature is gone, but the spread over process is not. The diode's threshold moves by 60 to 80 mV from ss to ff at the same temperature, and every temperature-flat level built from a MOS diode carries that shift. vcmo therefore sits about 40 mV high at ss and 45 mV low at ff, and vcmi about 35 mV high and low. At the slow corner, where the rows are judged, vcmo meets its row at -40 C (0.568 V) and misses it by 7 mV at 105 C (0.577 V), and vcmi misses its rows at both ends (0.436 and 0.432 V). Holding ±20 mV over process needs a level whose zero-temperature-coefficient point does not follow the threshold, or a trim.

Three designs of the levels were tried against the process spread, each with the kit's corner models on the schematic:

1. An NMOS diode under a resistor, long or short, in strong or weak inversion. The level is flat over temperature only near 0.40 V, and it moves 60 to 80 mV from ss to ff.
2. A short PMOS diode in its own n-well under a resistor, the present vcmo. It is flat near 0.50 to 0.55 V, and it moves about 80 mV from ss to ff.
3. The difference of a weak-inversion and a strong-inversion gate voltage, which cancels the threshold. It is flat over process, but the level it gives is negative, and no such stack that lifts it to 0.40 or 0.55 V fits under 1.08 V.

So bias_vcmo_hot, bias_vcmi_cold and bias_vcmi_hot stay open in ``signoff/pending``.

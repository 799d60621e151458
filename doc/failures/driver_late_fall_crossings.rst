Late fall of the phase-line driver outside its window at the crossed corners
=============================================================================

clock_dead gave a late fall of 2.18 ns at ss, 1.08 V, 105 C and 0.90 ns at ff, 1.32 V, -40 C, against the window of 1 to 2 ns of clock_late_fall. The other three crossings stayed inside it, with 1.51 ns at ff, 1.08 V, 105 C, 1.82 ns at ss with bcs passives and 1.13 ns at ff with wcs passives (signoff sim, crossings configuration, schematic).

Cause. The late fall is set by the weak 0.47/0.5 um PMOS Mkp that pulls lb up, so it follows the drive of one transistor alone. Between the slowest crossing (ss, low supply, hot) and the fastest (ff, high supply, cold) that drive changes by a factor of 2.4, while the window allows a factor of 2.

An rppd in the pull-up of lb had been tried before and dropped, because its late fall also spread too far (see Late fall of the phase-line driver spread across corners). That spread did not come from the resistor. With the 2/0.13 um and 2/0.18 um inverter from lb to l, l fell 1.1 ns after lb crossed half the supply at the slow corner and 0.1 ns after it at the fast corner. At ss, -40 C and 1.08 V the NMOS threshold is about half the supply, so the inverter switches late on the slow lb ramp and its small overdrive discharges the 60 fF of l slowly.

A mend was simulated and is not in the driver. Rk, an rppd of 25 kOhm (0.5 by 24 um, one bend), lay between a plain 1/0.18 um PMOS switch and lb, so the rise of lb rested on Rk and the lb load. The inverter from lb to l was widened to 4/0.13 um and 8/0.18 um. The wide devices let l follow lb closely, and the PMOS at twice the NMOS width lifts the switch point at the ff corners, where the NMOS threshold is low, which evens out the late fall between ss and ff. The driver kept its nine MOSFETs and its two stages a line, and it gained one rppd.

Figures of the present driver and of the mend (clock_dead, schematic). The corners come from the sign-off configuration and the crossings from the crossed-corner configuration, one signoff sim each.

.. list-table::
   :header-rows: 1

   * - Corner
     - Dead time
     - Dead time, mend
     - Late fall
     - Late fall, mend
     - Supply current, mend
   * - tt
     - 4.66 ns
     - 4.59 ns
     - 1.37 ns
     - 1.45 ns
     - 0.94 uA
   * - slow
     - 6.67 ns
     - 6.63 ns
     - 1.82 ns
     - 1.75 ns
     - 0.65 uA
   * - fast
     - 3.58 ns
     - 3.50 ns
     - 1.12 ns
     - 1.27 ns
     - 1.82 uA
   * - ss, 1.08 V, 105 C
     - 6.13 ns
     - 6.06 ns
     - 2.18 ns
     - 1.55 ns
     - 0.75 uA
   * - ff, 1.32 V, -40 C
     - 3.64 ns
     - 3.57 ns
     - 0.90 ns
     - 1.34 ns
     - 1.31 uA
   * - ff, 1.08 V, 105 C
     - 4.09 ns
     - 4.02 ns
     - 1.51 ns
     - 1.27 ns
     - 1.07 uA
   * - ss, 1.08 V, -40 C, bcs passives
     - 5.43 ns
     - 5.40 ns
     - 1.82 ns
     - 1.40 ns
     - 0.65 uA
   * - ff, 1.32 V, 105 C, wcs passives
     - 4.46 ns
     - 4.35 ns
     - 1.13 ns
     - 1.58 ns
     - 2.07 uA

With the mend the late fall runs from 1.27 to 1.75 ns, which leaves 0.27 ns to the lower limit and 0.25 ns to the upper one. The slow corner gives the longest late fall, because the rppd has its wcs sheet resistance there and the inverter switches latest.

The wider inverter leaks more while the macro is powered down, because in every line with a low input the 8 um PMOS is off and leaks into l, which Mln holds low. With the mend pd_current at the fast corner rose from 0.65 to 0.89 uA and pd_current_split from 0.68 to 0.93 uA, against 2 uA. wake_pd at tt settled in 2.93 us, as before.

The mend moved a code, which is why it is not in the driver. convert on the schematics at tt and +0.5 VR gave code 1023 (err_lsb 1, model_lsb 1) with the mend and 1024 (err_lsb 0, model_lsb 0) with the present driver, both on the same analog top. At the slow corner and -0.75 VR the mend kept code -1536 (err_lsb 0, model_lsb 0). The active current at tt rose from 85.1 to 88.4 uA. The shift is within codes_typical, but it leaves model_agreement at its limit, and its source in the switch timing is not found yet.

Both drivers give a shorter late fall on lines that drive less than the 60 fF of the testbench. With 25 fF on every output the clock_dead deck gives 0.73, 0.94 and 0.63 ns at tt, slow and fast for the present driver and 0.95, 1.12 and 0.84 ns for the mend.

The mend was the first attempt on the two crossings, and the plain driver was left unchanged.

The second and third attempts are the two parts of the interlocked driver clock_driver_lock, which now drives the nine lines whose late output reaches a switch (Phase-line order lost under skew). clock_dead measures that driver since commit 8a786c0.

The second attempt makes l fall from the actual fall of e, with Mkp gated by e and widened to 0.75/0.5 um. A signoff sim of clock_dead on commit 8a786c0 (schematic) gave 2.24 ns at ss, 1.08 V, 105 C and 0.94 ns at ff, 1.32 V, -40 C, against 2.18 and 0.90 ns before, and 1.43, 1.98 and 1.11 ns at tt, slow and fast. The late fall is still set by the drive of one weak PMOS, so its spread between the two crossings stays at a factor of 2.4, and starting it from e adds the fall of e, which is longest at ss.

The third attempt is the interlock itself. A line that follows another rises only after the late output of the line before has fallen, so the order that the window stood for no longer rests on the late fall. With 0.5 ns of skew between the input edges the margin from a late fall to the next rise is 5.52 ns at ss, 1.08 V, 105 C and 3.28 ns at ff, 1.32 V, -40 C (clock_order_margin, at least 2 ns). The late fall itself is unchanged by the interlock, so clock_late_fall still misses at both crossings.

Both crossings stand as misses in the record of the crossed-corner runs after three attempts.

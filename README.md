# snipe-tally

snipe-tally is a 12-bit second-order incremental ADC hard macro on IHP SG13G2 for the vital-sign channel of a wearable patch chip. Its main figure is absolute DC accuracy without trim. Each conversion integrates the input for 74 periods, then inverts the second integrator and integrates minus the input for 74 more, so the offset and the switch charge injection of both integrators cancel inside the conversion. The input and the reference share one sampling capacitor, so the gain rests on no capacitor ratio. The macro powers down between samples and wakes into a known state.

## Block diagram

```
              ┌──────────────┐  v1   ┌──────────────┐  v2
 inp, inn ───►│ integrator1  ├───┬──►│ integrator2  ├───┐
 refp, refn ─►│ ota1, α1=0.5 │   │   │ ota2, α2=0.5 │   │
              └──────▲───────┘   │   └──────▲───────┘   │
                     │           ▼          │           ▼
                     │     comparator a ────┼─► a   comparator b ─► b
                     │                      │
              ┌──────┴──────────────────────┴──┐
              │ clock_driver (one a line)      │
              └──────────────▲─────────────────┘
                             │ phase lines
              ┌──────────────┴─────────────────┐
 clk, pd ────►│ sequencer              ◄─ a, b ├───► code[12:0], done
 start ──────►│                        ◄─ ready│
              └────────────────────────────────┘
 bias (pd): vcmi, vcmo, the OTA bias currents, and ready, which holds the
            sequencer in reset until the bias runs
```

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every figure of the macro with its source. integrator1, with ota1 inside it, is drawn and extracted (capacitance only), and every bench that holds it simulates the extracted cell. The other analog blocks are simulated from their transistor schematics with estimated wire loads. The loop benches of both OTAs and the reference-transfer benches of both integrators, and with them the model's gains and capacitor ratios, take ib, vcmi and vcmo from the bias cell at the same corner. The Source column says where each figure comes from: extracted (a bench that holds the extracted integrator1), schematic (schematic blocks only), model (the real-number model with its parameters from block simulations at the same corner), RTL, or routed (the sequencer after the flow, with its extracted parasitics). The transistor, model and sequencer figures are from one whole run of `.ci/run` on a clean clone of commit eb12384, whose circuit is the present one, with an empty HOME (see Sign-off for its verdict). The model's figures at the two crossings come from `signoff sim` of the model bench on the same circuit (commit c714b8d), and integrator1_alpha comes from the integrator1 sign-off of the same run. The report calls a row "met on the schematic" whenever any block of the run is still a schematic. The Crossing column holds the rows judged at ss, 1.08 V, 105 C (sh) and ff, 1.08 V, 105 C (fl).

| Row | Limit | tt | slow | fast | Crossing | Source |
|---|---|---|---|---|---|---|
| Code error at −0.75 VR, 0, +0.5 VR (codes_typical, codes_corners) | 2 LSB at tt, 3 LSB at every corner | 0, 0, 0 LSB | 0, 0, 1 LSB (1023 at +0.5 VR) | 0, 0, 0 LSB | | extracted |
| Code error at −0.75 VR at sh and +0.5 VR at fl (codes_slow_hot, codes_fast_low_supply) | 3 LSB | | | | 0 LSB at sh (−1536) and at fl (1024) | extracted |
| Model code against the transistor code (model_agreement and its two crossing rows) | at most 1 LSB | 0, 0, 0 LSB | 0, 0, 1 LSB | 0, 0, 0 LSB | 0 LSB at sh and fl | model against extracted |
| Code error at 0 over five mismatch samples (codes_mismatch) | 3 LSB | 0 LSB in every sample | | | | extracted |
| Active analog current (active_current) | 220 uA at tt | 79.7 uA | 53.1 uA | 120.6 uA | 86.8 uA at sh, 113.5 uA at fl | extracted |
| ota1 DC gain (ota1_dc_gain, ota1_dc_gain_fast_low_supply) | at least 60 dB | 77.5 dB | 78.6 dB | 75.2 dB | 73.7 dB at fl | extracted |
| ota1 DC gain with its outputs 0.22 V each side of the bias's common mode (ota1_swing_gain and its two crossing rows) | at least 60 dB | 76.8 dB | 77.3 dB | 74.0 dB | 70.4 dB at sh, 68.8 dB at fl | extracted |
| ota1 loop phase margin (ota1_phase_margin) | at least 55° | 81.4° | 82.9° | 80.3° | | extracted |
| ota1 loop unity gain (printed by ota1_loop, no row) | plan: 25 to 35 MHz at tt | 18.1 MHz | 15.9 MHz | 20.7 MHz | | extracted |
| ota1 booster phase margin (ota1_booster_phase_margin) | at least 55° | 72.6° | 72.7° | 72.2° | | extracted |
| ota1 mismatch, five samples at tt: gain, loop and booster margin | 60 dB, 55°, 55° | 77.1 dB, 81.3°, 71.6° worst | | | | extracted |
| ota1 CMFB settling to 1 mV (ota1_cmfb_settling) | at most 5 us | 3.69 us | 3.69 us | 3.69 us | | extracted |
| integrator1 reference transfer on the bias cell (integrator1_alpha, signoff/integrator1.toml) | 0.495 to 0.505 | 0.50082 | 0.50139 | 0.50077 | | extracted |
| ota2 loop phase margin (ota2_phase_margin and its two crossing rows) | at least 55° | 85.3° | 85.2° | 84.9° | 84.9° at ss 105 C, 85.4° at ff −40 C | schematic |
| vcmo from the bias (bias_vcmo_cold, bias_vcmo_hot) | 0.53 to 0.57 V at ss, 1.08 V | 0.557 V | 0.540 V | 0.558 V | 0.537 V at sh | schematic |
| vcmi from the bias (bias_vcmi_cold, bias_vcmi_hot) | 0.38 to 0.42 V at ss, 1.08 V | 0.405 V | 0.393 V | 0.406 V | 0.391 V at sh | schematic |
| Bias wake-up after pd release (wake_from_power_down) | at most 10 us | 4.03 us | 4.81 us | 3.61 us | 5.01 us at sh | schematic |
| Bias wake-up after pd release, five mismatch samples at tt | at most 10 us | 4.04 us worst | | | | schematic |
| Bias wake-up after the supply ramp (wake_from_supply_ramp) | at most 10 us | 0 us | 0 us | 1.07 us | | schematic |
| Power-down current (power_down_current) | at most 2 uA | 0.015 uA | 0.0016 uA | 0.72 uA | | extracted |
| Power-down current, vddd 50 mV below vdda (power_down_current_split_supply) | at most 2 uA | | | 0.74 uA | | extracted |
| Input-referred thermal noise, .noise estimate (input_noise, stretch) | at most 0.5 LSB rms | 0.25 | 0.21 | 0.33 | | extracted |
| Comparator decision at 1 mV (comparator_decision) | at most 20 ns | 0.70 ns | 1.41 ns | 0.49 ns | | schematic |
| Phase-line dead time (clock_dead_time) | 2 to 8 ns | 4.33 ns | 6.31 ns | 3.29 ns | 5.78 ns at sh, 3.79 ns at fl | schematic |
| Dead time of the plain driver, lines that use only e and eb (clock_dead_time_plain) | 2 to 8 ns | 4.66 ns | 6.67 ns | 3.58 ns | | schematic |
| Phase-line late fall (clock_late_fall) | 1 to 2 ns | 1.43 ns | 1.98 ns | 1.11 ns | 2.24 ns at sh, 1.53 ns at fl (not judged there) | schematic |
| Late fall to the next interlocked rise, 0.5 ns of input skew (clock_order_margin) | at least 2 ns | 4.21 ns | 6.08 ns | 3.22 ns | 5.52 ns at sh, 3.66 ns at fl | schematic |
| Model INL over 513 inputs, OTA offset at three sigma (model_inl) | at most 1 LSB | 0.45 LSB | 0.45 LSB | 0.46 LSB | 0.50 LSB at sh, 0.49 LSB at fl (c714b8d) | model |
| Sequencer unknown outputs after reset (logic_reset) | 0 | 0 | | | | RTL (Icarus) |
| Sequencer bench around the model and exhaustive scaler test, failed checks (logic_bench) | 0 | 0 | | | | RTL (Icarus) |
| Routed sequencer worst slack, 5% derate (flow_slack_slow, flow_slack_fast) | at least 0 ns | | 0.293 ns | 0.124 ns | | routed |
| Routed sequencer detailed-route violations (flow_violations) | 0 | 0 | | | | routed |
| Routed sequencer cells, fill excluded (flow_cells) | at most 1,200 | 1,014 | | | | routed |
| Routed sequencer core area (flow_core_area) | at most 21,025 um² | 20,822 um² | | | | routed |

The three phase-line rows come from `signoff sim` of clock_dead on commit 8a786c0, on the interlocked driver that the nine lines with a late output use. Each of those lines rises only after the late output of the line before it has fallen, so tr1 and tr2 wait for the sampling and reference lines and the sampling lines wait for tr1 and tr2 (`doc/failures/phase_order_skew.rst`). At ff, 1.32 V, −40 C the late fall is 0.94 ns and the order margin 3.28 ns.

vcmo and vcmi are each a fraction of a forward-biased junction's voltage plus the PTAT core current in rppd, so no MOS threshold enters them. In DC operating points of the schematic over every process, supply and temperature of the range, passives crossed too, vcmi stays within 12 mV of 0.40 V and vcmo within 16 mV of 0.55 V. ota1 is sized for the bias current at 105 C. `doc/failures/bias_levels_temperature.rst` and `doc/failures/ota1_swing_headroom.rst` give the figures and the designs that were tried.

The drawn integrator1 is 149.6 by 94.7 um (14,162 um²), and its extraction adds 1,120 fF of wiring and plate-to-substrate capacitance in all (signoff run of signoff/integrator1.toml in the same `.ci/run`). The cell passes the kit's KLayout DRC with no errors and matches its schematic in LVS, and the planted layout fault (one Ci1p unit's bottom plate joined to c1n) makes LVS fail. Each summing-node lane is shielded with vssa, so every extracted coupling from a summing node to a net of the other side matches its mirror within 1 fF, which a test of the extraction checks. The capacitor array is the plan's 4 by 4 common-centroid array and the input pair is interdigitated, but ota1's current sources, cascodes and boosters are drawn as pairs mirrored about the horizontal axis rather than side by side or interleaved, so a vertical gradient reaches them as an offset, which the two halves of each conversion cancel. ota1's loop unity gain lies below the plan's 25 to 35 MHz because of the extracted load on its summing nodes and outputs, and the transfer still settles within its window (`doc/failures/ota1_loop_bandwidth_extracted.rst`).

![integrator1](doc/integrator1_layout.png)

`doc/crossings.rst` holds each block's shortest testbench at five crossings of the specification's ranges and nine whole conversions at 1.08 V and 105 C (tt, ss and ff at −0.75 VR, 0 and +0.5 VR), generated by `make crossings` on commit c714b8d with integrator1 extracted. Every one of the nine codes is exact (−1536, 0 and 1024) with model_lsb 0, against codes 5 to 6 LSB low (−1531 at ss, −1530 at tt and ff) at −0.75 VR at the same three points before the bias, ota1 and the scaler were reworked. The only misses are the phase-line late fall at two crossings (2.18 ns at ss, 1.08 V, 105 C and 0.90 ns at ff, 1.32 V, −40 C, against 1 to 2 ns). The interlocked driver gives 2.24 and 0.94 ns there (commit 8a786c0), and its interlock holds the order between the lines, which the window stood for, at every corner. A driver that met the window everywhere moved the code at tt and +0.5 VR by 1 LSB, so it was not kept, and the case stands in `signoff/pending`. At ff, 1.08 V, 105 C and −0.75 VR ota1's input common mode drifts to 45.5 mV below vcmi by period 72, against the 50 mV that convert allows, which `signoff/pending` also lists.

convert also runs the real-number model at the same input, with its parameters taken from block simulations at the same corner, and prints the difference as model_lsb. It prints each OTA's input and output common mode at the ends of slots 0, 1 and 3 of period 0, which span integrator1's reset release and first transfer, and its input common mode at phi2 of periods 0, 1 and 72 of both halves, and refuses a run whose input common mode strays more than 50 mV from vcmi. In the run on commit 92e2247 the worst was 41 mV for ota2 at the fast corner and 34 mV for ota1 at fl (`doc/failures/ota_input_common_mode_hot.rst`). One convert run took 37 to 45 minutes of wall time with eight runs side by side in that run, its model runs included. A driver without its unused late inverter on the ten lines that use only e and eb saved about 9% of a conversion's CPU time, but the conversion at slow and -0.75 VR then stopped with "timestep too small", so it was taken out again (Early-only drivers stop the slow conversion).

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda, vssa | supply | analog supply, 1.08 to 1.32 V |
| vddd, vssd | supply | logic supply, from the same source as vdda and at most 50 mV from it, because the phase lines enter the clock drivers without level shifters |
| inp, inn | analog input | differential input within ±0.8 VR, common mode 0.6 V ± 0.1 V |
| refp, refn | analog input | reference VR = refp − refn = 0.4 V at 0.6 V common mode |
| clk | input | 16 MHz, 50% duty |
| pd | input | power-down, active high, asynchronous |
| start | input | a rising edge starts a conversion |
| code[12:0] | output | two's complement, one LSB is 2 VR / 4096 (195 uV), valid while done is high |
| done | output | rises with a new code, falls at the next start or at pd |

After pd falls, or after the supplies ramp up with pd low, the bias raises ready and the sequencer waits 160 clocks (10 us). Give start at least 3 us after the pd release. A start given during the wait is held until the wait ends, and one given during the reset is ignored. A conversion takes 148 periods of 500 ns and two slots of the clock for the residue, and the code is then scaled in twelve clocks, one division step a clock. done therefore rises 1,201 clocks (75.06 us) after the clock edge that samples the start. The sequencer acts on a start two clocks after the edge that samples it. It ignores the start if a conversion, its residue or its scaling is still running at that moment, and otherwise begins a new conversion, which clears done three clocks after the sampling edge. A start sampled up to two clocks before done rises is therefore ignored, but one sampled on the clock edge just before done rises begins a new conversion and leaves done high for only two clocks. Give each start after done has risen. Expect a valid code only once the supply has been in range for 10 us.

## Getting started

The project needs these tools on the PATH: ngspice 45 with d_cosim, xschem, Verilator, Icarus Verilog, KLayout, Magic, Netgen, Python 3, GNU make, and `signoff`, the project's sign-off command. The IHP SG13G2 PDK must lie under `$PDK_ROOT` (default `/opt/pdk`).

Run one conversion at the typical corner and print its code (vin = +0.5 VR, about 25 minutes on one core):

    make convert

Run the tests of the project's own code:

    make test

Both commands build what they need first: the leaf netlists from the xschem schematics, the sequencer for ngspice's d_cosim from its SystemVerilog, and the drawn integrator1, which `make test` also extracts.

## Sign-off

`signoff run signoff/snipe_tally.toml` runs every bench at the typical, slow and fast corners, with fixed-seed mismatch runs for the code at zero input, ota1's loop and the bias wake-up, and holds each figure to the specification. `signoff run signoff/integrator1.toml` checks the drawn integrator1: DRC with the kit's KLayout deck, LVS with Magic and Netgen, capacitance extraction, its planted layout fault, and one reference transfer of the extracted cell at every corner. The last line of each is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason. `.ci/run` builds everything, draws and extracts integrator1, runs the tests and both sign-offs side by side, prints each log in turn, and prints the pending list. The whole `.ci/run` on a clean clone of commit eb12384 with an empty HOME, alone on eight cores, ended in SIGNOFF PASS for integrator1 and all five planted faults caught, with 44 of 46 snipe_tally rows met and took 114 minutes. The two rows that failed, ota1_dc_gain_fast_low_supply and ota1_swing_gain_fast_low_supply, had been given vddd = 1.08, which the ota1_loop deck never uses, so signoff refused them. They now set vdd = 1.08 alone, as before, and `signoff sim` of ota1_loop at fast and 1.08 V on commit dac1881 met both (73.7 and 68.8 dB). The whole `.ci/run` was not repeated on that commit. The items that `signoff/pending` lists (the late fall at two crossed corners, the integrator1 tie for ota1's input common mode, and the CI time) are not judged by the configurations, so the macro as a whole is not signed off.

The specification aims CI at 30 minutes, and this aim is not met. Nearly all of the time is the sixteen convert runs of about 25 to 30 minutes each, eight side by side, in two waves, with the short benches beside the second wave, the conversions of the project's own crossing rows last and the faults check of about 21 minutes after them. The run on eb12384 also held a conversion after 30 us more idle, which ran last and has since left CI. doc/simulation_cost.rst (Cost of a transistor conversion) records every lever that was tried, with its effect on the time points and on the integrator states.

The sign-off reports leave these out, and you should know it:

- At the slow corner the operating points of ota1_loop, ota1_cm_step, ota2_loop and pd_current, and of the model's int2_step and ota1 offset runs, come only from ngspice's transient fallback ("Transient op") after gmin and source stepping fail, as their logs in the run above show. The reports judge the figures without saying how the operating point was reached. convert itself refuses such a run, because the fallback would run its digital clock ahead.
- Antenna rules are not checked on the drawn integrator1.
- The integrator1 configuration simulates no mismatch. Mismatch runs only in the rows of snipe_tally.toml that ask for samples (the code at 0, ota1's loop and the bias wake-up).

Draw integrator1 and render its picture:

    make layout
    make picture

Draw the datasheet's plots (a conversion, the model and the bias wake-up at tt, side by side, about 40 minutes; matplotlib is installed from PyPI into a virtual environment under build/), and estimate the area of every analog block:

    make plots
    make area

Run one conversion beyond the input range, which convert refuses as a stuck stream:

    signoff sim signoff/snipe_tally.toml overrange --corner tt --samples 0 --at temp=27 --at vdd=1.2 --at vin_vr=1.2

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | one schematic and symbol for each leaf block: integrator1 (with ota1), integrator2 (with ota2), comparator, bias, clock_driver, clock_driver_lock and phase_hold |
| layout/ | the scripts that draw integrator1 and ota1 with the kit's PCells, and the picture renderer |
| spice/ | the analog top, `snipe_tally_analog.spice`, above the leaves, with the estimated wire loads |
| rtl/ | the conversion sequencer, its code scaler and its d_cosim wrapper |
| benches/ | ngspice decks, the conversion bench and the measurement code |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossed-corner runs, kept out of CI |
| tests/ | tests of the measurement code, and the planted faults |
| doc/ | the datasheet with its plots, the design review, the cost of a conversion, the crossed-corner record, the picture of integrator1 and the notes on design failures |

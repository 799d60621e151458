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

integrator1, with ota1 inside it, is drawn and extracted (capacitance only), and every bench that holds it simulates the extracted cell. The other analog blocks are simulated from their transistor schematics with estimated wire loads. The model INL comes from the real-number model with parameters from block simulations at the same corner on those netlists, the logic figures from the RTL in Icarus, and the flow figures from the routed sequencer with its extracted parasitics. Every figure in the table is from one whole run of `.ci/run` on a clean clone of commit e5ffcbb, which ended in SIGNOFF PASS for both configurations and took 53 minutes on eight cores. Its report calls a row "met on the schematic" whenever any block of the run is still a schematic; the run folders show the extracted integrator1 under convert, ota1_loop, ota1_cm_step, noise, model, pd_current and pd_current_split. The schematic column gives integrator1's own schematic figure for the rows that it decides, from `signoff sim --schematic` on the same commit at tt, slow and fast (the converter's codes on the schematic are from the whole run on commit 27e4b8d, before the 125 fF units and the ota1 bias change, and from one schematic conversion at tt and +0.5 VR on commit 1cf5eb1 with the 125 fF units, code 1024).

| Row | Limit | tt | slow | fast | integrator1 | Schematic (tt, slow, fast) |
|---|---|---|---|---|---|---|
| Code error at −0.75 VR, 0, +0.5 VR (codes_typical, codes_corners) | 2 LSB at tt, 3 LSB at every corner | 0, 0, 0 LSB | 0, 0, 0 LSB | 0, 0, 0 LSB | extracted | 0 LSB at every input and corner |
| Model code against the transistor code (model_agreement) | at most 1 LSB | 0, 0, 0 LSB | 0, 0, 0 LSB | 0, 0, 0 LSB | extracted | 0; 0; 0, 0, 1 LSB (commit 27e4b8d) |
| Code error at 0 over five mismatch samples (codes_mismatch) | 3 LSB | 0 LSB in every sample | | | extracted | 0 LSB in every sample |
| Active analog current (active_current) | 220 uA at tt | 86.2 uA | 57.5 uA | 130.4 uA | extracted | 85.2, 56.5, 129.1 uA (commit 27e4b8d) |
| ota1 DC gain (ota1_dc_gain) | at least 60 dB | 77.1 dB | 77.8 dB | 69.3 dB | extracted | 77.1, 77.8, 69.3 dB |
| ota1 DC gain at ff, 1.08 V, 105 C (ota1_dc_gain_fast_low_supply) | at least 60 dB | | | 67.1 dB | extracted | 67.1 dB |
| ota1 loop phase margin (ota1_phase_margin) | at least 55° | 84.9° | 86.4° | 82.8° | extracted | 82.8°, 85.5°, 79.6° |
| ota1 loop unity gain (printed by ota1_loop, no row) | plan: 25 to 35 MHz at tt | 18.2 MHz | 21.9 MHz | 14.9 MHz | extracted | 28.4, 33.6, 24.0 MHz |
| ota1 booster phase margin (ota1_booster_phase_margin) | at least 55° | 72.3° | 73.0° | 71.6° | extracted | 68.8°, 70.1°, 67.2° |
| ota1 mismatch, five samples at tt: gain, loop and booster margin | 60 dB, 55°, 55° | 77.0 dB, 84.9°, 71.4° worst | | | extracted | |
| ota1 CMFB settling to 1 mV (ota1_cmfb_settling) | at most 5 us | 3.19 us | 3.19 us | 2.69 us | extracted | 3.19, 3.19, 3.19 us |
| integrator1 reference transfer over the reference (integrator1_alpha, signoff/integrator1.toml) | 0.495 to 0.505 | 0.5033 | 0.5030 | 0.5035 | extracted | 0.4998 at tt |
| ota2 loop phase margin (ota2_phase_margin) | at least 55° | 87.3° | 87.1° | 87.4° | | |
| ota2 loop phase margin at ss, 1.08 V, 105 C and at ff, 1.32 V, −40 C | at least 55° | | 88.0° | 86.9° | | |
| Bias wake-up after pd release (wake_from_power_down) | at most 10 us | 2.93 us | 3.64 us | 2.71 us | | |
| Bias wake-up after pd release, five mismatch samples at tt | at most 10 us | 2.93 us worst | | | | |
| Bias wake-up after the supply ramp (wake_from_supply_ramp) | at most 10 us | 0 us | 0 us | 1.08 us | | |
| Power-down current (power_down_current) | at most 2 uA | 0.015 uA | 0.0012 uA | 0.65 uA | extracted | |
| Power-down current, vddd 50 mV below vdda (power_down_current_split_supply) | at most 2 uA | | | 0.67 uA | extracted | |
| Input-referred thermal noise, .noise estimate (input_noise, stretch) | at most 0.5 LSB rms | 0.28 | 0.23 | 0.37 | extracted | 0.30, 0.24, 0.40 |
| Comparator decision at 1 mV (comparator_decision) | at most 20 ns | 0.70 ns | 1.41 ns | 0.49 ns | | |
| Phase-line dead time (clock_dead_time) | 2 to 8 ns | 4.66 ns | 6.67 ns | 3.58 ns | | |
| Phase-line late fall (clock_late_fall) | 1 to 2 ns | 1.37 ns | 1.82 ns | 1.12 ns | | |
| Model INL over 513 inputs, OTA offset at three sigma (model_inl) | at most 1 LSB | 0.46 LSB | 0.45 LSB | 0.48 LSB | extracted | 0.48, 0.47, 0.50 LSB (commit 27e4b8d) |
| Sequencer unknown outputs after reset (logic_reset) | 0 | 0 | | | | |
| Sequencer bench around the model and exhaustive scaler test, failed checks (logic_bench) | 0 | 0 | | | | |
| Routed sequencer worst slack, 5% derate (flow_slack_slow, flow_slack_fast) | at least 0 ns | | 0.284 ns | 0.120 ns | | |
| Routed sequencer detailed-route violations (flow_violations) | 0 | 0 | | | | |

The drawn integrator1 is 147.6 by 94.7 um (13,973 um²) and its extraction adds 1,208 fF of wiring and plate-to-substrate capacitance in all (signoff run of signoff/integrator1.toml in the same `.ci/run`). About 65 fF of it lies on each summing node and about 100 fF on each output with its Ci1 plates, which lowers ota1's loop unity gain below the plan's budget; the transfer still settles within its window, and `doc/failures/ota1_loop_bandwidth_extracted.rst` gives the figures. The cell passes the kit's KLayout DRC with no errors and matches its schematic in LVS, and the planted layout fault (one Ci1p unit's bottom plate joined to c1n) makes LVS fail. The capacitor array is the plan's 4 by 4 common-centroid array and the input pair is interdigitated, but ota1's current sources, cascodes and boosters are drawn as pairs mirrored about the horizontal axis rather than side by side or interleaved, so a vertical gradient reaches them as an offset, which the two halves of each conversion cancel.

![integrator1](doc/integrator1_layout.png)

Each block's shortest testbench was also run once at five crossings of the specification's ranges (slow and hot, fast and cold, fast and hot at low supply, and both crossings of the passives against the transistors), with integrator1 extracted. `doc/crossings.rst` holds every figure; `make crossings` regenerates it. Two figures miss there: the phase-line late fall is 2.18 ns at ss, 1.08 V, 105 C and 0.90 ns at ff, 1.32 V, −40 C, against its 1 to 2 ns window. A driver that met the window everywhere moved the code at tt and +0.5 VR by 1 LSB, so it was not kept, and the case stands in `signoff/pending`.

convert also runs the real-number model at the same input, with its parameters taken from block simulations at the same corner, and prints the difference as model_lsb. In the run on commit e5ffcbb one convert run took about 25 minutes of wall time with eight runs side by side.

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

After pd falls, or after the supplies ramp up with pd low, the bias raises ready and the sequencer waits 160 clocks (10 us). Give start at least 3 us after the pd release. A start given during the wait is held until the wait ends, and one given during the reset or during a conversion is ignored. A conversion takes 148 periods of 500 ns and two slots of the clock, so done rises 74.1 us after the clock edge that starts it. Expect a valid code only once the supply has been in range for 10 us.

## Getting started

The project needs these tools on the PATH: ngspice 45 with d_cosim, xschem, Verilator, Icarus Verilog, KLayout, Magic, Netgen, Python 3, GNU make, and `signoff`, the project's sign-off command. The IHP SG13G2 PDK must lie under `$PDK_ROOT` (default `/opt/pdk`).

Run one conversion at the typical corner and print its code (vin = +0.5 VR, about 30 minutes on one core):

    make convert

Run the tests of the project's own code:

    make test

Both commands build what they need first: the leaf netlists from the xschem schematics and the sequencer for ngspice's d_cosim from its SystemVerilog.

## Sign-off

`signoff run signoff/snipe_tally.toml` runs every bench at the typical, slow and fast corners, with fixed-seed mismatch runs for the code at zero input, ota1's loop and the bias wake-up, and holds each figure to the specification. `signoff run signoff/integrator1.toml` checks the drawn integrator1: DRC with the kit's KLayout deck, LVS with Magic and Netgen, capacitance extraction, its planted layout fault, and one reference transfer of the extracted cell at every corner. The last line of each is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason. The run on commit e5ffcbb ended in SIGNOFF PASS for both, which covers only what the configurations name. The parts that `signoff/pending` lists (two planted faults, the datasheet, the late fall at two crossed corners, the model's capacitor ratios and settling from block transients, and the serial scaler) are not judged by them, so the macro as a whole is not signed off. `.ci/run` builds everything, draws and extracts integrator1, runs the tests and both sign-offs, and prints the pending list. The specification aims CI at 30 minutes; the whole `.ci/run` on commit e5ffcbb took 53 minutes on eight cores, most of it in the fourteen convert runs.

Draw integrator1 and render its picture:

    make layout
    make picture

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | one schematic and symbol for each leaf block: integrator1 (with ota1), integrator2 (with ota2), comparator, bias, clock_driver |
| layout/ | the scripts that draw integrator1 and ota1 with the kit's PCells, and the picture renderer |
| spice/ | the analog top, `snipe_tally_analog.spice`, above the leaves, with the estimated wire loads |
| rtl/ | the conversion sequencer, its code scaler and its d_cosim wrapper |
| benches/ | ngspice decks, the conversion bench and the measurement code |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossed-corner runs, kept out of CI |
| tests/ | tests of the measurement code, and the planted faults |
| doc/ | the design review, the crossed-corner record, the picture of integrator1 and the notes on design failures |

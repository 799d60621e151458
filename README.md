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

Every analog figure is from the transistor schematic, simulated with ngspice; no layout is extracted yet. The model INL comes from the real-number model with parameters from schematic block simulations at the same corner, the logic figures from the RTL in Icarus, and the flow figures from the routed sequencer with its extracted parasitics. Every figure is from one whole run of `.ci/run` (its `signoff run signoff/snipe_tally.toml`) on a clean clone of commit 27e4b8d.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| Code error at −0.75 VR, 0, +0.5 VR (codes_typical, codes_corners) | 2 LSB at tt, 3 LSB at every corner | 0, 0, 0 LSB | 0, 0, 0 LSB | 0, 0, 0 LSB | signoff run, convert |
| Model code against the transistor code at −0.75 VR, 0, +0.5 VR (model_agreement) | at most 1 LSB | 0, 0, 0 LSB | 0, 0, 0 LSB | 0, 0, 1 LSB | signoff run, convert |
| Code error at 0 over five mismatch samples (codes_mismatch) | 3 LSB | 0 LSB in every sample | | | signoff run, convert |
| Active analog current (active_current) | 220 uA at tt | 85.2 uA | 56.5 uA | 129.1 uA | signoff run, convert |
| ota1 DC gain (ota1_dc_gain) | at least 60 dB | 75.8 dB | 77.1 dB | 68.1 dB | signoff run, ota1_loop |
| ota1 loop phase margin (ota1_phase_margin) | at least 55° | 82.8° | 85.4° | 79.6° | signoff run, ota1_loop |
| ota1 booster phase margin (ota1_booster_phase_margin) | at least 55° | 68.8° | 70.1° | 67.1° | signoff run, ota1_loop |
| ota1 CMFB settling to 1 mV (ota1_cmfb_settling) | at most 5 us | 3.19 us | 3.19 us | 2.69 us | signoff run, ota1_cm_step |
| ota2 loop phase margin (ota2_phase_margin) | at least 55° | 87.3° | 87.0° | 87.4° | signoff run, ota2_loop |
| Bias wake-up after pd release (wake_from_power_down) | at most 10 us | 2.93 us | 3.64 us | 2.71 us | signoff run, wake_pd |
| Bias wake-up after the supply ramp (wake_from_supply_ramp) | at most 10 us | 0 us | 0 us | 1.08 us | signoff run, wake_ramp |
| Power-down current (power_down_current) | at most 2 uA | 0.016 uA | 0.0012 uA | 0.65 uA | signoff run, pd_current |
| Power-down current, vddd 50 mV below vdda (power_down_current_split_supply) | at most 2 uA | | | 0.68 uA | signoff run, pd_current_split |
| Input-referred thermal noise, .noise estimate (input_noise, stretch) | at most 0.5 LSB rms | 0.30 | 0.24 | 0.40 | signoff run, noise |
| Comparator decision at 1 mV (comparator_decision) | at most 20 ns | 0.70 ns | 1.41 ns | 0.49 ns | signoff run, comparator_decide |
| Phase-line dead time (clock_dead_time) | 2 to 8 ns | 4.66 ns | 6.67 ns | 3.58 ns | signoff run, clock_dead |
| Phase-line late fall (clock_late_fall) | 1 to 2 ns | 1.37 ns | 1.82 ns | 1.12 ns | signoff run, clock_dead |
| Model INL over 513 inputs, OTA offset at three sigma (model_inl) | at most 1 LSB | 0.48 LSB | 0.47 LSB | 0.50 LSB | signoff run, model |
| Sequencer unknown outputs after reset (logic_reset) | 0 | 0 | | | signoff run, logic, RTL |
| Sequencer bench around the model, failed checks (logic_bench) | 0 | 0 | | | signoff run, logic, RTL and model |
| Routed sequencer worst slack, 5% derate (flow_slack_slow, flow_slack_fast) | at least 0 ns | | 0.284 ns | 0.120 ns | signoff run, flow |
| Routed sequencer detailed-route violations (flow_violations) | 0 | 0 | | | signoff run, flow |

For ota1_loop and ota1_cm_step the run notes that the operating point "converged only by ngspice's transient fallback, so a node may float or be unsettled". Their ngspice logs of that run show the operating point found by ngspice's dynamic gmin stepping before the transient, ota1_loop copies the levels that only capacitors hold from its transient into its operating point, prints the input and output common modes and fails when either is more than 20 mV off its target, and ota1_cm_step fails when its output common mode ends more than 20 mV from vcmo.

convert also runs the real-number model at the same input, with its parameters taken from block simulations at the same corner, and prints the difference as model_lsb. In that run one convert run took 18 to 20 minutes of wall time at each corner, with eight runs side by side on eight cores.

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

The project needs these tools on the PATH: ngspice 45 with d_cosim, xschem, Verilator, Python 3, GNU make, and `signoff`, the project's sign-off command. The IHP SG13G2 PDK must lie under `$PDK_ROOT` (default `/opt/pdk`).

Run one conversion at the typical corner and print its code (vin = +0.5 VR, about 30 minutes on one core):

    make convert

Run the tests of the project's own code:

    make test

Both commands build what they need first: the leaf netlists from the xschem schematics and the sequencer for ngspice's d_cosim from its SystemVerilog.

## Sign-off

`signoff run signoff/snipe_tally.toml` runs every bench at the typical, slow and fast corners, with a fixed-seed mismatch run for the code at zero input, and holds each figure to the specification. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason. The run on commit 27e4b8d ended in SIGNOFF PASS, which covers only what the configuration names: every row of the locked limits, the lock itself and the one planted fault. The parts of the specification that `signoff/pending` lists as not built yet (the drawn and extracted integrator1, the other planted faults, the datasheet and the crossed-corner runs) are not judged by it, so the macro as a whole is not signed off. `.ci/run` builds everything, runs the tests and the whole sign-off, and prints the pending list. The specification aims CI at 30 minutes; the whole `.ci/run` on commit 27e4b8d took 41 minutes on eight cores, most of it in the fourteen convert runs.

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | one schematic and symbol for each leaf block: integrator1 (with ota1), integrator2 (with ota2), comparator, bias, clock_driver |
| spice/ | the analog top, `snipe_tally_analog.spice`, above the leaves, with the estimated wire loads |
| rtl/ | the conversion sequencer and its d_cosim wrapper |
| benches/ | ngspice decks, the conversion bench and the measurement code |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code, and the planted faults |
| doc/ | the design review and the notes on design failures |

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

Every figure below is from the transistor schematic (no layout is extracted yet), simulated with ngspice by the run named in its row. Rows that are not met yet, and parts that are not built yet, are listed in `signoff/pending`, which CI prints.

RESULTS_TABLE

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

Run one conversion at the typical corner and print its code (vin = +0.5 VR, about 25 minutes on one core):

    make convert

Run the tests of the project's own code:

    make test

Both commands build what they need first: the leaf netlists from the xschem schematics and the sequencer for ngspice's d_cosim from its SystemVerilog.

## Sign-off

`signoff run signoff/snipe_tally.toml` runs every bench at the typical, slow and fast corners, with a fixed-seed mismatch run for the code at zero input, and holds each figure to the specification. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason. `.ci/run` builds everything, runs the tests and the whole sign-off, and prints the pending list.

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

# Real-number model

The chip-level model is the conversion sequencer (rtl/sequencer.sv) driving snipe_tally_model.sv, a real-number model of the two integrators and the two comparators. The sequencer's phase lines move charge in the model exactly as they switch the transistor circuit, and the model returns the comparator bits a and b to the sequencer, so every code comes from the real logic.

Each integrator keeps its differential output voltage. A charge transfer from Cs into Ci conserves the charge at the summing node, whose voltage is the OTA's input offset less the output over the OTA gain:

v' = (α (x + vos) + v (1 + 1/A)) / (1 + (1 + α)/A)

with α = Cs/Ci and x the voltage that Cs sampled (±vin, ±VR or v1). The output then falls short of v' by exp(−2π fu T) of the step, for a loop unity gain fu and a transfer window T. A reset leaves v = vos / (1 + 1/A), and the exchange of Ci2 at the start of the second half gives v2' = −v2 + 2 vos / (1 + 1/A). The comparators decide on the rising edge of the strobe against their own offsets.

## Parameters

| Parameter | Unit | Source at each corner |
|---|---|---|
| VR | V | reference, 0.4 |
| ALPHA1, ALPHA2 | | Cs over Ci from the int1_step and int2_step decks: one reference transfer each way on the integrator's transistors, with ib, vcmi and vcmo from the bias cell and the phases through 200 Ω with 1 ns edges, solved with the gain and settling terms so that the model lands on the simulated output |
| GAIN1, GAIN2 | V/V | OTA gain near 1 kHz from the ota1_loop and ota2_loop decks, whose ib, vcmi and vcmo come from the bias cell at the same corner, with the outputs at their common mode |
| UNITY1, UNITY2 | Hz | loop unity-gain frequency from the same decks |
| TRANSFER | s | two slots less the phase-line driver's dead time plus its early line's fall delay, from the clock_dead deck |
| OFFSET1 | V | three sigma of ota1's input offset over seeds 1 to 8 of the kit's mismatch models |
| OFFSET2, OFFSET_A, OFFSET_B | V | 0; they cancel between the halves or only shift the residue |

The settling leaves exp(−2π UNITY1 TRANSFER) of each step, which is about 1e-6 for ota1 at every corner. No parameter is read from a drawn size.

extract.py runs those block simulations through the corner's header and netlist, and converter.py checks the parameters and passes them to the model as module parameters. A missing, unknown or implausible parameter stops the run, and the model itself stops on a gain below 1 or a capacitor ratio that is not positive.

## Parameters at the corners

Each figure at tt, slow and fast below comes from the model bench in the whole `.ci/run` on commit 92e2247, and the two crossed columns from `signoff sim signoff/snipe_tally.toml model` with `--at temp=105 --at vdd=1.08` at slow and at fast on the same circuit (commit c714b8d). integrator1 is extracted from its layout (capacitance only), and integrator2, the bias, the comparator and the clock driver come from their schematics. The drawn ratio is 0.5 for both integrators.

| Figure | Drawn | tt | slow | fast | ss, 1.08 V, 105 C | ff, 1.08 V, 105 C |
|---|---|---|---|---|---|---|
| alpha1, extracted integrator1 | 0.5 | 0.50091 | 0.50146 | 0.50088 | 0.50077 | 0.50093 |
| alpha2, integrator2 schematic | 0.5 | 0.49778 | 0.49774 | 0.49782 | 0.49728 | 0.49681 |
| ota1 gain | | 77.49 dB | 78.62 dB | 75.23 dB | 73.39 dB | 73.72 dB |
| ota2 gain | | 49.67 dB | 49.03 dB | 49.15 dB | 47.28 dB | 47.02 dB |
| ota1 loop unity gain | | 18.10 MHz | 15.86 MHz | 20.67 MHz | 15.78 MHz | 19.99 MHz |
| ota2 loop unity gain | | 29.08 MHz | 25.49 MHz | 33.19 MHz | 25.80 MHz | 31.92 MHz |
| Transfer window | | 121.56 ns | 120.09 ns | 122.33 ns | 120.63 ns | 122.85 ns |
| ota1 offset, three sigma of seeds 1 to 8 | | 4.47 mV | 4.48 mV | 4.31 mV | 4.36 mV | 4.33 mV |
| INL, offset at three sigma | | 0.452 LSB | 0.453 LSB | 0.455 LSB | 0.503 LSB | 0.493 LSB |
| INL, no offset | | 0.483 LSB | 0.477 LSB | 0.485 LSB | 0.503 LSB | 0.501 LSB |
| Bench run time | | 7.8 min | 8.0 min | 7.8 min | | |

In that run every transistor conversion also ran the model at its own input and corner, and model_lsb read 0 in all sixteen: −1536, 0 and 1024 at tt, slow and fast, 0 in the five mismatch samples, −1536 at −0.75 VR at ss, 1.08 V, 105 C and 1024 at +0.5 VR at ff, 1.08 V, 105 C. The record of the crossed corners (`make crossings`, commit c714b8d) adds tt, ss and ff at 1.08 V and 105 C at all three inputs, with model_lsb 0 in each.

## Running the model

To convert a few inputs, given as shares of VR:

    python3 model/converter.py ideal -0.75 0 0.5
    python3 model/converter.py model_parameters.json 0.5 --simulator icarus

The model bench (benches/model.py, bench `model`) extracts the parameters, builds the model in Verilator, and finds the code transition just above each of 513 inputs across ±0.8 VR by bisection to a thousandth of an LSB. The INL is the worst distance of those transitions from their best-fit line, printed with the offset at three sigma (inl_lsb) and without it (inl_no_offset_lsb). The bench repeats the 513 inputs in Icarus and fails unless both simulators give the same codes.

| Figure | Ideal | First OTA at 70 dB | First OTA at 60 dB |
|---|---|---|---|
| INL | 0.45 LSB | 0.55 LSB | 1.05 LSB |

A behavioural estimate that keeps only the loss of each transfer gives 1.02 LSB of INL with the first OTA at 60 dB. The model keeps the gain error of each transfer as well, which adds about 0.03 LSB there.

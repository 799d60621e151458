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

Each figure below comes from one run of `signoff sim signoff/snipe_tally.toml model --corner CORNER` on commit 46af563 (the two crossed columns with `--at temp=105` at slow and `--at vdd=1.08` at fast), with integrator1 extracted from its layout (capacitance only) and integrator2, the bias, the comparator and the clock driver from their schematics. The drawn ratio is 0.5 for both integrators.

| Figure | Drawn | tt | slow | fast | ss, 1.08 V, 105 C | ff, 1.08 V, 105 C |
|---|---|---|---|---|---|---|
| alpha1, extracted integrator1 | 0.5 | 0.50091 | 0.50151 | 0.50088 | 0.50077 | 0.50093 |
| alpha2, integrator2 schematic | 0.5 | 0.49772 | 0.49797 | 0.49763 | 0.49717 | 0.49713 |
| ota1 gain | | 77.39 dB | 78.62 dB | 74.81 dB | 73.50 dB | 73.53 dB |
| ota2 gain | | 49.41 dB | 49.57 dB | 48.43 dB | 47.32 dB | 47.72 dB |
| ota1 loop unity gain | | 18.10 MHz | 15.79 MHz | 20.67 MHz | 15.74 MHz | 20.01 MHz |
| ota2 loop unity gain | | 29.06 MHz | 25.61 MHz | 33.14 MHz | 25.78 MHz | 32.24 MHz |
| Transfer window | | 121.56 ns | 120.09 ns | 122.33 ns | 120.63 ns | 122.85 ns |
| ota1 offset, three sigma of seeds 1 to 8 | | 5.57 mV | 5.54 mV | 5.46 mV | 5.57 mV | 5.52 mV |
| INL, offset at three sigma | | 0.499 LSB | 0.452 LSB | 0.461 LSB | 0.547 LSB | 0.521 LSB |
| INL, no offset | | 0.484 LSB | 0.474 LSB | 0.489 LSB | 0.502 LSB | 0.500 LSB |
| Codes at −0.75, 0 and +0.5 VR | | −1536, 0, 1024 | −1536, 0, 1024 | −1536, 0, 1024 | −1536, 0, 1024 | −1536, 0, 1024 |
| Bench run time | | 8.7 min | 11.0 min | 10.8 min | 9.0 min | 8.8 min |

The model's codes equal the transistor codes of the last whole sign-off run (commit e1c2f8a, where model_agreement read 0 LSB everywhere): −1536, 0 and 1024 at tt, slow and fast, −1536 at −0.75 VR at ss, 1.08 V, 105 C and 1024 at +0.5 VR at ff, 1.08 V, 105 C. No transistor conversion was run with these parameters.

## Running the model

To convert a few inputs, given as shares of VR:

    python3 model/converter.py ideal -0.75 0 0.5
    python3 model/converter.py model_parameters.json 0.5 --simulator icarus

The model bench (benches/model.py, bench `model`) extracts the parameters, builds the model in Verilator, and finds the code transition just above each of 513 inputs across ±0.8 VR by bisection to a thousandth of an LSB. The INL is the worst distance of those transitions from their best-fit line, printed with the offset at three sigma (inl_lsb) and without it (inl_no_offset_lsb). The bench repeats the 513 inputs in Icarus and fails unless both simulators give the same codes.

| Figure | Ideal | First OTA at 70 dB | First OTA at 60 dB |
|---|---|---|---|
| INL | 0.45 LSB | 0.55 LSB | 1.05 LSB |

Against the architecture's behavioural check, the model keeps the gain error of each transfer as well as its loss, which adds about 0.03 LSB at 60 dB.

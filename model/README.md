# Real-number model

The chip-level model is the conversion sequencer (rtl/sequencer.sv) driving snipe_tally_model.sv, a real-number model of the two integrators and the two comparators. The sequencer's phase lines move charge in the model exactly as they switch the transistor circuit, and the model returns the comparator bits a and b to the sequencer, so every code comes from the real logic.

Each integrator keeps its differential output voltage. A charge transfer from Cs into Ci conserves the charge at the summing node, whose voltage is the OTA's input offset less the output over the OTA gain:

v' = (α (x + vos) + v (1 + 1/A)) / (1 + (1 + α)/A)

with α = Cs/Ci and x the voltage that Cs sampled (±vin, ±VR or v1). The output then falls short of v' by exp(−2π fu T) of the step, for a loop unity gain fu and a transfer window T. A reset leaves v = vos / (1 + 1/A), and the exchange of Ci2 at the start of the second half gives v2' = −v2 + 2 vos / (1 + 1/A). The comparators decide on the rising edge of the strobe against their own offsets.

## Parameters

| Parameter | Unit | Source at each corner |
|---|---|---|
| VR | V | reference, 0.4 |
| CS1, CI1, CS2, CI2 | F | cap_cmim w and l in the simulated netlist, 1.5 fF/um² and 40 aF/um of perimeter, mean of both sides |
| GAIN1, GAIN2 | V/V | OTA gain near 1 kHz from the ota1_loop and ota2_loop decks, whose ib, vcmi and vcmo come from the bias cell at the same corner, with the outputs at their common mode |
| UNITY1, UNITY2 | Hz | loop unity-gain frequency from the same decks |
| TRANSFER | s | 117 ns, two slots less the dead times |
| OFFSET1 | V | three sigma of ota1's input offset over seeds 1 to 8 of the kit's mismatch models |
| OFFSET2, OFFSET_A, OFFSET_B | V | 0; they cancel between the halves or only shift the residue |

extract.py runs those block simulations through the corner's header and netlist, and converter.py checks the parameters and passes them to the model as module parameters. A missing, unknown or implausible parameter stops the run, and the model itself stops on a gain below 1 or a capacitor that is not positive.

## Running the model

To convert a few inputs, given as shares of VR:

    python3 model/converter.py ideal -0.75 0 0.5
    python3 model/converter.py model_parameters.json 0.5 --simulator icarus

The model bench (benches/model.py, bench `model`) extracts the parameters, builds the model in Verilator, and finds the code transition just above each of 513 inputs across ±0.8 VR by bisection to a thousandth of an LSB. The INL is the worst distance of those transitions from their best-fit line, printed with the offset at three sigma (inl_lsb) and without it (inl_no_offset_lsb). The bench repeats the 513 inputs in Icarus and fails unless both simulators give the same codes.

| Figure | Ideal | First OTA at 70 dB | First OTA at 60 dB |
|---|---|---|---|
| INL | 0.45 LSB | 0.55 LSB | 1.05 LSB |

Against the architecture's behavioural check, the model keeps the gain error of each transfer as well as its loss, which adds about 0.03 LSB at 60 dB.

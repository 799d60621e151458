#!/usr/bin/env python3
"""Real-number model linearity at one corner"""

import json
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import converter  # noqa: E402
import extract  # noqa: E402
import linearity  # noqa: E402
from converter import ModelError  # noqa: E402
from extract import ExtractError  # noqa: E402
from linearity import LinearityError  # noqa: E402

TEST_INPUTS = (-0.75, 0.0, 0.5)


def sweep_inl(parameters, folder, label):
    """INL of the model with these parameters, timed, with every round reported."""
    program = converter.build(parameters, folder)
    rounds = [0]

    def convert(inputs):
        rounds[0] += 1
        return converter.run(program, inputs, folder)

    began = time.monotonic()
    worst, where, slope = linearity.inl_lsb(convert)
    print(f"model: {label}: INL {worst:.3f} LSB at code {where}, best-fit slope {slope:.5f}, "
          f"{rounds[0]} rounds of {linearity.POINTS} conversions in {time.monotonic() - began:.0f} s", flush=True)
    return worst, program


def main():
    began = time.monotonic()
    try:
        folder = Path(extract.environment("DIR"))
        print(f"model: corner {extract.environment('CORNER')}", flush=True)
        parameters, record = extract.extract(folder / "blocks")
        converter.write(parameters, folder / "model_parameters.json")
        print("model: parameters " + json.dumps(parameters))

        # Sweep with the offset at three sigma, then with none
        inl_lsb, program = sweep_inl(parameters, folder / "offset", "offset at three sigma")
        without = dict(parameters, OFFSET1=0.0)
        inl_no_offset_lsb, _ = sweep_inl(without, folder / "no_offset", "no offset")

        # Check that Icarus gives the same codes as Verilator over the sweep
        print("model: repeating the sweep's inputs in Icarus", flush=True)
        inputs = linearity.sweep()
        verilator_codes = converter.run(program, inputs, folder / "offset")
        icarus_codes = converter.codes(parameters, inputs, folder / "icarus", simulator="icarus")
        differing = [index for index in range(len(inputs)) if verilator_codes[index] != icarus_codes[index]]
        if differing:
            first = differing[0]
            raise ModelError(f"Icarus and Verilator differ at {len(differing)} inputs, first at {inputs[first]:+.6f} VR: "
                             f"{icarus_codes[first]} against {verilator_codes[first]}")

        for vin_vr, code in zip(TEST_INPUTS, converter.run(program, TEST_INPUTS, folder / "offset")):
            print(f"model: code {code} at {vin_vr:+.2f} VR, ideal {vin_vr * linearity.LEVELS / 2:.0f}")
    except (ModelError, ExtractError, LinearityError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"model: finished in {time.monotonic() - began:.0f} s")
    print(f"inl_lsb = {inl_lsb:.4f}")
    print(f"inl_no_offset_lsb = {inl_no_offset_lsb:.4f}")
    for name, value in record.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Chip-level model: the sequencer driving the real-number analog model"""

import argparse
import json
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "sequencer.sv", ROOT / "rtl" / "scaler.sv", ROOT / "model" / "snipe_tally_model.sv",
           ROOT / "model" / "snipe_tally_model_tb.sv"]
TOP = "snipe_tally_model_tb"

# Every parameter of the model, at its ideal value
# The ideal OTA has a gain of 1e12 and a unity gain of 1 PHz, so its losses and
# its settling error lie far below a double's resolution of a code.
IDEAL = {
    "VR": 0.4,
    "ALPHA1": 0.5,
    "ALPHA2": 0.5,
    "GAIN1": 1e12,
    "GAIN2": 1e12,
    "OFFSET1": 0.0,
    "OFFSET2": 0.0,
    "OFFSET_A": 0.0,
    "OFFSET_B": 0.0,
    "UNITY1": 1e15,
    "UNITY2": 1e15,
    "TRANSFER": 117e-9,
}
POSITIVE = {"VR", "ALPHA1", "ALPHA2", "UNITY1", "UNITY2", "TRANSFER"}
ALPHA_LIMIT = 2.0
OFFSET_LIMIT = 0.1
CONVERSION_LIMIT_S = 600


class ModelError(Exception):
    pass


def check(parameters):
    """The parameters as floats, or ModelError for a missing, unknown or implausible one."""
    if not isinstance(parameters, dict):
        raise ModelError("the model parameters are not a table of names and values")
    missing = sorted(set(IDEAL) - set(parameters))
    unknown = sorted(set(parameters) - set(IDEAL))
    if missing:
        raise ModelError(f"model parameters missing: {', '.join(missing)}")
    if unknown:
        raise ModelError(f"unknown model parameters: {', '.join(unknown)}")
    checked = {}
    for name in IDEAL:
        value = parameters[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ModelError(f"model parameter {name} is not a number: {value!r}")
        value = float(value)
        if not math.isfinite(value):
            raise ModelError(f"model parameter {name} is not finite")
        if name in POSITIVE and value <= 0:
            raise ModelError(f"model parameter {name} must be positive, not {value}")
        if name.startswith("ALPHA") and value >= ALPHA_LIMIT:
            raise ModelError(f"model parameter {name} of {value} is not below {ALPHA_LIMIT}")
        if name.startswith("GAIN") and value <= 1:
            raise ModelError(f"model parameter {name} must exceed 1, not {value}")
        if name.startswith("OFFSET") and abs(value) > OFFSET_LIMIT:
            raise ModelError(f"model parameter {name} of {value} V is beyond {OFFSET_LIMIT} V")
        checked[name] = value
    return checked


def read(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read the model parameters: {error}") from error
    try:
        parameters = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not JSON: {error}") from error
    return check(parameters)


def write(parameters, path):
    Path(path).write_text(json.dumps(check(parameters), indent=2) + "\n")


def build(parameters, folder, simulator="verilator"):
    """Compile the model with these parameters; returns the command that runs it."""
    parameters = check(parameters)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if simulator == "icarus":
        image = folder / "snipe_tally_model.vvp"
        overrides = [f"-P{TOP}.{name}={value!r}" for name, value in parameters.items()]
        command = ["iverilog", "-g2012", "-s", TOP, "-o", str(image), *overrides, *map(str, SOURCES)]
        program = ["vvp", "-n", str(image)]
    elif simulator == "verilator":
        build_folder = folder / "verilator"
        image = build_folder / f"V{TOP}"
        overrides = [f"-G{name}={value!r}" for name, value in parameters.items()]
        command = ["verilator", "--binary", "--timing", "-j", "1", "--Mdir", str(build_folder),
                   "--top-module", TOP, *overrides, *map(str, SOURCES)]
        program = [str(image)]
    else:
        raise ModelError(f"unknown simulator {simulator}")
    if image.exists():
        image.unlink()
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise ModelError(f"{command[0]} failed: {(result.stdout + result.stderr).strip()[-2000:]}")
    return program


def run(program, inputs, folder):
    """Codes of the model at inputs given as shares of VR, one conversion each."""
    inputs = [float(value) for value in inputs]
    if not inputs:
        raise ModelError("no inputs to convert")
    if not all(math.isfinite(value) for value in inputs):
        raise ModelError("an input is not finite")
    folder = Path(folder)
    listing = folder / "model_inputs.txt"
    listing.write_text("".join(f"{value:.15g}\n" for value in inputs))
    try:
        result = subprocess.run([*program, f"+inputs={listing}"], capture_output=True, text=True,
                                timeout=CONVERSION_LIMIT_S)
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"the model ran past {CONVERSION_LIMIT_S} s") from error
    if result.returncode != 0:
        raise ModelError(f"the model simulation failed: {(result.stdout + result.stderr).strip()[-2000:]}")
    codes = {}
    for index, code in re.findall(r"^code (\d+) (-?\d+)$", result.stdout, re.MULTILINE):
        codes[int(index)] = int(code)
    finished = re.findall(r"^conversions (\d+)$", result.stdout, re.MULTILINE)
    if finished != [str(len(inputs))] or sorted(codes) != list(range(len(inputs))):
        raise ModelError(f"the model returned {len(codes)} codes for {len(inputs)} inputs")
    return [codes[index] for index in range(len(inputs))]


def codes(parameters, inputs, folder, simulator="verilator"):
    return run(build(parameters, folder, simulator), inputs, folder)


def code(parameters, vin_vr, folder, simulator="verilator"):
    """Model code at one input, for comparison with a transistor conversion."""
    return codes(parameters, [vin_vr], folder, simulator)[0]


def main():
    parser = argparse.ArgumentParser(description="Model codes at inputs given as shares of VR")
    parser.add_argument("parameters", help="JSON file of model parameters, or 'ideal'")
    parser.add_argument("vin_vr", type=float, nargs="+")
    parser.add_argument("--folder", default=".")
    parser.add_argument("--simulator", choices=["verilator", "icarus"], default="verilator")
    options = parser.parse_args()
    try:
        parameters = dict(IDEAL) if options.parameters == "ideal" else read(options.parameters)
        for vin_vr, result in zip(options.vin_vr, codes(parameters, options.vin_vr, options.folder,
                                                            options.simulator)):
            print(f"vin {vin_vr:g} VR: code {result}")
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

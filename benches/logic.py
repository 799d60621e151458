#!/usr/bin/env python3
"""Sequencer reset test, model testbench and scaler test in Icarus"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCALER = ROOT / "rtl" / "scaler.sv"
SEQUENCER = [ROOT / "rtl" / "sequencer.sv", SCALER]
BENCHES = {
    "reset test": ([*SEQUENCER, ROOT / "benches" / "logic" / "sequencer_reset_tb.sv"], ["reset_failures", "unknown_outputs"]),
    "model testbench": ([*SEQUENCER, ROOT / "model" / "snipe_tally_model.sv", ROOT / "benches" / "logic" / "sequencer_model_tb.sv"],
                        ["failures"]),
    "scaler test": ([SCALER, ROOT / "benches" / "logic" / "scaler_tb.sv"], ["scaler_failures"]),
}


def run(folder, label, sources):
    binary = folder / (Path(sources[-1]).stem + ".vvp")
    print(f"logic: compiling the {label} with Icarus", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        print(compiled.stdout + compiled.stderr, file=sys.stderr)
        raise RuntimeError(f"iverilog failed on the {label}")
    print(f"logic: running the {label}", flush=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=600)
    for line in result.stdout.splitlines():
        if " = " not in line:
            print(line)
    if result.returncode != 0:
        print(result.stderr, file=sys.stderr)
        raise RuntimeError(f"vvp exited with {result.returncode} on the {label}")
    return result.stdout


def count(text, name, label):
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise RuntimeError(f"the {label} printed {len(found)} lines for {name}, not one")
    return int(found[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    try:
        for label, (sources, names) in BENCHES.items():
            text = run(folder, label, sources)
            for name in names:
                figures[name] = count(text, name, label)
    except (RuntimeError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    # Count the reset test's failed checks and the scaler's wrong codes as failed checks of the bench
    figures["failures"] += figures["reset_failures"] + figures["scaler_failures"]

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

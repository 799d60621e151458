#!/usr/bin/env python3
"""Sequencer reset test in Icarus"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "sequencer.sv", ROOT / "benches" / "logic" / "sequencer_reset_tb.sv"]


def run(folder):
    binary = folder / "sequencer_reset_tb.vvp"
    print("logic: compiling the reset test with Icarus", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        print(compiled.stdout + compiled.stderr, file=sys.stderr)
        raise RuntimeError("iverilog failed")
    print("logic: running the reset test", flush=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=600)
    for line in result.stdout.splitlines():
        if " = " not in line:
            print(line)
    if result.returncode != 0:
        print(result.stderr, file=sys.stderr)
        raise RuntimeError(f"vvp exited with {result.returncode}")
    return result.stdout


def count(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise RuntimeError(f"the reset test printed {len(found)} lines for {name}, not one")
    return int(found[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        text = run(folder)
        failures = count(text, "reset_failures")
        unknown = count(text, "unknown_outputs")
    except (RuntimeError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    # The reset test's own checks; the row logic_bench belongs to the bench around the model
    print(f"reset_failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

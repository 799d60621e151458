#!/usr/bin/env python3
"""Crossed-corner runs and their record"""

import argparse
import datetime
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF_CONFIG = "signoff/snipe_tally.toml"
BENCHES = ["comparator_decide", "clock_dead", "wake_pd", "wake_ramp",
           "ota1_loop", "ota1_cm_step", "ota2_loop", "pd_current"]
NOTES = {
    "ota1_loop": "The first OTA is budgeted at no less than 66 dB of DC gain at the worst corner (snipe-tally architecture, "
                 "Blocks and budgets), because the model INL loses its margin below that gain. A gain_db under 66 dB "
                 "therefore meets its row but not the budget.",
}
# Whole conversions at the low supply and hot end, on the sign-off configuration's own corners
CONVERT_CORNERS = ["tt", "slow", "fast"]
CONVERT_AT = ["vdd=1.08", "temp=105"]
CONVERT_INPUTS = [-0.75, 0.0, 0.5]
CONVERT_FIGURES = ["code", "err_lsb", "model_lsb", "ota1_cm_mv", "ota2_cm_mv", "idd_ua"]
RELEASE_LINE = re.compile(r"^(ota[12]) half (\d), ([a-z0-9 ]+): input common mode ([-+0-9.]+) mV from vcmi, "
                          r"output ([-+0-9.]+) mV from vcmo$")
FIGURE_LINE = re.compile(r"^(\S+) (\S+): (.*)$")
PAIR = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)=(\S+?)(?:,\s|$)")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="crossings/crossings.toml")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.rst")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--bench", action="append", help="run only these benches")
    parser.add_argument("--convert-jobs", type=int, default=8, help="conversions run side by side")
    return parser.parse_args(argv)


def load_rows():
    """Rows of the sign-off configuration and its locked limits, by figure"""
    config = tomllib.loads((ROOT / SIGNOFF_CONFIG).read_text())
    specs = list(config.get("spec", []))
    if "include" in config:
        specs += tomllib.loads((ROOT / config["include"]).read_text()).get("spec", [])
    rows = {}
    for spec in specs:
        rows.setdefault(spec["figure"], []).append(spec)
    return rows


def git_state():
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        return result.stdout if result.returncode == 0 else ""
    commit = git("rev-parse", "--short", "HEAD").strip() or "unknown"
    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=no").splitlines() if line]
    return commit, changed


def run_one(config, bench, corner, out):
    folder = out / f"{bench}.{corner}"
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(folder), "-j", "1"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (out / f"{bench}.{corner}.log").write_text(" ".join(command) + "\n" + text)
    return parse_run(bench, corner, text, result.returncode, folder)


def parse_run(bench, corner, text, returncode, folder):
    """Figures as printed, the netlist note, and the reason of a stopped run"""
    run = {"figures": {}, "returncode": returncode, "reason": "", "netlists": ""}
    said = ""
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) == bench and match.group(2) == corner:
            run["figures"] = dict(PAIR.findall(match.group(3) + ", "))
            said = match.group(3).split("; see ")[0].strip()
        if line.startswith("Schematic of") or "Schematic of" in line or "xtracted" in line:
            run["netlists"] = line.split(";")[0].replace("Not a sign-off.", "").strip()
    if returncode != 0 or not run["figures"]:
        run["figures"] = {}
        run["reason"] = stop_reason(bench, said or text.strip(), folder)
    return run


def stop_reason(bench, said, folder):
    """What signoff said, with the testbench's own last message if it stopped itself"""
    own = []
    for log in sorted(folder.glob("**/run.log")):
        own += [line.strip() for line in log.read_text(errors="replace").splitlines()
                if line.strip().startswith(f"{bench}:")]
    reason = said.splitlines()[-1][:300] if said else "no output"
    if own:
        reason += f" ({own[-1]})"
    return reason


def run_convert(corner, vin_vr, out):
    """One conversion at the low supply and hot end of a sign-off corner, with its figures and common modes"""
    name = f"convert.{corner}.{vin_vr:+.2f}"
    folder = out / name
    command = ["signoff", "sim", SIGNOFF_CONFIG, "convert", "--corner", corner, "--samples", "0", "--out", str(folder),
               "-j", "1"] + [word for at in CONVERT_AT + [f"vin_vr={vin_vr}"] for word in ("--at", at)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (out / f"{name}.log").write_text(" ".join(command) + "\n" + text)
    run = {"figures": {}, "release": [], "reason": ""}
    for line in text.splitlines():
        if line.startswith(f"convert {corner}") and ": " in line and "err_lsb=" in line:
            run["figures"] = dict(PAIR.findall(line.split(": ", 1)[1] + ", "))
    # Take the common modes from one log, since signoff may file the same run under two labels
    for log in sorted(folder.glob("**/command.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = RELEASE_LINE.match(line.strip())
            if match:
                run["release"].append(match.groups())
        if run["release"]:
            break
    if result.returncode != 0 or not run["figures"]:
        run["figures"] = {}
        run["reason"] = stop_reason("convert", text.strip(), folder)
    return run


def convert_text(results, rows):
    """Section of the record for the conversions at 1.08 V and 105 C"""
    title = "Converter at 1.08 V and 105 C"
    text = [title, "-" * len(title), "",
            "One whole conversion at each input and process, with vdd and vddd at 1.08 V, 105 C and the passives "
            "of the sign-off corner of the same process. code_err is judged against the codes rows (3 LSB) and "
            "model_lsb against model_agreement (1 LSB).", ""]
    body, misses = [], []
    for corner in CONVERT_CORNERS:
        for vin_vr in CONVERT_INPUTS:
            run = results[corner, vin_vr]
            cells = []
            for figure in CONVERT_FIGURES:
                value = run["figures"].get(figure, "")
                limit = {"err_lsb": 3, "model_lsb": 1}.get(figure)
                if limit is not None and value and max(abs(number) for number in value_numbers(value)) > limit:
                    misses.append(("convert", corner, figure, value))
                    value += " (miss)"
                cells.append(value)
            body.append([corner, f"{vin_vr:+.2f}"] + cells)
    text += list_table(["Process", "Input (VR)"] + CONVERT_FIGURES, body)
    text += ["Input and output common modes of each OTA at the ends of slots 0, 1 and 3 of period 0 of both halves, "
             "in mV from vcmi and vcmo. integrator1 is reset in slots 0 and 1:", ""]
    release_body = []
    for corner in CONVERT_CORNERS:
        for vin_vr in CONVERT_INPUTS:
            for ota, half, moment, input_mv, output_mv in results[corner, vin_vr]["release"]:
                release_body.append([corner, f"{vin_vr:+.2f}", ota, half, moment, input_mv, output_mv])
    if release_body:
        text += list_table(["Process", "Input (VR)", "OTA", "Half", "Moment", "Input cm (mV)", "Output cm (mV)"],
                           release_body)
    for corner in CONVERT_CORNERS:
        for vin_vr in CONVERT_INPUTS:
            reason = results[corner, vin_vr]["reason"]
            if reason:
                reason = reason.replace("*", "\\*")
                text += [f"At {corner} and {vin_vr:+.2f} VR the conversion stopped: {reason}", ""]
    return text, misses


def value_numbers(value):
    return [float(part) for part in value.split("..") if NUMBER.match(part)]


def is_miss(value, row):
    numbers = value_numbers(value)
    if not numbers:
        return False
    if "min" in row and min(numbers) < row["min"]:
        return True
    if "max" in row and max(numbers) > row["max"]:
        return True
    return False


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        bound = f"{row['min']} to {row['max']} {unit}"
    elif "min" in row:
        bound = f"at least {row['min']} {unit}"
    else:
        bound = f"at most {row['max']} {unit}"
    return f"{row['name']}, {bound.strip()}"


def list_table(header, body, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + body:
        lines.append("   * - " + (row[0] or " "))
        for cell in row[1:]:
            lines.append("     - " + (cell or " "))
    return lines + [""]


def corner_text(corner):
    passives = corner.get("res", "typical")
    if corner.get("res") != corner.get("cap"):
        passives = f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
    return [corner["name"], corner["process"], f"{corner['vdd']} V", f"{corner['params'].get('vddd', corner['vdd'])} V",
            f"{corner['temp']} C", passives, corner.get("hbt", "typical")]


def write_doc(path, corners, benches, results, rows, started, commit, changed, converted=None):
    names = [corner["name"] for corner in corners]
    netlist_notes = {run["netlists"] for run in results.values() if run["netlists"]}
    integrator1 = [note for note in netlist_notes if "integrator1" in note]
    if integrator1 and all(note.startswith("Schematic of") for note in integrator1):
        source = "integrator1 was simulated from its schematic."
    elif netlist_notes and not integrator1:
        source = "integrator1 was simulated from its extracted layout, because no run named it among its schematics."
    else:
        source = "No run reported how integrator1 was simulated."
    if netlist_notes and all(note.startswith("Schematic of") for note in netlist_notes):
        source += " Every other block was simulated from its schematic."
    state = f"commit {commit}"
    if changed:
        state += " with uncommitted changes in " + ", ".join(changed)

    title = "Crossed-corner runs"
    text = [title, "=" * len(title), "",
            ".. This file is generated by `make crossings` (python3 benches/crossings.py). Do not edit it.", "",
            "Every block's shortest testbench is run once at each crossing that the supply, temperature and "
            "passive ranges of the specification allow. The runs are outside CI, and the figures are printed "
            "exactly as `signoff sim` printed them. A figure beyond the limit of its row in the sign-off "
            "configuration is marked as a miss. Figures without a row carry no limit.", "",
            f"The runs started on {started} UTC, on {state}. {source} vddd follows vdd at every crossing.", "",
            "Crossings", "---------", ""]
    text += list_table(["Crossing", "Transistors", "vdd", "vddd", "Temperature", "Resistors and capacitors",
                        "Bipolars"], [corner_text(corner) for corner in corners])

    misses = []
    for bench in benches:
        text += [bench, "-" * len(bench), ""]
        figures = []
        for name in names:
            for figure in results[bench, name]["figures"]:
                if figure not in figures:
                    figures.append(figure)
        body = []
        for figure in figures:
            bench_rows = rows.get(f"{bench}.{figure}", [])
            cells = []
            for name in names:
                value = results[bench, name]["figures"].get(figure, "")
                missed = [row for row in bench_rows if value and is_miss(value, row)]
                if missed:
                    misses.append((bench, name, figure, value, missed))
                    value += " (miss)"
                cells.append(value)
            body.append([figure, "; ".join(limit_text(row) for row in bench_rows)] + cells)
        stopped = [(name, results[bench, name]["reason"]) for name in names if results[bench, name]["reason"]]
        if body:
            text += list_table(["Figure", "Row and limit"] + names, body)
        if bench in NOTES:
            text += [NOTES[bench], ""]
        for name, reason in stopped:
            reason = reason.replace("*", "\\*")
            text += [f"At {name} the run stopped: {reason}", ""]

    if converted is not None:
        section, convert_misses = convert_text(converted, rows)
        text += section
        misses += [(bench, name, figure, value, []) for bench, name, figure, value in convert_misses]

    text += ["Misses", "------", ""]
    if misses:
        text += list_table(["Testbench", "Crossing", "Figure", "Value", "Row and limit"],
                           [[bench, name, figure, value,
                             "; ".join(limit_text(row) for row in missed) or "codes or model_agreement at 1.08 V, 105 C"]
                            for bench, name, figure, value, missed in misses])
    else:
        text += ["No figure is beyond the limit of its row.", ""]
    stops = [(bench, name) for bench in benches for name in names if results[bench, name]["reason"]]
    if stops:
        text += ["These runs stopped and gave no figures: "
                 + ", ".join(f"{bench} at {name}" for bench, name in stops) + ".", ""]
    path.write_text("\n".join(text).rstrip() + "\n")
    return misses, stops


def main(argv):
    arguments = parse_arguments(argv)
    config = tomllib.loads((ROOT / arguments.config).read_text())
    corners = config["corner"]
    configured = [bench["name"] for bench in config["bench"]]
    benches = [bench for bench in BENCHES if bench in configured and
               (not arguments.bench or bench in arguments.bench)]
    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)
    rows = load_rows()
    commit, changed = git_state()
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")

    # Start the conversions, the longest runs, on a pool of their own beside the short benches
    jobs = [(corner, vin_vr) for corner in CONVERT_CORNERS for vin_vr in CONVERT_INPUTS]
    print(f"crossings: {len(jobs)} conversions at 1.08 V and 105 C, {arguments.convert_jobs} at a time", flush=True)
    convert_pool = ThreadPoolExecutor(max_workers=arguments.convert_jobs)
    convert_futures = {convert_pool.submit(run_convert, corner, vin_vr, out): (corner, vin_vr) for corner, vin_vr in jobs}

    # Start the long benches first so that the slots stay full
    order = sorted(((bench, corner["name"]) for bench in benches for corner in corners),
                   key=lambda job: (job[0] not in ("ota1_cm_step", "ota1_loop", "ota2_loop", "pd_current"), job))
    results = {}
    print(f"crossings: {len(order)} runs, {arguments.jobs} at a time, in {arguments.out}", flush=True)
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {pool.submit(run_one, arguments.config, job[0], job[1], out): job for job in order}
        for count, future in enumerate(as_completed(futures), 1):
            job = futures[future]
            results[job] = future.result()
            state = results[job]["reason"] or f"{len(results[job]['figures'])} figures"
            print(f"crossings: {count}/{len(order)} {job[0]} at {job[1]} ({state})", flush=True)

    # Collect the conversions
    converted = {}
    for count, future in enumerate(as_completed(convert_futures), 1):
        job = convert_futures[future]
        converted[job] = future.result()
        state = converted[job]["reason"] or "code " + converted[job]["figures"].get("code", "?")
        print(f"crossings: conversion {count}/{len(jobs)} at {job[0]}, {job[1]:+.2f} VR ({state})", flush=True)
    convert_pool.shutdown()

    misses, stops = write_doc(ROOT / arguments.doc, corners, benches, results, rows, started, commit, changed, converted)
    for bench, name, figure, value, _ in misses:
        print(f"crossings: miss {bench}.{figure} = {value} at {name}")
    for bench, name in stops:
        print(f"crossings: stopped {bench} at {name}: {results[bench, name]['reason']}")
    print(f"crossings: wrote {arguments.doc}, {len(misses)} misses, {len(stops)} stopped runs")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

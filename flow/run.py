#!/usr/bin/env python3
"""Sequencer through the stock OpenROAD flow"""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
WORK = ROOT / "build" / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = FLOW_HOME / "platforms" / "ihp-sg13g2"
LIBERTY = {
    "slow": PLATFORM / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": PLATFORM / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CHECKS = ("setup", "hold", "recovery", "removal")
HEADER = re.compile(r"^(max_delay/setup|min_delay/hold) group (.+)$")
ENDPOINT = re.compile(r"^\S.*\s(-?\d+\.\d+) \((?:MET|VIOLATED)\)\s*$")
ASYNCHRONOUS_GROUPS = ("asynchronous", "**async_default**")
STAGE_DIR = Path("ihp-sg13g2") / "sequencer" / "base"

STA_SCRIPT = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
report_parasitic_annotation
report_check_types -max_delay -min_delay -recovery -removal -format end -digits 3 -no_line_splits
exit
"""


class FlowError(Exception):
    pass


def environment():
    env = dict(os.environ)
    env["TMPDIR"] = "/tmp"
    env["FLOW_HOME"] = str(FLOW_HOME)

    # Give the tools a home of their own when HOME is empty or read-only
    home = env.get("HOME", "")
    if not home or not os.access(home, os.W_OK):
        env["HOME"] = str(WORK / "home")
        Path(env["HOME"]).mkdir(parents=True, exist_ok=True)
    return env


def run_flow(env):
    log = WORK / "flow.log"
    command = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", "NUM_CORES=2", "finish"]
    print("flow: " + " ".join(command), flush=True)
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=ROOT, env=env, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            output.write(line)
            if line.startswith("Running "):
                print("flow: " + line.rstrip(), flush=True)
        process.wait()
    if process.returncode != 0:
        raise FlowError(f"make exited with {process.returncode}; see {log}")


def route_violations(log_text, report_text):
    # Take the last count of the detailed router and hold it against its own report
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("the detailed-route log has no violation count")
    count = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    if listed != count:
        raise FlowError(f"the detailed router counted {count} violations but its report lists {listed}")
    return count


def worst_slack(report_text):
    # Sort the worst endpoint of each path group into setup, hold, recovery and removal
    slacks = {}
    check = None
    for line in report_text.splitlines():
        header = HEADER.match(line.strip())
        if header:
            if check:
                raise FlowError(f"the timing report has no {check} slack under its heading")
            delay, group = header.groups()
            if group in ASYNCHRONOUS_GROUPS:
                check = "recovery" if delay == "max_delay/setup" else "removal"
            else:
                check = "setup" if delay == "max_delay/setup" else "hold"
            continue
        row = ENDPOINT.match(line)
        if row and check:
            slacks[check] = min(slacks.get(check, float("inf")), float(row.group(1)))
            check = None
    if check:
        raise FlowError(f"the timing report has no {check} slack under its heading")
    missing = [check for check in CHECKS if check not in slacks]
    if missing:
        raise FlowError("the timing report has no slack for " + ", ".join(missing))
    return min(slacks.values()), slacks


def unannotated(report_text):
    # Count the drivers that the SPEF left without parasitics
    found = re.search(r"Found (\d+) unannotated drivers", report_text)
    if not found:
        raise FlowError("the timing report has no parasitic annotation summary")
    return int(found.group(1))


def time_corner(corner, env):
    # Time the routed layout with one corner's Liberty loaded
    results = WORK / "results" / STAGE_DIR
    script = WORK / f"sta_{corner}.tcl"
    report = WORK / f"sta_{corner}.rpt"
    script.write_text(STA_SCRIPT.format(liberty=LIBERTY[corner], odb=results / "6_final.odb", sdc=SDC,
                                        spef=results / "6_final.spef"))
    print(f"flow: timing the routed sequencer at the {corner} corner", flush=True)
    with open(report, "w") as output:
        status = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], cwd=WORK, env=env,
                                stdout=output, stderr=subprocess.STDOUT).returncode
    text = report.read_text()
    if status != 0 or re.search(r"^(\[ERROR|Error|\[WARNING STA)", text, re.MULTILINE):
        raise FlowError(f"OpenSTA failed or warned at the {corner} corner; see {report}")
    if unannotated(text):
        raise FlowError(f"some nets lack parasitics at the {corner} corner; see {report}")
    return worst_slack(text)


def final_metric(metrics_text, key):
    metrics = json.loads(metrics_text)
    if key not in metrics:
        raise FlowError(f"the final metrics lack {key}")
    return metrics[key]


def cell_count(metrics_text):
    # Count every placed cell but the fill
    return int(final_metric(metrics_text, "finish__design__instance__count__stdcell"))


def core_area(metrics_text):
    return float(final_metric(metrics_text, "finish__design__core__area"))


def main():
    start = time.monotonic()
    try:
        shutil.rmtree(WORK, ignore_errors=True)
        WORK.mkdir(parents=True)
        env = environment()
        run_flow(env)

        logs = WORK / "logs" / STAGE_DIR
        reports = WORK / "reports" / STAGE_DIR
        violations = route_violations((logs / "5_2_route.log").read_text(),
                                      (reports / "5_route_drc.rpt").read_text())
        metrics = (logs / "6_report.json").read_text()
        cells = cell_count(metrics)
        area = core_area(metrics)
        slow, slow_checks = time_corner("slow", env)
        fast, fast_checks = time_corner("fast", env)
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner, checks in (("slow", slow_checks), ("fast", fast_checks)):
        print(f"flow: {corner} " + ", ".join(f"{check} {value:.3f} ns" for check, value in checks.items()))
    print(f"flow: {cells} cells on a core of {area:.1f} um2, {(time.monotonic() - start) / 60:.1f} minutes")
    print(f"cells = {cells}")
    print(f"core_area_um2 = {area:.1f}")
    print(f"slack_slow_ns = {slow:.3f}")
    print(f"slack_fast_ns = {fast:.3f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import convert  # noqa: E402
import converter  # noqa: E402
import linearity  # noqa: E402
import measure  # noqa: E402

CONFIG = "signoff/snipe_tally.toml"
RUNS = ROOT / "build" / "signoff"
DOC = ROOT / "doc"

# Name every condition of the typical corner, so that signoff starts no run for another row's conditions
TYPICAL = ["--corner", "tt", "--samples", "0", "--at", "temp=27", "--at", "vdd=1.2", "--at", "vddd=1.2"]
CONVERT_INPUT = 0.5


class PlotError(Exception):
    pass


def simulate(benches):
    """Run the benches through signoff at the typical corner, side by side, each in its own run folder."""
    running = []
    for bench, *extra in benches:
        command = ["signoff", "sim", CONFIG, bench, *TYPICAL, *extra]
        print(f"plots: {' '.join(command)}", flush=True)
        log = open(ROOT / "build" / "plots" / f"{bench}.log", "w")
        running.append((bench, subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT), log))
    failed = []
    for bench, process, log in running:
        process.wait()
        log.close()
        print(f"plots: {bench} ended with exit code {process.returncode}", flush=True)
        if process.returncode != 0:
            failed.append(bench)
    if failed:
        raise PlotError(f"signoff sim failed for {', '.join(failed)}; see build/plots/*.log")


def run_folder(bench):
    """The one run folder that signoff left for the bench at the typical corner."""
    folders = sorted((RUNS / f"snipe_tally.sim.{bench}" / "spec" / bench).glob("tt_*"))
    if len(folders) != 1:
        raise PlotError(f"signoff left {len(folders)} run folders of {bench} at tt, not one")
    return folders[0]


def inl_curve(parameters, folder):
    """Each code transition's distance from the best-fit line, in LSB."""
    program = converter.build(parameters, folder)
    targets, levels = linearity.transitions(lambda inputs: converter.run(program, inputs, folder), linearity.sweep())
    levels = [level / linearity.LSB_VR for level in levels]
    slope, intercept = linearity.best_fit(targets, levels)
    return targets, [(level - (slope * code + intercept)) / slope for code, level in zip(targets, levels)]


def plot_inl(pyplot, folder, out):
    parameters = converter.read(folder / "model_parameters.json")
    figure, axes = pyplot.subplots(figsize=(6, 3.2))
    for label, offset in (("ota1 offset at three sigma", parameters["OFFSET1"]), ("no offset", 0.0)):
        codes, errors = inl_curve(dict(parameters, OFFSET1=offset), out / label.replace(" ", "_"))
        print(f"plots: INL {max(abs(error) for error in errors):.3f} LSB with {label}", flush=True)
        axes.plot(codes, errors, ".", markersize=2, label=label)
    axes.set_xlabel("code")
    axes.set_ylabel("INL (LSB)")
    axes.set_title("Model INL at tt, 513 inputs across ±0.8 VR")
    save(figure, [axes], "model_inl.png")


def plot_integrators(pyplot, folder):
    table = measure.read_table(folder / "convert.txt")
    time = measure.column(table, "time")
    start, end = convert.slot_start(0, 0, 0), convert.done_due()
    kept = [index for index, moment in enumerate(time) if start - 1e-6 <= moment <= end]
    if not kept:
        raise PlotError("the conversion record holds no conversion")
    figure, axes = pyplot.subplots(figsize=(6, 3.2))
    for name, (plus, minus) in (("v1", ("v(xadc.o1p)", "v(xadc.o1n)")), ("v2", ("v(xadc.o2p)", "v(xadc.o2n)"))):
        plus_wave, minus_wave = measure.column(table, plus), measure.column(table, minus)
        axes.plot([(time[index] - start) * 1e6 for index in kept],
                  [plus_wave[index] - minus_wave[index] for index in kept], linewidth=0.6, label=name)
    axes.set_xlabel("time from the first slot (us)")
    axes.set_ylabel("differential output (V)")
    axes.set_title(f"Integrator outputs, one conversion at tt, vin = +{CONVERT_INPUT} VR")
    save(figure, [axes], "integrator_outputs.png")


def plot_wake(pyplot, folder):
    table = measure.read_table(folder / "wake.txt")
    time = [moment * 1e6 for moment in measure.column(table, "time")]
    figure, (levels, currents) = pyplot.subplots(2, 1, figsize=(6, 4), sharex=True)
    for name in ("vcmi", "vcmo"):
        levels.plot(time, measure.column(table, name), linewidth=0.8, label=name)
    for name in ("ib1", "ib2"):
        currents.plot(time, measure.column(table, name), linewidth=0.8, label=name)
    levels.set_ylabel("level (V)")
    currents.set_ylabel("current (uA)")
    currents.set_xlabel("time (us), pd released at 5 us")
    levels.set_title("Bias wake-up after the power-down release at tt")
    save(figure, [levels, currents], "bias_wake.png")


def save(figure, panels, name):
    for axes in panels:
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=100)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reuse", action="store_true", help="draw from the last runs without simulating")
    arguments = parser.parse_args()
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as pyplot
    except ImportError as error:
        print(f"plots: matplotlib is needed ({error}); run make plots", file=sys.stderr)
        return 1
    try:
        scratch = ROOT / "build" / "plots"
        scratch.mkdir(parents=True, exist_ok=True)
        if not arguments.reuse:
            simulate([("wake_pd",), ("model",), ("convert", "--at", f"vin_vr={CONVERT_INPUT}", "--at", "idle_us=0")])
        print("plots: drawing the bias wake-up", flush=True)
        plot_wake(pyplot, run_folder("wake_pd"))
        print("plots: drawing the model INL", flush=True)
        plot_inl(pyplot, run_folder("model"), scratch)
        print("plots: drawing the integrator outputs", flush=True)
        plot_integrators(pyplot, run_folder("convert"))
    except (PlotError, measure.MeasureError, converter.ModelError, linearity.LinearityError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print("plots: wrote doc/bias_wake.png, doc/model_inl.png and doc/integrator_outputs.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())

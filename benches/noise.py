#!/usr/bin/env python3
"""Input-referred noise of integrator1"""

import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import measure  # noqa: E402
from extract import ExtractError, dangling, inner_names  # noqa: E402
from measure import MeasureError  # noqa: E402

CIRCUIT = Path(__file__).resolve().parent / "noise" / "integrator1.sp"

# Noise sweep from one conversion's rate, far past every pole of the switched paths
# Noise slower than a conversion is an offset to it, which the two halves cancel.
# Below this start the gate currents of the summing node, integrated on Ci1,
# would give a density rising as 1/f^2 without bound.
CONVERSION = 2 * 74 * 500e-9
START_HZ = 1 / CONVERSION
STOP_HZ = 1e12
POINTS_PER_DECADE = 20
# Above about 10 GHz the switches' induced gate noise keeps the density falling
# more slowly than 1/f^2, so the sweep runs a decade past the sensing low-pass.
# The extrapolated tail is counted, and must stay small.
TAIL_LIMIT = 0.05

# The phases of one period: switch lines held high, the differential voltage
# that stores the charge, and its gain to the integrator's input
# The CMFB switches stay open in every phase. Closed, they tie its capacitors to
# two dc memories at once and pull the common mode off, and they carry no
# differential noise into Cs1 or Ci1.
ALPHA1 = 0.5
LINES = ["sin", "sref", "stop", "tre", "trl", "rst", "cms", "cmt"]
# The top-plate sampling switches are single NMOS devices, so stop has no
# complement line.
NO_COMPLEMENT = {"stop"}
PHASES = [
    ("phi1", {"sin", "stop"}, "cs", 1.0),
    ("phi2", {"tre", "trl"}, "ci", ALPHA1),
    ("phi3", {"sref", "stop"}, "cs", 1.0),
    ("phi4", {"tre", "trl"}, "ci", ALPHA1),
]
CM_LIMIT = 0.02
LSB = 2 * 0.4 / measure.LEVELS

# Levels that only capacitors hold, copied from the transient
TRANSIENT_END = 7.6875e-6
LEVELS = {
    "sump": "x1.sump", "sumn": "x1.sumn", "outp": "o1p", "outn": "o1n", "gate": "x1.xota.cm",
    "bppl": "x1.bpp", "bpnl": "x1.bpn", "apl": "x1.xota.ap", "anl": "x1.xota.an",
    "bpl": "x1.xota.bp", "bnl": "x1.xota.bn",
}
SAVED = ["v(high)", "v(vcmi)", "v(vcmo)"] + [f"v({node})" for node in LEVELS.values()]
MEMORY = {
    "vmsp": "outp - sump", "vmsn": "outn - sumn", "vmcp": "(outp + outn)/2 - gate",
    "vmcn": "(outp + outn)/2 - gate", "vmbp": "bppl", "vmbn": "bpnl", "vmap": "apl",
    "vman": "anl", "vmrp": "bpl", "vmrn": "bnl",
}


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None or value == "":
        raise MeasureError(f"SIGNOFF_{name} is not set; run this bench through signoff")
    return value


def control():
    lines = [
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "",
        "* settle the integrator in phi2 with the CMFB clocked",
        'echo "noise: transient, reset then phi2 hold"',
        f"save {' '.join(SAVED)}",
        f"tran 1n {TRANSIENT_END:g}",
        "strcmp other $curplot tran1",
        "if $other ne 0",
        '  echo "noise: transient did not run"',
        "  quit 1",
        "end",
        "let tlast = time[length(time)-1]",
        f"if tlast < {TRANSIENT_END - 1e-9:g}",
        '  echo "noise: transient stopped at $&tlast s"',
        "  quit 1",
        "end",
        "* keep the supply as a string, since a vector stays behind in its plot",
        "let supply = v(high)[0]",
        'set supply = "$&supply"',
    ]
    for name, node in LEVELS.items():
        lines += [f"let {name} = -1", f"meas tran {name} find v({node}) at={TRANSIENT_END:g}"]
    lines += [
        "if " + " | ".join(f"{name} < 0" for name in LEVELS),
        '  echo "noise: transient levels missing"',
        "  quit 1",
        "end",
        'echo "noise: transient input cm $&sump $&sumn V, output $&outp $&outn V, cmfb gate $&gate V"',
        "",
        "* close the dc memory with the transient levels",
    ]
    for source, level in MEMORY.items():
        lines += [f"let level = {level}", f"alter {source} dc = $&level"]
    lines += [
        "",
        "* clear the transient's save list, which would leave .noise nothing to save",
        "delete all",
        "foreach r rmsp rmsn rmcp rmcn rmbp rmbn rmap rman rmrp rmrn",
        "  alter $r = 1e6",
        "end",
        "foreach l lmsp lmsn lmcp lmcn lmbp lmbn lmap lman lmrp lmrn",
        "  alter $l = 1e12",
        "end",
        "",
        "* A 1 TOhm shunt on every node lets the op find the nodes that only off",
        "* switches touch. It adds no noise above the sweep's start.",
        "option rshunt=1e12",
    ]
    for phase, high, output, _ in PHASES:
        lines += ["", f"* {phase}: switch lines, op and noise of v({output})"]
        for line in LINES:
            on = line in high
            lines.append(f"alter v{line} dc = {'$supply' if on else '0'}")
            if line not in NO_COMPLEMENT:
                lines.append(f"alter v{line}b dc = {'0' if on else '$supply'}")
        lines += [
            "set before = $curplot",
            "op",
            "strcmp other $curplot $before",
            "if $other eq 0",
            f'  echo "noise: {phase} operating point failed"',
            "  quit 1",
            "end",
            "let incm = (v(x1.sump) + v(x1.sumn))/2",
            "let outcm = (v(o1p) + v(o1n))/2",
            "let incm_err = incm - v(vcmi)",
            "let outcm_err = outcm - v(vcmo)",
            f'echo "noise: {phase} op input cm $&incm V (vcmi $&v(vcmi) V), output cm $&outcm V (vcmo $&v(vcmo) V)"',
            f'echo "noise: {phase} op outputs $&v(o1p) $&v(o1n) V, sampling plates $&v(x1.bpp) $&v(x1.tpp) V"',
            "if abs(incm_err) > " + f"{CM_LIMIT:g}" + " | abs(outcm_err) > " + f"{CM_LIMIT:g}",
            f'  echo "noise: {phase} common mode is $&incm_err V from vcmi, $&outcm_err V from vcmo"',
            "  quit 1",
            "end",
        ]
        lines += noise(output, phase, phase)

    # One single-ended run shows whether the OTA's bias resistors make noise at all
    lines += ["", "* phi2 single ended, where the bias resistors show"]
    lines += noise("o1p", "single-ended", "single")
    lines += ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def noise(output, phase, file):
    """Noise analysis, failing unless it made a plot; the spectra lie in the plot before the totals."""
    return [
        "set before = $curplot",
        f"noise v({output}) vins dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g} 1",
        "strcmp other $curplot $before",
        "if $other eq 0",
        f'  echo "noise: {phase} noise analysis failed"',
        "  quit 1",
        "end",
        "setplot previous",
        f"write {file}.raw",
    ]


def write_deck(folder):
    title, _, body = CIRCUIT.read_text().partition("\n")
    netlist = Path(environment("NETLIST"))
    try:
        netlist_text = netlist.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {netlist}: {error.strerror}") from None
    deck = "\n".join([
        title,
        f".include {environment('HEADER')}",
        f".include {environment('NETLIST')}",
        body,
        control(),
    ])
    try:
        deck = inner_names(deck, netlist_text)
        missing = dangling(deck, netlist_text)
    except ExtractError as error:
        raise MeasureError(str(error)) from None
    if missing:
        raise MeasureError(f"the deck reaches nets that integrator1 does not have: {', '.join(missing)}")
    (folder / "noise.cir").write_text(deck)


def simulate(folder):
    print("noise: running ngspice", flush=True)
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "noise.cir"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "ngspice.log").read_text(errors="replace")
    for line in text.splitlines():
        if line.startswith("noise:"):
            print(line, flush=True)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed with exit code {result.returncode}; see ngspice.log")
    for stopped in ("Timestep too small", "simulation interrupted", "simulation(s) aborted"):
        if stopped.lower() in text.lower():
            raise MeasureError(f"ngspice reports '{stopped}'; see ngspice.log")
    if any(line.lower().startswith("error") for line in text.splitlines()):
        raise MeasureError("ngspice reports an error; see ngspice.log")

    # Reject a solver that .noise cannot trust
    if "Using KLU" in text:
        raise MeasureError("ngspice used KLU, which breaks .noise")


def phase_variance(folder, phase, gain):
    """Input-referred white variance of one phase's stored charge, in V^2."""
    spectra = measure.read_raw(folder / f"{phase}.raw")
    frequency = measure.raw_vector(spectra, "frequency")
    white = measure.white_density(spectra)
    measure.check_noisy(spectra, ["_idid"], phase)
    tail = measure.density_tail(frequency, white)
    variance = measure.integrate_density(frequency, white) + tail
    if tail > TAIL_LIMIT * variance:
        raise MeasureError(f"{phase}: {tail / variance:.1%} of the noise lies above the sweep, so it is too short")
    total = measure.integrate_density(frequency, [value * value for value in measure.raw_vector(spectra, "onoise_spectrum")])
    flicker = max(total + tail - variance, 0.0)
    print(f"noise: {phase} white {math.sqrt(variance) * 1e6:.2f} uV rms at the stored charge, "
          f"{tail / variance:.1%} of it above the sweep; flicker would add {math.sqrt(flicker) * 1e6:.2f} uV rms", flush=True)
    return variance / (gain * gain)


def main():
    try:
        folder = Path(environment("DIR"))
        print(f"noise: corner {environment('CORNER')}, vdd {environment('VDD')} V, {environment('TEMP')} C", flush=True)
        write_deck(folder)
        simulate(folder)
        single = measure.read_raw(folder / "single.raw")
        measure.check_noisy(single, ["_idid", "body thermal noise"], "single-ended")
        variances = {phase: phase_variance(folder, phase, gain) for phase, _, _, gain in PHASES}
        rms = measure.combine_noise(list(variances.values()), measure.incremental_weights())
    except MeasureError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for phase, variance in variances.items():
        print(measure.figure(f"{phase}_uv2", variance * 1e12))
    print(measure.figure("input_uv_rms", rms * 1e6))
    print(measure.figure("input_lsb_rms", rms / LSB))
    return 0


if __name__ == "__main__":
    sys.exit(main())

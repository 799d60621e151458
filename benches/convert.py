#!/usr/bin/env python3
"""Transistor conversion bench"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import converter  # noqa: E402
import extract  # noqa: E402
import measure  # noqa: E402
from converter import ModelError  # noqa: E402
from extract import ExtractError  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path.cwd()
COSIM = ROOT / "build" / "cosim" / "sequencer_cosim.so"
TOP = ROOT / "spice" / "snipe_tally_analog.spice"
HOOKUP = ROOT / "benches" / "sequencer_hookup.inc"
SCALER = Path(__file__).resolve().parent.parent / "rtl" / "scaler.sv"

CLOCK = 62.5e-9
FIRST_EDGE = 31.25e-9
BRIDGE_DELAY = 0.2e-9
CAPTURE_DELAY = CLOCK / 2
SUPPLY_RAMP = 0.4e-6
RELEASE = 0.5e-6

# Give start after the wake-up wait, plus the extra idle that a row may ask for as idle_us
IDLE = float(os.environ.get("SIGNOFF_IDLE_US") or 0.0) * 1e-6
START = RELEASE + 12e-6 + IDLE
VR = 0.4
INPUT_COMMON_MODE = 0.6


def scaler_steps(text):
    """Clocks that the serial scaler takes after the residue, as its RTL declares them."""
    found = re.findall(r"^\s*localparam int STEPS = (\d+);", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"the scaler declares STEPS {len(found)} times, not once")
    return int(found[0])


# Sequencer timing in clock edges: two synchroniser edges and the pending flag put the
# first slot three edges after the edge that samples start, and done comes 148 periods,
# two slots and the scaler's steps later
SLOTS_TO_FIRST = 3
PERIOD_SLOTS = 8
HALF_PERIODS = 74
SCALING_CLOCKS = scaler_steps(SCALER.read_text())
DONE_AFTER_FIRST = 2 * HALF_PERIODS * PERIOD_SLOTS + 2 + SCALING_CLOCKS
SETTLE_AFTER_DONE = 0.5e-6

LINES = ["sin", "sinx", "stop1", "tr1", "sref1", "srefx1", "rst1", "smp2", "stop2", "tr2",
         "sref2", "srefx2", "rst2", "keep", "swap", "cms", "cmt", "strobe"]
CODE_BITS = 13

# Summing nodes of the two OTAs, as labelled in the integrator schematics
SUMMING = {"ota1": ("xadc.xint1.sump", "xadc.xint1.sumn"), "ota2": ("xadc.xint2.sp", "xadc.xint2.sn")}
CM_PERIODS = (0, 1, 72)
CM_LIMIT = 0.05


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None or value == "":
        raise MeasureError(f"SIGNOFF_{name} is not set; run this bench through signoff")
    return value


def first_edge_after(moment):
    """Mid-rise instant of the first rising clock edge after moment."""
    return FIRST_EDGE + CLOCK * math.ceil((moment - FIRST_EDGE) / CLOCK)


def slot_start(half, period, slot):
    first = first_edge_after(START) + CLOCK * SLOTS_TO_FIRST
    return first + CLOCK * (PERIOD_SLOTS * (HALF_PERIODS * half + period) + slot)


def done_due():
    return slot_start(0, 0, 0) + CLOCK * DONE_AFTER_FIRST


def write_deck(folder, vin_vr, vdd, vddd):
    stop = done_due() + SETTLE_AFTER_DONE
    saved = ["v(done)", "v(ready)", *(f"v(code{index})" for index in range(CODE_BITS)), "v(a)", "v(b)", "v(strobe)",
             "i(vanalog)", "v(xadc.vcmi)", "v(xadc.vcmo)", "v(xadc.o1p)", "v(xadc.o1n)", "v(xadc.o2p)", "v(xadc.o2n)", *(f"v({node})" for pair in SUMMING.values() for node in pair)]
    deck = f"""* snipe-tally conversion at vin = {vin_vr} VR
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {TOP}

.param vin_diff = {vin_vr * VR}
.param supply = {vdd}
.param logic_supply = {vddd}

* Supplies, ramped up in pd because the operating point at full supply fails at ss and -40 C
vanalog vdda 0 pwl(0 0 {SUPPLY_RAMP} {{supply}})

* Input and reference through their source impedances, ramped with the supply
* Every source starts at zero, so that the operating point converges without ngspice's transient
* fallback, which would run the bench clock's events ahead of the transient and stop the sequencer.
vinp inp_source 0 pwl(0 0 {SUPPLY_RAMP} {{{INPUT_COMMON_MODE} + vin_diff / 2}})
vinn inn_source 0 pwl(0 0 {SUPPLY_RAMP} {{{INPUT_COMMON_MODE} - vin_diff / 2}})
rinp inp_source inp 1k
rinn inn_source inn 1k
vrefp refp_source 0 pwl(0 0 {SUPPLY_RAMP} 0.8)
vrefn refn_source 0 pwl(0 0 {SUPPLY_RAMP} 0.4)
rrefp refp_source refp 1k
rrefn refn_source refn 1k

* Clock into the sequencer at the instants where its bridge would switch
aclock [dclk] bench_clock
.model bench_clock d_source(input_file="{folder / 'clock.txt'}")

* Power-down and start from the logic supply
vpd pd_source 0 pwl(0 0 {SUPPLY_RAMP} {{logic_supply}} {RELEASE} {{logic_supply}} {RELEASE + 1e-9} 0)
vstart start_source 0 pwl(0 0 {START} 0 {START + 1e-9} {{logic_supply}})
rpd pd_source pd 1k
rstart start_source start 1k

* Sequencer
.include {HOOKUP}
.model sequencer d_cosim simulation="{COSIM}"

* Converter
xadc vdda 0 inp inn refp refn pd {" ".join(LINES)} a b ready snipe_tally_analog

* Keep the default trapezoidal method and tolerances, which take half the time of gear at 1e-4
.options reltol=1e-3 klu
.control
set num_threads=1
save {" ".join(saved)}
tran 0.5n {stop:.9g} 0 2n
rusage all
set wr_singlescale
set wr_vecnames
wrdata convert.txt {" ".join(saved)}
quit
.endc
.end
"""
    (folder / "convert.cir").write_text(deck)
    write_clock(folder / "clock.txt", stop)


def write_clock(path, stop):
    """The bench clock as d_source edges, each where a 1 ns edge crosses mid-supply plus the bridge's delay.

    The clock reaches only the sequencer, so it enters as a digital source: an analog clock would put
    four breakpoints into every cycle and the bridge would take its edge at the first time point past
    mid-supply, which moves with the time step."""
    lines = ["* time clock", "0 0s"]
    for cycle in range(math.ceil(stop / CLOCK) + 1):
        rise = FIRST_EDGE + BRIDGE_DELAY + cycle * CLOCK
        lines.append(f"{rise:.6e} 1s")
        lines.append(f"{rise + CLOCK / 2:.6e} 0s")
    path.write_text("\n".join(lines) + "\n")


def simulate(folder):
    print("convert: running ngspice", flush=True)
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "convert.cir"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "ngspice.log").read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed with exit code {result.returncode}; see ngspice.log")
    for stopped in ("Timestep too small", "simulation interrupted", "simulation(s) aborted",
                    "d_cosim failed to load", "Transient op started"):
        if stopped.lower() in text.lower():
            raise MeasureError(f"ngspice reports '{stopped}'; see ngspice.log")
    if not (folder / "convert.txt").exists():
        raise MeasureError("ngspice wrote no convert.txt; see ngspice.log")


def bit_at(time, values, moment, threshold):
    return 1 if measure.value_at(time, values, moment) > threshold else -1


def registered_bits(table, vdd):
    """The bits that the sequencer registered, read from the comparator outputs just before each capturing edge.

    The sequencer takes a and b on the falling clock edge in the middle of each strobe slot."""
    time = measure.column(table, "time")
    a_wave, b_wave = measure.column(table, "v(a)"), measure.column(table, "v(b)")
    threshold = vdd / 2
    a_bits, b_bits = [[], []], [[0], [0]]
    for half in range(2):
        for period in range(HALF_PERIODS):
            moment = slot_start(half, period, 4) + CAPTURE_DELAY - 2e-9
            if period <= 72:
                a_bits[half].append(bit_at(time, a_wave, moment, threshold))
            if period >= 1:
                b_bits[half].append(bit_at(time, b_wave, moment, threshold))
    residue = bit_at(time, b_wave, slot_start(1, HALF_PERIODS, 1) + CAPTURE_DELAY - 2e-9, threshold)
    return a_bits, b_bits, residue


def read_streams(table, vdd):
    """The registered bits, which must toggle in both halves."""
    a_bits, b_bits, residue = registered_bits(table, vdd)
    measure.check_toggles("a", a_bits)
    measure.check_toggles("b", [bits[1:] for bits in b_bits])
    return a_bits, b_bits, residue


def read_code(table, vddd, moment):
    time = measure.column(table, "time")
    code = 0
    for index in range(CODE_BITS):
        if measure.value_at(time, measure.column(table, f"v(code{index})"), moment) > vddd / 2:
            code |= 1 << index
    return code - (1 << CODE_BITS) if code >= 1 << (CODE_BITS - 1) else code


def check_strobes(table, vddd):
    time = measure.column(table, "time")
    strobes = measure.rising_edges(time, measure.column(table, "v(strobe)"), vddd / 2)
    expected = 2 * HALF_PERIODS + 1
    if len(strobes) != expected:
        raise MeasureError(f"{len(strobes)} strobes, not {expected}")


def common_modes(table):
    """Worst distance of each OTA's input common mode from vcmi at phi2 of the listed periods."""
    time = measure.column(table, "time")
    vcmi = measure.column(table, "v(xadc.vcmi)")
    worst = {}
    for ota, (plus, minus) in SUMMING.items():
        plus_wave, minus_wave = measure.column(table, f"v({plus})"), measure.column(table, f"v({minus})")
        distances = []
        for half in range(2):
            for period in CM_PERIODS:
                moment = slot_start(half, period, 4) - 2e-9
                common = (measure.value_at(time, plus_wave, moment) + measure.value_at(time, minus_wave, moment)) / 2
                distance = common - measure.value_at(time, vcmi, moment)
                print(f"{ota} input common mode, half {half} period {period}: {distance * 1e3:+.1f} mV from vcmi")
                distances.append(distance)
        worst[ota] = measure.worst(distances)
    return worst


def release_modes(table):
    """Print each OTA's input and output common mode at the ends of slots 0, 1 and 3 of period 0 of both halves.

    integrator1 is reset in slots 0 and 1 of period 0, so these moments span the release of its reset and its first
    transfer. integrator2 is reset through period 0 of the first half and exchanges Ci2 from slot 2 of the second."""
    time = measure.column(table, "time")
    vcmi = measure.column(table, "v(xadc.vcmi)")
    vcmo = measure.column(table, "v(xadc.vcmo)")
    outputs = {"ota1": ("xadc.o1p", "xadc.o1n"), "ota2": ("xadc.o2p", "xadc.o2n")}
    moments = {"end of slot 0": (0, 1, -2e-9), "end of slot 1": (0, 2, -2e-9), "end of slot 3": (0, 4, -2e-9)}
    for ota, (plus, minus) in SUMMING.items():
        waves = [measure.column(table, f"v({node})") for node in (plus, minus, *outputs[ota])]
        for half in range(2):
            for label, (period, slot, shift) in moments.items():
                moment = slot_start(half, period, slot) + shift
                level = [measure.value_at(time, wave, moment) for wave in waves]
                input_mv = ((level[0] + level[1]) / 2 - measure.value_at(time, vcmi, moment)) * 1e3
                output_mv = ((level[2] + level[3]) / 2 - measure.value_at(time, vcmo, moment)) * 1e3
                print(f"{ota} half {half}, {label}: input common mode {input_mv:+.1f} mV from vcmi, "
                      f"output {output_mv:+.1f} mV from vcmo")


def supply_current(table, start, end):
    time = measure.column(table, "time")
    current = measure.column(table, "i(vanalog)")
    charge = 0.0
    for index in range(1, len(time)):
        if time[index] <= start or time[index - 1] >= end:
            continue
        left, right = max(time[index - 1], start), min(time[index], end)
        charge += -(current[index - 1] + current[index]) / 2 * (right - left)
    return charge / (end - start)


def evaluate(table, vin_vr, vdd, vddd):
    time = measure.column(table, "time")
    expected = done_due()
    ready = measure.rising_edges(time, measure.column(table, "v(ready)"), vdd / 2)
    if not ready:
        raise MeasureError("ready never rose")
    print(f"convert: ready rose at {ready[0] * 1e6:.3f} us")
    if ready[0] + CLOCK * (2 + 160 + 1) > START:
        raise MeasureError(f"ready rose at {ready[0] * 1e6:.3f} us, too late for the wake-up wait to end before the start")
    if time[-1] < expected + SETTLE_AFTER_DONE / 2:
        raise MeasureError(f"the record ends at {time[-1] * 1e6:.3f} us, before done is due")
    done = measure.check_done(measure.rising_edges(time, measure.column(table, "v(done)"), vddd / 2), expected, CLOCK / 2)
    code = read_code(table, vddd, done + 5e-9)
    check_strobes(table, vddd)
    a_bits, b_bits, residue = read_streams(table, vdd)
    count, decoded = measure.decode(a_bits, b_bits, residue)
    print(f"convert: a sums {[sum(bits) for bits in a_bits]}, b sums {[sum(bits[1:]) for bits in b_bits]}, residue {residue}")
    print(f"convert: raw count {count}, decoded code {decoded}, code register {code}")
    if decoded != code:
        raise MeasureError(f"the code register holds {code} but the registered bits decode to {decoded}")
    release_modes(table)
    worst = common_modes(table)
    for ota, distance in worst.items():
        if abs(distance) > CM_LIMIT:
            raise MeasureError(f"{ota} input common mode strays {distance * 1e3:+.1f} mV from vcmi")
    current = supply_current(table, slot_start(0, 0, 0), done)
    return {
        "err_lsb": measure.code_error(code, vin_vr),
        "code": code,
        "idd_ua": current * 1e6,
        "ota1_cm_mv": worst["ota1"] * 1e3,
        "ota2_cm_mv": worst["ota2"] * 1e3,
        "done_us": (done - RELEASE) * 1e6,
    }


def mismatch_sample(header_text):
    """Whether signoff's header draws the kit's mismatch for the low-voltage MOS devices."""
    corners = re.findall(r"^\.lib\s+\S*cornerMOSlv\.lib\s+(\w+)", header_text, re.MULTILINE | re.IGNORECASE)
    if len(corners) != 1:
        raise MeasureError(f"the header has {len(corners)} low-voltage MOS corner lines, not one")
    return corners[0].lower().endswith("_mismatch")


def model_code(folder, vin_vr):
    """The real-number model's code at the same input, with its parameters from block simulations at the same corner.

    The transistor run has no mismatch, so the model runs without the offset draw that the model bench adds."""
    parameters, _ = extract.extract(folder / "model_blocks", draw=False)
    code = converter.code(parameters, vin_vr, folder / "model", simulator="icarus")
    print(f"convert: model code {code}")
    return code


def run_conversion(bench):
    """Deck from signoff's environment, simulated, with the record that it wrote"""
    folder = Path(environment("DIR"))
    vin_vr = float(environment("VIN_VR"))
    vdd = float(environment("VDD"))
    vddd = float(environment("VDDD"))
    environment("NETLIST")
    environment("HEADER")
    if not COSIM.exists():
        raise MeasureError(f"{COSIM} is missing; run make cosim first")
    print(f"{bench}: corner {environment('CORNER')}, vin {vin_vr} VR, vdd {vdd} V", flush=True)
    write_deck(folder, vin_vr, vdd, vddd)
    simulate(folder)
    return folder, vin_vr, vdd, vddd, measure.read_table(folder / "convert.txt")


def main():
    try:
        folder, vin_vr, vdd, vddd, table = run_conversion("convert")
        figures = evaluate(table, vin_vr, vdd, vddd)
        if mismatch_sample(Path(environment("HEADER")).read_text()):
            print("convert: a mismatch sample, so the model, which has no mismatch here, is not run")
        else:
            figures["model_lsb"] = abs(model_code(folder, vin_vr) - figures["code"])
    except (MeasureError, ModelError, ExtractError, OSError) as error:
        print(f"convert: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(measure.figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())

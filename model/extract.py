"""Model parameters from block simulations at one corner"""

import math
import os
import re
import statistics
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OTA1_LOOP = ROOT / "benches" / "ota1_loop.sp"
OTA2_LOOP = ROOT / "benches" / "ota2_loop.sp"
INT1_STEP = ROOT / "benches" / "int1_step.sp"
INT2_STEP = ROOT / "benches" / "int2_step.sp"
CLOCK_DEAD = ROOT / "benches" / "clock_dead.sp"

VR = 0.4

# Mismatch draw of ota1's input offset
SEEDS = range(1, 9)
OFFSET_SIGMAS = 3.0

# A transfer lasts two slots, shortened by the driver's dead time at its start
# and lengthened by the fall delay of its early line at its end
SLOT = 62.5e-9

# Step figures that the integrator decks print
STEPS = ["ref_v", "start_a_v", "end_a_v", "start_b_v", "end_b_v"]

# End of the ota1_loop transient, in phi2 after the reset, where the summing
# nodes hold the input offset
OFFSET_AT = 7.6875e-6

STOPPED = ("timestep too small", "simulation interrupted", "simulation(s) aborted", "no simulations run")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}


class ExtractError(Exception):
    pass


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise ExtractError(f"SIGNOFF_{name} is not set; run this bench through signoff")
    return value


def spice_number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not found:
        raise ExtractError(f"'{text}' is not a SPICE number")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def joined_lines(text):
    """The netlist's lines, with continuation lines joined to the line above."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Instance lines of each subcircuit, with continuation lines joined."""
    lines = joined_lines(text)
    blocks, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current = words[1].lower()
            blocks[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None:
            blocks[current].append(words)
    return blocks


def flat(netlist_text, cell="integrator1", child="ota1"):
    """Whether cell is flat, as its layout extraction gives it, rather than holding child as an instance."""
    blocks = subcircuits(netlist_text)
    if cell not in blocks:
        raise ExtractError(f"the netlist has no subcircuit {cell}")
    return not any(words[0].lower().startswith("x") and words[-1].lower() == child for words in blocks[cell])


def nets(netlist_text, cell):
    """Every net of a subcircuit: its ports and the nodes of its instances."""
    blocks = subcircuits(netlist_text)
    if cell not in blocks:
        raise ExtractError(f"the netlist has no subcircuit {cell}")
    found = set()
    for line in joined_lines(netlist_text):
        words = line.lower().split()
        if len(words) > 1 and words[0] == ".subckt" and words[1] == cell:
            found.update(word for word in words[2:] if "=" not in word)
    for words in blocks[cell]:
        nodes = [word.lower() for word in words if "=" not in word]
        found.update(nodes[1:-1] if nodes[0].startswith("x") else nodes[1:])
    return found


def has_net(netlist_text, cell, path):
    """Whether a dotted path such as xota.cm names a net of the cell or of a subcircuit inside it."""
    head, _, rest = path.lower().partition(".")
    if not rest:
        return head in nets(netlist_text, cell)
    for words in subcircuits(netlist_text).get(cell, []):
        if words[0].lower() == head:
            child = [word for word in words if "=" not in word][-1].lower()
            return has_net(netlist_text, child, rest)
    return False


def dangling(deck_text, netlist_text, instance="x1", cell="integrator1"):
    """Nets that the deck reaches inside the instance and the cell does not have."""
    reached = {match.lower() for match in re.findall(rf"\b{instance}\.([\w.]+)", deck_text, re.IGNORECASE)}
    return sorted(path for path in reached if not has_net(netlist_text, cell, path))


def inner_names(text, netlist_text):
    """Deck text with the nets inside ota1 named as the netlist has them: x1.xota.cm, or x1.xota_cm when extracted."""
    if not flat(netlist_text):
        return text
    return re.sub(r"\.xota\.(\w)", r".xota_\1", text)


def mismatch_header(header_text, seed):
    """The corner's header with the kit's mismatch models for the low-voltage MOS and the given seed."""
    lines, changed = [], 0
    for line in header_text.splitlines():
        if re.match(r"\.option\s+seed\s*=", line.strip(), re.IGNORECASE):
            continue
        match = re.fullmatch(r"(\.lib\s+\S*cornerMOSlv\.lib\s+)(mos_\w+?)(_mismatch)?\s*", line, re.IGNORECASE)
        if match:
            line = f"{match.group(1)}{match.group(2)}_mismatch"
            changed += 1
        lines.append(line)
    if changed != 1:
        raise ExtractError(f"the header has {changed} low-voltage MOS corner lines, not one")
    lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def deck_body(path, until_control=False):
    """The deck's text below its title line, or only its circuit."""
    lines = Path(path).read_text().splitlines()[1:]
    if until_control:
        ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
        if not ends:
            raise ExtractError(f"{path.name} has no .control block")
        lines = lines[:ends[0]]
    return "\n".join(lines) + "\n"


def simulate(folder, name, header, netlist, body):
    """Run one deck through ngspice and return the figures that it echoes."""
    deck = folder / f"{name}.sp"
    deck.write_text(f"* model extraction: {name}\n.include {header}\n.include {netlist}\n{body}")
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise ExtractError(f"{name}: ngspice exited with {result.returncode}; see {log}")
    for stopped in STOPPED:
        if stopped in text.lower():
            raise ExtractError(f"{name}: ngspice reports '{stopped}'; see {log}")
    figures = {}
    for key, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.MULTILINE):
        try:
            figures[key] = float(value)
        except ValueError:
            pass
    return figures


def require(figures, names, where):
    for name in names:
        if name not in figures or not math.isfinite(figures[name]):
            raise ExtractError(f"{where} printed no {name}")
    return [figures[name] for name in names]


def offset_control():
    return f"""
.control
set num_threads=1
tran 1n {OFFSET_AT:g}
let last = length(time) - 1
let reached = time[last]
if reached < {OFFSET_AT:g} - 1n
  echo "offset transient stopped at $&reached s"
  quit 1
end
let offset = v(x1.sump)[last] - v(x1.sumn)[last]
let output = v(o1p)[last] - v(o1n)[last]
echo "offset_v = $&offset"
echo "output_v = $&output"
quit 0
.endc
.end
"""


def alpha(steps, gain, shortfall=0.0):
    """Cs over Ci that makes the model's charge equation give both simulated reference steps.

    steps holds the reference and the output before and after a transfer of +VR (a) and of
    -VR (b). The offset cancels between the two steps, and the output sign is taken from them.
    Each step is first scaled up by the share that the model's settling leaves out, so that the
    model with this alpha, its gain and its settling lands on the simulated output.
    """
    reference, start_a, end_a, start_b, end_b = (steps[name] for name in STEPS)
    if reference <= 0 or gain <= 1 or not 0 <= shortfall < 1:
        raise ExtractError(f"a reference of {reference} V, a gain of {gain} or a settling shortfall of "
                           f"{shortfall} gives no alpha")
    end_a = start_a + (end_a - start_a) / (1 - shortfall)
    end_b = start_b + (end_b - start_b) / (1 - shortfall)
    sign = 1.0 if end_a - start_a > end_b - start_b else -1.0
    rise = sign * ((end_a - start_a) - (end_b - start_b))
    return rise * (1 + 1 / gain) / (2 * reference - sign * (end_a - end_b) / gain)


def transfer_window(dead_ns, fall_ns):
    """Time for which a transfer switch conducts, from the driver's edges at this corner."""
    if dead_ns <= 0 or fall_ns <= 0:
        raise ExtractError(f"driver edges of {dead_ns} and {fall_ns} ns are out of order")
    return 2 * SLOT - dead_ns * 1e-9 + fall_ns * 1e-9


def integrator1_deck(deck, netlist_text):
    """A deck around integrator1 as x1, with its inner nets named as the netlist has them."""
    body = inner_names(deck_body(deck), netlist_text)
    missing = dangling(body, netlist_text)
    if missing:
        raise ExtractError(f"{deck.name} reaches nets that integrator1 does not have: {', '.join(missing)}")
    return body


def loop(folder, header, netlist, body, name):
    """OTA gain in dB and loop unity gain in MHz from a loop deck."""
    print(f"model: running {name}", flush=True)
    gain_db, unity_mhz = require(simulate(folder, name, header, netlist, body), ["gain_db", "ugf_mhz"], name)
    if unity_mhz <= 0:
        raise ExtractError(f"{name} gave a loop unity gain of {unity_mhz} MHz")
    print(f"model: {name}: {gain_db:.2f} dB, loop unity gain {unity_mhz:.2f} MHz")
    return gain_db, unity_mhz


def draw_offsets(folder, header, netlist, netlist_text, seeds):
    """ota1's input offset in each fixed-seed mismatch sample."""
    circuit = inner_names(deck_body(OTA1_LOOP, until_control=True), netlist_text) + offset_control()
    header_text = header.read_text()
    offsets = []
    for seed in seeds:
        sample_header = folder / f"mismatch_seed{seed}.spice"
        sample_header.write_text(mismatch_header(header_text, seed))
        print(f"model: ota1 offset, seed {seed}", flush=True)
        offset, = require(simulate(folder, f"ota1_offset_seed{seed}", sample_header, netlist, circuit),
                          ["offset_v"], f"seed {seed}")
        print(f"model: seed {seed}: {offset * 1e3:+.3f} mV")
        offsets.append(offset)
    if len(offsets) < 3:
        raise ExtractError("an offset sigma needs at least three seeds")
    sigma = statistics.stdev(offsets)
    if sigma == 0:
        raise ExtractError("every seed gave the same offset, so the mismatch models were not applied")
    return offsets


def extract(folder, seeds=SEEDS, draw=True):
    """Model parameters at the corner that signoff gives, with a record of where each came from.

    Without the draw, the mismatch runs of ota1's input offset are skipped and OFFSET1 is 0, which
    is what a comparison with a transistor run without mismatch needs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(environment("HEADER"))
    netlist = Path(environment("NETLIST"))
    netlist_text = netlist.read_text()

    # Gain and loop unity gain of each OTA in its integrating phase
    gain1_db, unity1_mhz = loop(folder, header, netlist, integrator1_deck(OTA1_LOOP, netlist_text), "ota1_loop")
    gain2_db, unity2_mhz = loop(folder, header, netlist, deck_body(OTA2_LOOP), "ota2_loop")
    gain1, gain2 = 10 ** (gain1_db / 20), 10 ** (gain2_db / 20)

    # Transfer window from one phase-line driver
    print("model: running clock_dead", flush=True)
    dead_ns, fall_ns = require(simulate(folder, "clock_dead", header, netlist, deck_body(CLOCK_DEAD)),
                               ["dead_ns", "fall_ns"], "clock_dead")
    transfer = transfer_window(dead_ns, fall_ns)
    print(f"model: dead time {dead_ns:.2f} ns, early fall {fall_ns:.2f} ns, transfer {transfer * 1e9:.2f} ns")

    # Share of each step that first-order settling leaves out
    shortfall1 = math.exp(-2 * math.pi * unity1_mhz * 1e6 * transfer)
    shortfall2 = math.exp(-2 * math.pi * unity2_mhz * 1e6 * transfer)

    # Reference transfer of each integrator on its transistors
    alphas = {}
    steps_decks = (("int1_step", integrator1_deck(INT1_STEP, netlist_text), gain1, shortfall1),
                   ("int2_step", deck_body(INT2_STEP), gain2, shortfall2))
    for name, body, gain, shortfall in steps_decks:
        print(f"model: running {name}", flush=True)
        figures = simulate(folder, name, header, netlist, body)
        steps = dict(zip(STEPS, require(figures, STEPS, name)))
        alphas[name] = alpha(steps, gain, shortfall)
        print(f"model: {name}: steps {(steps['end_a_v'] - steps['start_a_v']) * 1e3:+.3f} and "
              f"{(steps['end_b_v'] - steps['start_b_v']) * 1e3:+.3f} mV for {steps['ref_v']:.4f} V, "
              f"alpha {alphas[name]:.5f} with the gain term")

    # Input offset of ota1 over fixed seeds
    offsets = draw_offsets(folder, header, netlist, netlist_text, seeds) if draw else []
    sigma = statistics.stdev(offsets) if draw else 0.0

    parameters = {
        "VR": VR,
        "ALPHA1": alphas["int1_step"],
        "ALPHA2": alphas["int2_step"],
        "GAIN1": gain1,
        "GAIN2": gain2,
        "OFFSET1": OFFSET_SIGMAS * sigma,
        "OFFSET2": 0.0,
        "OFFSET_A": 0.0,
        "OFFSET_B": 0.0,
        "UNITY1": unity1_mhz * 1e6,
        "UNITY2": unity2_mhz * 1e6,
        "TRANSFER": transfer,
    }
    record = {
        "gain1_db": gain1_db,
        "gain2_db": gain2_db,
        "unity1_mhz": unity1_mhz,
        "unity2_mhz": unity2_mhz,
        "alpha1": alphas["int1_step"],
        "alpha2": alphas["int2_step"],
        "transfer_ns": transfer * 1e9,
        "shortfall1": shortfall1,
        "shortfall2": shortfall2,
        "offset1_sigma_mv": sigma * 1e3,
        "offset1_mean_mv": statistics.mean(offsets) * 1e3 if draw else 0.0,
        "offset1_mv": OFFSET_SIGMAS * sigma * 1e3,
        "offset_seeds": len(offsets),
    }
    return parameters, record

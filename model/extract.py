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

VR = 0.4

# cap_cmim density and fringe, from the kit's figures
AREA_F_PER_M2 = 1.5e-3
PERIMETER_F_PER_M = 40e-12
SIDE_MISMATCH = 0.01

# Mismatch draw of ota1's input offset
SEEDS = range(1, 9)
OFFSET_SIGMAS = 3.0

# Transfer window for settling: two slots less the dead times and the edges
TRANSFER = 117e-9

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


def mim(words):
    """Capacitance of one cap_cmim instance line."""
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = value
    if "w" not in values or "l" not in values:
        raise ExtractError(f"{words[0]} has no w or l")
    width, length = spice_number(values["w"]), spice_number(values["l"])
    copies = spice_number(values.get("m", "1"))
    if width <= 0 or length <= 0 or copies < 1:
        raise ExtractError(f"{words[0]} has w = {width}, l = {length}, m = {copies}")
    return copies * (AREA_F_PER_M2 * width * length + PERIMETER_F_PER_M * 2 * (width + length))


# Plates of each capacitor, by the integrators' own nets, which keep their names
# when the cell is extracted from its layout
PLATES = {
    "integrator1": {("CS1", "p"): ("tpp", "bpp"), ("CS1", "n"): ("tpn", "bpn"),
                    ("CI1", "p"): ("sump", "c1p"), ("CI1", "n"): ("sumn", "c1n")},
    "integrator2": {("CS2", "p"): ("tp", "bp"), ("CS2", "n"): ("tn", "bn"),
                    ("CI2", "p"): ("cps", "cpo"), ("CI2", "n"): ("cns", "cno")},
}


def capacitors(netlist_text):
    """Cs1, Ci1, Cs2 and Ci2 for one side, each the mean of its two sides, summed over the cap_cmim units between their plates."""
    blocks = subcircuits(netlist_text)
    found = {}
    for cell, plates in PLATES.items():
        if cell not in blocks:
            raise ExtractError(f"the netlist has no subcircuit {cell}")
        sides = {}
        for words in blocks[cell]:
            if len(words) < 4 or words[3].lower() != "cap_cmim":
                continue
            terminals = (words[1].lower(), words[2].lower())
            for key, pair in plates.items():
                if terminals == pair:
                    sides[key] = sides.get(key, 0.0) + mim(words)
        for name in sorted({key[0] for key in plates}):
            plus, minus = sides.get((name, "p")), sides.get((name, "n"))
            if plus is None or minus is None:
                raise ExtractError(f"{cell} lacks a cap_cmim {name} on one side")
            if abs(plus - minus) > SIDE_MISMATCH * (plus + minus) / 2:
                raise ExtractError(f"{name} differs between sides: {plus * 1e15:.2f} and {minus * 1e15:.2f} fF")
            found[name] = (plus + minus) / 2
    return found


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


def extract(folder, seeds=SEEDS):
    """Model parameters at the corner that signoff gives, with a record of where each came from."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(environment("HEADER"))
    netlist = Path(environment("NETLIST"))

    # Capacitors
    caps = capacitors(netlist.read_text())
    for name, value in caps.items():
        print(f"model: {name} = {value * 1e15:.2f} fF")

    # Loop gain of each integrator in its integrating phase
    netlist_text = netlist.read_text()
    print("model: running ota1_loop", flush=True)
    loop1 = inner_names(deck_body(OTA1_LOOP), netlist_text)
    missing = dangling(loop1, netlist_text)
    if missing:
        raise ExtractError(f"ota1_loop reaches nets that integrator1 does not have: {', '.join(missing)}")
    gain1_db, unity1_mhz = require(simulate(folder, "ota1_loop", header, netlist, loop1),
                                   ["gain_db", "ugf_mhz"], "ota1_loop")
    print("model: running ota2_loop", flush=True)
    gain2_db, unity2_mhz = require(simulate(folder, "ota2_loop", header, netlist, deck_body(OTA2_LOOP)),
                                   ["gain_db", "ugf_mhz"], "ota2_loop")
    if unity1_mhz <= 0 or unity2_mhz <= 0:
        raise ExtractError("a loop unity-gain frequency is not positive")
    print(f"model: ota1 {gain1_db:.2f} dB, loop unity gain {unity1_mhz:.2f} MHz")
    print(f"model: ota2 {gain2_db:.2f} dB, loop unity gain {unity2_mhz:.2f} MHz")

    # Input offset of ota1 over fixed seeds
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

    parameters = {
        "VR": VR,
        "CS1": caps["CS1"],
        "CI1": caps["CI1"],
        "CS2": caps["CS2"],
        "CI2": caps["CI2"],
        "GAIN1": 10 ** (gain1_db / 20),
        "GAIN2": 10 ** (gain2_db / 20),
        "OFFSET1": OFFSET_SIGMAS * sigma,
        "OFFSET2": 0.0,
        "OFFSET_A": 0.0,
        "OFFSET_B": 0.0,
        "UNITY1": unity1_mhz * 1e6,
        "UNITY2": unity2_mhz * 1e6,
        "TRANSFER": TRANSFER,
    }
    record = {
        "gain1_db": gain1_db,
        "gain2_db": gain2_db,
        "unity1_mhz": unity1_mhz,
        "unity2_mhz": unity2_mhz,
        "alpha1": caps["CS1"] / caps["CI1"],
        "alpha2": caps["CS2"] / caps["CI2"],
        "offset1_sigma_mv": sigma * 1e3,
        "offset1_mean_mv": statistics.mean(offsets) * 1e3,
        "offset1_mv": OFFSET_SIGMAS * sigma * 1e3,
        "offset_seeds": len(offsets),
    }
    return parameters, record

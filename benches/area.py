#!/usr/bin/env python3
"""Block area estimate from the devices"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "snipe_tally_analog.spice"
NETLISTS = ROOT / "build" / "netlist"
DRAWN = "integrator1"

# Device footprints in um: a MOSFET takes its gate plus source and drain strips on each side,
# a resistor body takes its own width again as spacing, and a capacitor takes its plate plus an edge ring
MOS_STRIP = 0.5
MOS_END = 0.6
RESISTOR_PITCH = 2.0
RESISTOR_HEAD = 2.0
CAP_RING = 1.2

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class AreaError(Exception):
    pass


def number(text):
    """A SPICE value in metres, returned in um."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not match:
        raise AreaError(f"cannot read the value '{text}'")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0) * 1e6


def parameters(fields):
    return {key.lower(): value for key, value in (field.split("=", 1) for field in fields if "=" in field)}


def device_area(model, values):
    """Footprint of one kit device in um^2, or None for a subcircuit instance."""
    if model.startswith("sg13_lv_"):
        width, length = number(values["w"]), number(values["l"])
        fingers = int(values.get("ng", "1"))
        return (fingers * length + (fingers + 1) * MOS_STRIP) * (width / fingers + 2 * MOS_END)
    if model == "cap_cmim":
        return (number(values["w"]) + CAP_RING) * (number(values["l"]) + CAP_RING)
    if model == "rppd":
        segments = int(values.get("b", "0")) + 1
        width, length = number(values["w"]), number(values["l"])
        return segments * (width * RESISTOR_PITCH) * (length + RESISTOR_HEAD)
    return None


def read_subcircuits(paths):
    """Each subcircuit's own device area and its instances of other subcircuits."""
    cells = {}
    for path in paths:
        current = None
        lines = path.read_text().splitlines()
        joined = []
        for line in lines:
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        for line in joined:
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt":
                current = fields[1].lower()
                cells[current] = {"devices": 0.0, "count": 0, "children": []}
            elif keyword == ".ends":
                current = None
            elif current and keyword.startswith("x"):
                plain = [field for field in fields[1:] if "=" not in field]
                model = plain[-1].lower()
                if "m" in parameters(fields[1:]) and parameters(fields[1:])["m"] != "1":
                    raise AreaError(f"{fields[0]} in {path.name} has m={parameters(fields[1:])['m']}")
                area = device_area(model, parameters(fields[1:]))
                if area is None:
                    cells[current]["children"].append(model)
                else:
                    cells[current]["devices"] += area
                    cells[current]["count"] += 1
    return cells


def total(cells, name, seen=()):
    if name not in cells:
        raise AreaError(f"no subcircuit {name} in the netlists")
    if name in seen:
        raise AreaError(f"{name} instantiates itself")
    cell = cells[name]
    area, count = cell["devices"], cell["count"]
    for child in cell["children"]:
        child_area, child_count = total(cells, child, (*seen, name))
        area += child_area
        count += child_count
    return area, count


def drawn_area(gds):
    """Bounding box of the drawn cell in um^2."""
    try:
        import klayout.db as db
    except ImportError as error:
        raise AreaError(f"the klayout module is needed to read {gds}: {error}")
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    return box.width() * box.height(), box.width(), box.height()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(ROOT / "build" / "layout" / "integrator1.gds"))
    arguments = parser.parse_args()
    try:
        print("area: reading the leaf netlists and the analog top", flush=True)
        cells = read_subcircuits(sorted(NETLISTS.glob("*.spice")) + [TOP])
        top = cells.get("snipe_tally_analog")
        if top is None:
            raise AreaError("no snipe_tally_analog in the analog top")
        instances = {}
        for child in top["children"]:
            instances[child] = instances.get(child, 0) + 1

        # Scale every block by the drawn cell's ratio of drawn to device area
        area, width, height = drawn_area(arguments.gds)
        devices, _ = total(cells, DRAWN)
        ratio = area / devices
        print(f"area: {DRAWN} drawn {width:.1f} by {height:.1f} um, {area:.0f} um^2, "
              f"{devices:.0f} um^2 of device footprints, ratio {ratio:.2f}")

        print("| Block | Instances | Devices | Device footprint (um^2) | Area (um^2) | Source |")
        print("|---|---|---|---|---|---|")
        whole = 0.0
        for name in sorted(instances, key=lambda cell: (cell != DRAWN, cell)):
            block, count = total(cells, name)
            each = area if name == DRAWN else block * ratio
            source = "drawn" if name == DRAWN else "estimate"
            print(f"| {name} | {instances[name]} | {count * instances[name]} | {block * instances[name]:.0f} "
                  f"| {each * instances[name]:.0f} | {source} |")
            whole += each * instances[name]
        print(f"analog_area_um2 = {whole:.0f}")
    except (AreaError, OSError, KeyError, ValueError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

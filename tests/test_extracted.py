"""The extracted integrator1: the model's ota1_loop deck and the couplings between its sides"""

import os
import re
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import extract  # noqa: E402
from extract import ExtractError  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted" / "integrator1.spice"
COUPLING_CASE = ROOT / "tests" / "cases" / "couplings.spice"
COMPARATOR = ROOT / "build" / "netlist" / "comparator.spice"
BIAS = ROOT / "build" / "netlist" / "bias.spice"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# Typical corner, as the converter's tt
HEADER = f"""* tt
.lib {MODELS}/models/cornerMOSlv.lib mos_tt
.lib {MODELS}/models/cornerMOShv.lib mos_tt
.lib {MODELS}/models/cornerRES.lib res_typ
.lib {MODELS}/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
"""


def read(path):
    if not path.exists():
        raise AssertionError(f"{path} is missing; run make extract first")
    return path.read_text()


# Nets of each side, in mirror order, summing node first
SIDES = (("sump", "tpp", "bpp", "c1p", "o1p"), ("sumn", "tpn", "bpn", "c1n", "o1n"))
MATCH_FF = 1.0


def mirror(net):
    for side, other in (SIDES, SIDES[::-1]):
        if net in side:
            return other[side.index(net)]
    return net


def capacitor_value(words):
    """Capacitance of one capacitor line, from its c= or value= key or its first word after the nodes."""
    for word in words[3:]:
        key, equals, value = word.partition("=")
        if equals and key.lower() in ("c", "value"):
            return extract.spice_number(value)
    if len(words) < 4:
        raise ExtractError(f"capacitor {words[0]} has no value")
    return extract.spice_number(words[3])


def couplings(netlist_text, cell="integrator1"):
    """Capacitance between each pair of nets of a cell in femtofarads, summed over its capacitors."""
    blocks = extract.subcircuits(netlist_text)
    if cell not in blocks:
        raise ExtractError(f"the netlist has no subcircuit {cell}")
    if not re.search(r"^\.ends\b", netlist_text, re.IGNORECASE | re.MULTILINE):
        raise ExtractError(f"the netlist stops before the end of {cell}")
    found = {}
    for words in blocks[cell]:
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise ExtractError(f"capacitor line '{' '.join(words)}' has fewer than two nodes and a value")
        value = capacitor_value(words) * 1e15
        if not value >= 0:
            raise ExtractError(f"capacitor {words[0]} has {value} fF")
        pair = frozenset((words[1].lower(), words[2].lower()))
        found[pair] = found.get(pair, 0.0) + value
    if not found:
        raise ExtractError(f"{cell} holds no capacitor, so it was not extracted with its parasitics")
    return found


def coupling(found, first, second):
    return found.get(frozenset((first, second)), 0.0)


class CouplingReaderTests(unittest.TestCase):

    def test_reads_continuation_lines_and_sums_pairs(self):
        print("extracted: the coupling reader joins continuation lines and sums each pair")
        found = couplings(read(COUPLING_CASE))
        self.assertAlmostEqual(coupling(found, "sump", "c1p"), 2.5)
        self.assertAlmostEqual(coupling(found, "sumn", "c1n"), 2.5)
        self.assertAlmostEqual(coupling(found, "sump", "c1n"), 1.25)
        self.assertAlmostEqual(coupling(found, "c1p", "sumn"), 1.2)
        self.assertAlmostEqual(coupling(found, "sump", "vssa"), 3.0)

    def test_refuses_a_garbled_capacitor(self):
        print("extracted: the coupling reader refuses a capacitor without a value, a cell without capacitors and a netlist cut short")
        with self.assertRaises(ExtractError):
            couplings(".subckt integrator1 a b\nC0 a b\n.ends\n")
        with self.assertRaises(ExtractError):
            couplings(".subckt integrator1 a b\nC0 a b c1p\n.ends\n")
        with self.assertRaises(ExtractError):
            couplings(".subckt integrator1 a b\nX0 a b cap_cmim l=9.1u w=9.1u\n.ends\n")
        with self.assertRaises(ExtractError):
            couplings("* integrator1, extracted by Magic\n")
        with self.assertRaises(ExtractError):
            couplings(".subckt integrator1 a b\nC0 a b 1f\n")


class ExtractedCouplingTests(unittest.TestCase):

    def test_sides_couple_alike_to_the_summing_nodes(self):
        print(f"extracted: every coupling from a summing node to the other side matches its mirror within {MATCH_FF} fF")
        netlist = read(EXTRACTED)
        found = couplings(netlist)

        # require every net of the table, each with capacitors of its own
        present = extract.nets(netlist, "integrator1")
        coupled = set().union(*found)
        table_nets = set(SIDES[0] + SIDES[1] + ("vssa",))
        self.assertEqual(sorted(table_nets - present), [], "nets missing from the extraction")
        self.assertEqual(sorted(table_nets - coupled), [], "nets without a coupling capacitor")

        # tabulate each summing node against the other side, then against vssa
        failures = []
        print(f"  {'pair':<12} {'fF':>7}   {'mirror':<12} {'fF':>7}   {'diff':>6}")
        for net in SIDES[1][1:]:
            value = coupling(found, "sump", net)
            twin = coupling(found, "sumn", mirror(net))
            difference = value - twin
            print(f"  {'sump-' + net:<12} {value:7.2f}   {'sumn-' + mirror(net):<12} {twin:7.2f}   {difference:+6.2f}")
            if abs(difference) > MATCH_FF:
                failures.append(f"sump-{net} {value:.2f} fF against sumn-{mirror(net)} {twin:.2f} fF")
        for net in SIDES[0]:
            value = coupling(found, net, "vssa")
            twin = coupling(found, mirror(net), "vssa")
            print(f"  {net + '-vssa':<12} {value:7.2f}   {mirror(net) + '-vssa':<12} {twin:7.2f}   {value - twin:+6.2f}")
        self.assertEqual(failures, [])


class ExtractedLoopTests(unittest.TestCase):

    def test_loop_deck_reaches_only_extracted_nets(self):
        print("extracted: the model's ota1_loop deck reaches only nets of the extracted integrator1")
        netlist = read(EXTRACTED)
        self.assertTrue(extract.flat(netlist), "build/extracted/integrator1.spice still holds an ota1 instance")
        deck = extract.inner_names(extract.deck_body(extract.OTA1_LOOP), netlist)
        self.assertEqual(extract.dangling(deck, netlist), [])

    def test_loop_deck_runs_at_tt(self):
        print("extracted: the model's ota1_loop deck runs at tt on the extracted integrator1")
        netlist = read(EXTRACTED) + read(COMPARATOR) + read(BIAS)
        deck = extract.inner_names(extract.deck_body(extract.OTA1_LOOP), netlist)
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            init = ["set num_threads=1", "set ng_nomodcheck"]
            init += [f"osdi {path}" for path in sorted((MODELS / "osdi").glob("*.osdi"))]
            (folder / ".spiceinit").write_text("\n".join(init) + "\n")
            (folder / "header.spice").write_text(HEADER)
            (folder / "cells.spice").write_text(netlist)
            figures = extract.simulate(folder, "ota1_loop", folder / "header.spice", folder / "cells.spice", deck)
        gain_db, unity_mhz = extract.require(figures, ["gain_db", "ugf_mhz"], "ota1_loop")
        print(f"extracted: ota1 {gain_db:.2f} dB, loop unity gain {unity_mhz:.2f} MHz")
        self.assertGreater(gain_db, 60)
        self.assertGreater(unity_mhz, 10)


if __name__ == "__main__":
    unittest.main()

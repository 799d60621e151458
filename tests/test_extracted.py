"""The model's ota1_loop deck on the extracted integrator1"""

import os
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import extract  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted" / "integrator1.spice"
COMPARATOR = ROOT / "build" / "netlist" / "comparator.spice"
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


class ExtractedLoopTests(unittest.TestCase):

    def test_loop_deck_reaches_only_extracted_nets(self):
        print("extracted: the model's ota1_loop deck reaches only nets of the extracted integrator1")
        netlist = read(EXTRACTED)
        self.assertTrue(extract.flat(netlist), "build/extracted/integrator1.spice still holds an ota1 instance")
        deck = extract.inner_names(extract.deck_body(extract.OTA1_LOOP), netlist)
        self.assertEqual(extract.dangling(deck, netlist), [])

    def test_loop_deck_runs_at_tt(self):
        print("extracted: the model's ota1_loop deck runs at tt on the extracted integrator1")
        netlist = read(EXTRACTED) + read(COMPARATOR)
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

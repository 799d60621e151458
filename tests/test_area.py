"""Area estimate tests"""

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import area  # noqa: E402
from area import AreaError  # noqa: E402

NETLIST = """** two-level test netlist
.subckt leaf a b
XM1 a b b b sg13_lv_nmos w=2u l=0.5u ng=2 m=1
XC1 a b cap_cmim w=9.1u l=9.1u m=1
.ends
.subckt block a b
XR1 a b b rppd w=0.5u l=10u m=1 b=1
xleft a b leaf
xright b a
+ leaf
.ends
"""


def read(text):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "test.spice"
        path.write_text(text)
        return area.read_subcircuits([path])


class AreaTests(unittest.TestCase):

    def test_device_footprints(self):
        print("area: footprints of one device of each kind", flush=True)
        self.assertAlmostEqual(area.device_area("sg13_lv_nmos", {"w": "2u", "l": "0.5u", "ng": "2"}), 5.5)
        self.assertAlmostEqual(area.device_area("cap_cmim", {"w": "9.1u", "l": "9.1u"}), 10.3 * 10.3)
        self.assertAlmostEqual(area.device_area("rppd", {"w": "0.5u", "l": "10u", "b": "1"}), 24.0)
        self.assertIsNone(area.device_area("leaf", {}))

    def test_hierarchy_adds_every_instance(self):
        cells = read(NETLIST)
        leaf, leaf_count = area.total(cells, "leaf")
        block, block_count = area.total(cells, "block")
        self.assertAlmostEqual(leaf, 5.5 + 10.3 * 10.3)
        self.assertEqual(leaf_count, 2)
        self.assertAlmostEqual(block, 24.0 + 2 * leaf)
        self.assertEqual(block_count, 5)

    def test_garbled_value_fails(self):
        with self.assertRaises(AreaError):
            read(NETLIST.replace("w=2u", "w=2x"))

    def test_multiplier_fails(self):
        with self.assertRaises(AreaError):
            read(NETLIST.replace("ng=2 m=1", "ng=2 m=2"))

    def test_missing_subcircuit_fails(self):
        cells = read(NETLIST.replace("+ leaf", "+ stem"))
        with self.assertRaises(AreaError):
            area.total(cells, "block")


if __name__ == "__main__":
    unittest.main(verbosity=2)

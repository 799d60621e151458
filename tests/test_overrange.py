"""Over-range conversion bench tests"""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import convert  # noqa: E402
import overrange  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_convert import VDD, alternating, record  # noqa: E402


def full_positive(half, period):
    return 1 if half == 0 else -1


class OverrangeTests(unittest.TestCase):

    def test_stuck_a_streams_give_the_clipped_code(self):
        print("overrange: a stuck high in half 0 and low in half 1", flush=True)
        figures = overrange.evaluate(record(full_positive, alternating, code=2048), VDD, VDD)
        self.assertEqual(figures["code"], 2048)
        self.assertEqual(figures["raw_count"], 5403)
        self.assertEqual(figures["stuck_streams"], 2)

    def test_toggling_streams_count_no_stuck_stream(self):
        figures = overrange.evaluate(record(alternating, alternating), VDD, VDD)
        self.assertEqual(figures["code"], 0)
        self.assertEqual(figures["stuck_streams"], 0)

    def test_code_register_that_disagrees_is_refused(self):
        with self.assertRaises(MeasureError):
            overrange.evaluate(record(full_positive, alternating, code=-2048), VDD, VDD)

    def test_late_done_is_refused(self):
        with self.assertRaises(MeasureError):
            overrange.evaluate(record(full_positive, alternating, code=2048, done_shift=convert.CLOCK), VDD, VDD)

    def test_missing_column_is_refused(self):
        table = dict(record(alternating, alternating))
        del table["v(a)"]
        with self.assertRaises(MeasureError):
            overrange.evaluate(table, VDD, VDD)


if __name__ == "__main__":
    unittest.main(verbosity=2)

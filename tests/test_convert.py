"""Conversion bench guard tests"""

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import convert  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2


def bit_of(bits, half, period):
    return bits(half, period) if 0 <= period < convert.HALF_PERIODS else -1


def record(a_bits, b_bits, done_shift=0.0, code=0, ready_at=0.8e-6, strobe_count=None):
    """A synthetic record of one conversion, four samples a slot."""
    step = convert.CLOCK / 4
    done = convert.done_due() + done_shift
    stop = convert.done_due() + convert.SETTLE_AFTER_DONE
    strobes = [convert.slot_start(half, period, 4) for half in range(2) for period in range(convert.HALF_PERIODS)]
    strobes.append(convert.slot_start(1, convert.HALF_PERIODS, 1))
    if strobe_count is not None:
        strobes = strobes[:strobe_count]
    names = ["time", "v(done)", "v(ready)", *(f"v(code{index})" for index in range(convert.CODE_BITS)),
             "v(a)", "v(b)", "v(strobe)", "i(vanalog)", "v(xadc.vcmi)", "v(xadc.vcmo)",
             "v(xadc.o1p)", "v(xadc.o1n)", "v(xadc.o2p)", "v(xadc.o2n)",
             *(f"v({node})" for pair in convert.SUMMING.values() for node in pair)]
    table = {name: [] for name in names}
    moment = 0.0
    while moment <= stop:
        half, period = locate(moment)
        a_value = bit_of(a_bits, half, period) if half is not None else -1
        b_value = bit_of(b_bits, half, period) if half is not None else -1
        if moment >= convert.slot_start(1, convert.HALF_PERIODS, 1):
            b_value = -1
        row = {
            "time": moment,
            "v(done)": VDD if moment >= done else 0.0,
            "v(ready)": VDD if moment >= ready_at else 0.0,
            "v(a)": VDD if a_value > 0 else 0.0,
            "v(b)": VDD if b_value > 0 else 0.0,
            "v(strobe)": VDD if any(start <= moment < start + convert.CLOCK for start in strobes) else 0.0,
            "i(vanalog)": -100e-6,
            "v(xadc.vcmi)": 0.4,
            "v(xadc.vcmo)": 0.55,
            "v(xadc.o1p)": 0.56,
            "v(xadc.o1n)": 0.54,
            "v(xadc.o2p)": 0.55,
            "v(xadc.o2n)": 0.55,
        }
        for index in range(convert.CODE_BITS):
            row[f"v(code{index})"] = VDD if moment >= done and (code >> index) & 1 else 0.0
        for pair in convert.SUMMING.values():
            for node in pair:
                row[f"v({node})"] = 0.41
        for name in names:
            table[name].append(row[name])
        moment += step
    return table


def locate(moment):
    """Half and period whose comparator decision holds at moment, from the strobe slot onwards."""
    for half in range(2):
        for period in range(convert.HALF_PERIODS):
            if convert.slot_start(half, period, 4) <= moment < convert.slot_start(half, period + 1, 4):
                return half, period
    return None, None


def alternating(half, period):
    return 1 if period % 2 == 0 else -1


def stuck_high_in_second_half(half, period):
    return 1 if half == 1 else alternating(half, period)


class ConvertGuardTests(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        print("convert guards: building synthetic records", flush=True)
        cls.good = record(alternating, alternating)

    def test_alternating_streams_give_code_zero(self):
        figures = convert.evaluate(self.good, 0.0, VDD, VDD)
        self.assertEqual(figures["code"], 0)
        self.assertEqual(figures["err_lsb"], 0)
        self.assertAlmostEqual(figures["idd_ua"], 100.0, places=3)
        self.assertAlmostEqual(figures["ota1_cm_mv"], 10.0, places=3)

    def test_error_against_a_nonzero_input(self):
        figures = convert.evaluate(self.good, 0.5, VDD, VDD)
        self.assertEqual(figures["err_lsb"], 1024)

    def test_stuck_a_stream_is_refused(self):
        with self.assertRaises(MeasureError):
            convert.evaluate(record(stuck_high_in_second_half, alternating), 0.0, VDD, VDD)

    def test_stuck_b_stream_is_refused(self):
        with self.assertRaises(MeasureError):
            convert.evaluate(record(alternating, stuck_high_in_second_half), 0.0, VDD, VDD)

    def test_late_done_is_refused(self):
        with self.assertRaises(MeasureError):
            convert.evaluate(record(alternating, alternating, done_shift=convert.CLOCK), 0.0, VDD, VDD)

    def test_done_without_the_scaling_is_refused(self):
        with self.assertRaises(MeasureError):
            convert.evaluate(record(alternating, alternating, done_shift=-convert.CLOCK * convert.SCALING_CLOCKS),
                             0.0, VDD, VDD)

    def test_code_register_that_disagrees_is_refused(self):
        with self.assertRaises(MeasureError):
            convert.evaluate(record(alternating, alternating, code=3), 0.0, VDD, VDD)

    def test_missing_strobe_is_refused(self):
        with self.assertRaises(MeasureError):
            convert.evaluate(record(alternating, alternating, strobe_count=148), 0.0, VDD, VDD)

    def test_late_ready_is_refused(self):
        with self.assertRaises(MeasureError):
            convert.evaluate(record(alternating, alternating, ready_at=5e-6), 0.0, VDD, VDD)

    def test_missing_column_is_refused(self):
        table = dict(self.good)
        del table["v(b)"]
        with self.assertRaises(MeasureError):
            convert.evaluate(table, 0.0, VDD, VDD)


class ScalerTimingTests(unittest.TestCase):

    def test_steps_are_read_from_the_rtl(self):
        print("convert guards: reading the scaler's steps from its RTL", flush=True)
        self.assertEqual(convert.scaler_steps(convert.SCALER.read_text()), convert.SCALING_CLOCKS)
        self.assertGreaterEqual(convert.SCALING_CLOCKS, 1)
        self.assertLessEqual(convert.SCALING_CLOCKS, 16)

    def test_done_follows_the_scaling(self):
        self.assertEqual(convert.DONE_AFTER_FIRST, 2 * 74 * 8 + 2 + convert.SCALING_CLOCKS)

    def test_missing_steps_fail(self):
        with self.assertRaises(MeasureError):
            convert.scaler_steps("module scaler;\nendmodule\n")

    def test_repeated_steps_fail(self):
        with self.assertRaises(MeasureError):
            convert.scaler_steps("  localparam int STEPS = 12;\n  localparam int STEPS = 13;\n")


class BenchClockTests(unittest.TestCase):

    def test_edges_fall_where_the_bridge_switches(self):
        print("convert guards: writing the bench clock", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "clock.txt"
            convert.write_clock(path, 1e-6)
            rows = [line.split() for line in path.read_text().splitlines() if not line.startswith("*")]
        self.assertEqual(rows[0], ["0", "0s"])
        self.assertAlmostEqual(float(rows[1][0]), 31.45e-9, delta=1e-13)
        self.assertEqual(rows[1][1], "1s")
        self.assertAlmostEqual(float(rows[2][0]), 62.7e-9, delta=1e-13)
        self.assertEqual(rows[2][1], "0s")
        self.assertAlmostEqual(float(rows[-2][0]) - float(rows[-4][0]), 62.5e-9, delta=1e-13)
        self.assertGreater(float(rows[-1][0]), 1e-6)

    def test_edges_reach_the_stop_of_a_conversion(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "clock.txt"
            stop = convert.done_due() + convert.SETTLE_AFTER_DONE
            convert.write_clock(path, stop)
            rises = [float(line.split()[0]) for line in path.read_text().splitlines() if line.endswith(" 1s")]
        self.assertGreater(rises[-1] + convert.CLOCK, stop)
        self.assertEqual(len(rises), len(set(rises)))


class MismatchSampleTests(unittest.TestCase):

    LINE = ".lib /pdk/libs.tech/ngspice/models/cornerMOSlv.lib {}\n"

    def test_nominal_header(self):
        print("convert guards: telling a mismatch sample from its header", flush=True)
        self.assertFalse(convert.mismatch_sample("* tt\n" + self.LINE.format("mos_tt") + ".temp 27\n"))

    def test_mismatch_header(self):
        self.assertTrue(convert.mismatch_sample(self.LINE.format("mos_ss_mismatch")))

    def test_header_without_the_corner_fails(self):
        with self.assertRaises(MeasureError):
            convert.mismatch_sample("* tt\n.temp 27\n")

    def test_header_with_two_corners_fails(self):
        with self.assertRaises(MeasureError):
            convert.mismatch_sample(self.LINE.format("mos_tt") + self.LINE.format("mos_tt_mismatch"))


if __name__ == "__main__":
    unittest.main(verbosity=2)

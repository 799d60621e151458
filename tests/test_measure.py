"""Bench measurement tests"""

import math
import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import settle_post  # noqa: E402
from measure import MeasureError  # noqa: E402


def exponential(tau, final, start_value, start, stop, step):
    time, values = [], []
    moment = 0.0
    while moment <= stop:
        time.append(moment)
        if moment < start:
            values.append(start_value)
        else:
            values.append(final + (start_value - final) * math.exp(-(moment - start) / tau))
        moment += step
    return time, values


def write_table(folder, name, columns):
    names = list(columns)
    rows = zip(*columns.values())
    path = Path(folder) / name
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12g}" for value in row) for row in rows) + "\n")
    return path


class SettleTests(unittest.TestCase):

    def test_rising_exponential_settles_at_known_time(self):
        # 2% of a step from 0 to 1 is left after tau ln 50
        time, values = exponential(1e-6, 1.0, 0.0, 1e-6, 20e-6, 5e-9)
        seconds = measure.settle_time(time, values, 1e-6, 1.0, 0.02)
        self.assertAlmostEqual(seconds, 1e-6 * math.log(50), delta=0.02e-6)

    def test_falling_exponential_settles_at_known_time(self):
        time, values = exponential(2e-6, 0.4, 0.6, 0.0, 40e-6, 5e-9)
        seconds = measure.settle_time(time, values, 0.0, 0.4, 1e-3)
        self.assertAlmostEqual(seconds, 2e-6 * math.log(0.2 / 1e-3), delta=0.02e-6)

    def test_unsettled_record_fails(self):
        time, values = exponential(10e-6, 1.0, 0.0, 0.0, 5e-6, 5e-9)
        with self.assertRaises(MeasureError):
            measure.settle_time(time, values, 0.0, 1.0, 0.01)

    def test_record_ending_before_start_fails(self):
        with self.assertRaises(MeasureError):
            measure.settle_time([0.0, 1e-6], [0.0, 0.0], 2e-6, 0.0, 0.01)

    def test_final_value_needs_samples(self):
        with self.assertRaises(MeasureError):
            measure.final_value([0.0, 1e-6], [0.0, 1.0], 5e-6)


class TableTests(unittest.TestCase):

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_table("/nonexistent/table.txt")

    def test_garbled_row_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "table.txt"
            path.write_text("time v(x)\n0 1\n1e-9 abc\n2e-9 1\n")
            with self.assertRaises(MeasureError):
                measure.read_table(path)

    def test_short_row_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "table.txt"
            path.write_text("time v(x)\n0 1\n1e-9\n2e-9 1\n")
            with self.assertRaises(MeasureError):
                measure.read_table(path)

    def test_missing_column_fails(self):
        with self.assertRaises(MeasureError):
            measure.column({"time": [0.0]}, "v(y)")


class SettlePostTests(unittest.TestCase):

    def test_prints_settling_time(self):
        time, values = exponential(1e-6, 0.5, 0.0, 5e-6, 40e-6, 5e-9)
        with tempfile.TemporaryDirectory() as folder:
            path = write_table(folder, "wake.txt", {"time": time, "vcmo": values})
            seconds = settle_post.settle(settle_post.parse_arguments(
                ["--data", str(path), "--start", "5e-6", "--final-after", "35e-6", "--rel", "0.02", "--name", "settle_us"]))
        self.assertAlmostEqual(seconds, 1e-6 * math.log(50), delta=0.02e-6)

    def test_dead_core_fails_against_forced_run(self):
        # A core that never starts sits at its final value from the first instant
        time = [index * 1e-7 for index in range(400)]
        with tempfile.TemporaryDirectory() as folder:
            dead = write_table(folder, "wake.txt", {"time": time, "vcmo": [0.01] * len(time)})
            forced = write_table(folder, "forced.txt", {"time": time, "vcmo": [0.55] * len(time)})
            arguments = settle_post.parse_arguments(
                ["--data", str(dead), "--start", "5e-6", "--final-after", "35e-6", "--rel", "0.02",
                 "--name", "settle_us", "--forced", str(forced)])
            seconds = settle_post.settle(arguments)
        self.assertAlmostEqual(seconds, time[-1] - 5e-6, delta=1e-12)

    def test_started_core_matches_forced_run(self):
        time, values = exponential(1e-6, 0.55, 0.0, 5e-6, 40e-6, 5e-9)
        with tempfile.TemporaryDirectory() as folder:
            data = write_table(folder, "wake.txt", {"time": time, "vcmo": values})
            forced = write_table(folder, "forced.txt", {"time": time, "vcmo": [0.56] * len(time)})
            seconds = settle_post.settle(settle_post.parse_arguments(
                ["--data", str(data), "--start", "5e-6", "--final-after", "35e-6", "--rel", "0.02",
                 "--name", "settle_us", "--forced", str(forced)]))
        self.assertAlmostEqual(seconds, 1e-6 * math.log(50), delta=0.02e-6)

    def test_missing_data_fails(self):
        status = settle_post.main(["--data", "/nonexistent/wake.txt", "--start", "0", "--final-after", "1e-6",
                                   "--rel", "0.02", "--name", "settle_us"])
        self.assertNotEqual(status, 0)


class DecodeTests(unittest.TestCase):

    def test_ideal_codes(self):
        self.assertEqual(measure.ideal_code(-0.75), -1536)
        self.assertEqual(measure.ideal_code(0.5), 1024)
        self.assertEqual(measure.code_error(1026, 0.5), 2)
        self.assertEqual(measure.code_error(-1539, -0.75), 3)

    def test_known_streams(self):
        # a high through half 0 and low through half 1 gives A0 - A1 = 2 * 73 * 74 / 2;
        # b likewise gives 2 * 73, weighted twice, and the residue is subtracted
        a_bits = [[1] * 73, [-1] * 73]
        b_bits = [[0] + [1] * 73, [0] + [-1] * 73]
        count, code = measure.decode(a_bits, b_bits, 1)
        self.assertEqual(count, 5402 + 2 * 146 - 1)
        self.assertEqual(code, round(1024 * 5693 / 2701))

    def test_alternating_streams_give_zero(self):
        a_bits = [[(-1) ** k for k in range(73)]] * 2
        b_bits = [[0] + [(-1) ** k for k in range(73)]] * 2
        count, code = measure.decode(a_bits, b_bits, -1)
        self.assertEqual((count, code), (1, 0))

    def test_saturation(self):
        self.assertEqual(measure.saturate(5000), 4095)
        self.assertEqual(measure.saturate(-5000), -4096)

    def test_rounding_is_symmetric(self):
        self.assertEqual(measure.round_half_away(2.5), 3)
        self.assertEqual(measure.round_half_away(-2.5), -3)

    def test_scale_rounds_every_count_exactly(self):
        # Compare with integer rounding half away from zero, over the whole 16-bit count
        for count in range(-32768, 32768):
            rounded = (2048 * abs(count) + 2701) // 5402
            expected = max(-4096, min(4095, rounded if count >= 0 else -rounded))
            self.assertEqual(measure.scale(count), expected, f"count {count}")
        self.assertEqual(measure.scale(-4037), -1531)
        self.assertEqual(measure.scale(608), 231)

    def test_short_half_fails(self):
        with self.assertRaises(MeasureError):
            measure.decode([[1] * 72, [1] * 73], [[0] + [1] * 73] * 2, 1)


class GuardTests(unittest.TestCase):

    def test_stuck_a_stream_fails(self):
        with self.assertRaises(MeasureError):
            measure.check_toggles("a", [[1, -1, 1], [1, 1, 1]])

    def test_toggling_streams_pass(self):
        measure.check_toggles("a", [[1, -1, 1], [-1, -1, 1]])

    def test_late_done_fails(self):
        with self.assertRaises(MeasureError):
            measure.check_done([74.2e-6], 74.1e-6, 31.25e-9)

    def test_early_done_fails(self):
        with self.assertRaises(MeasureError):
            measure.check_done([74.0e-6], 74.1e-6, 31.25e-9)

    def test_missing_done_fails(self):
        with self.assertRaises(MeasureError):
            measure.check_done([], 74.1e-6, 31.25e-9)

    def test_repeated_done_fails(self):
        with self.assertRaises(MeasureError):
            measure.check_done([74.1e-6, 80e-6], 74.1e-6, 31.25e-9)

    def test_done_on_time_passes(self):
        self.assertEqual(measure.check_done([74.11e-6], 74.1e-6, 31.25e-9), 74.11e-6)

    def test_rising_edges_ignore_falls(self):
        time = [0, 1, 2, 3, 4, 5]
        values = [0, 1, 1, 0, 0, 1]
        self.assertEqual(measure.rising_edges(time, values, 0.5), [0.5, 4.5])

    def test_worst_in_both_orders(self):
        self.assertEqual(measure.worst([0.01, -0.03, 0.02]), -0.03)
        self.assertEqual(measure.worst([0.02, -0.03, 0.01]), -0.03)
        self.assertEqual(measure.worst([-0.01, 0.04]), 0.04)
        self.assertEqual(measure.worst([0.04, -0.01]), 0.04)

    def test_worst_of_nothing_fails(self):
        with self.assertRaises(MeasureError):
            measure.worst([])

    def test_value_outside_record_fails(self):
        with self.assertRaises(MeasureError):
            measure.value_at([0.0, 1.0], [0.0, 1.0], 2.0)


class NoiseTests(unittest.TestCase):

    def test_known_combination(self):
        self.assertAlmostEqual(measure.combine_noise([1e-8, 3e-8], [3, 4]), 1e-3, delta=1e-9)

    def test_negative_variance_fails(self):
        with self.assertRaises(MeasureError):
            measure.combine_noise([1e-8, -1e-9], [1])

    def test_nan_variance_fails(self):
        with self.assertRaises(MeasureError):
            measure.combine_noise([float("nan")], [1])

    def test_empty_input_fails(self):
        with self.assertRaises(MeasureError):
            measure.combine_noise([], [1])


class FigureTests(unittest.TestCase):

    def test_figure_format(self):
        self.assertEqual(measure.figure("settle_us", 2.5), "settle_us = 2.5")

    def test_nan_figure_fails(self):
        with self.assertRaises(MeasureError):
            measure.figure("settle_us", float("nan"))


if __name__ == "__main__":
    os.environ.setdefault("SIGNOFF_DIR", ".")
    unittest.main(verbosity=2)

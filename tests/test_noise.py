"""Noise bench tests"""

import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import noise  # noqa: E402
from measure import MeasureError  # noqa: E402

LSB = 2 * 0.4 / 4096


def log_grid(start, stop, per_decade):
    count = round(per_decade * math.log10(stop / start))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def write_raw(folder, name, vectors, flags="real"):
    """Write an ascii raw file as ngspice does, the first vector being the scale."""
    points = len(vectors[0][1])
    lines = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(vectors)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{key}\tvoltage" for index, (key, _) in enumerate(vectors)]
    lines.append("Values:")
    for point in range(points):
        for index, (_, values) in enumerate(vectors):
            prefix = f" {point}" if index == 0 else ""
            lines.append(f"{prefix}\t{values[point]:.15e}")
    path = Path(folder) / name
    path.write_text("\n".join(lines) + "\n")
    return path


def lorentzian(frequency, density, corner):
    """Amplitude spectrum of a single-pole white noise."""
    return [math.sqrt(density / (1 + (value / corner) ** 2)) for value in frequency]


class WeightTests(unittest.TestCase):

    def test_dc_input_has_unit_gain(self):
        print("weights: a dc input comes back with gain 1")
        weights = measure.incremental_weights()
        self.assertEqual(len(weights), 146)
        # +vin in half 0 and -vin in half 1, each half seen with its sign
        self.assertAlmostEqual(sum(weights), 1.0, places=12)

    def test_power_of_the_weights(self):
        # the sum of j^2 for j = 1 to 73 is 132349
        power = sum(weight * weight for weight in measure.incremental_weights())
        self.assertAlmostEqual(power, 2 * 132349 / 5402 ** 2, places=15)

    def test_known_input_noise(self):
        # 1e-8 V^2 a period gives 1e-4 sqrt(2 * 132349) / 5402 V, 0.0488 LSB
        print("weights: 1e-8 V^2 a period is 0.0488 LSB rms")
        rms = measure.combine_noise([0.25e-8, 0.25e-8, 0.5e-8], measure.incremental_weights())
        self.assertAlmostEqual(rms / LSB, 0.048762, delta=0.00002)


class IntegrationTests(unittest.TestCase):

    def test_flat_density(self):
        frequency = log_grid(10, 1e6, 10)
        self.assertAlmostEqual(measure.integrate_density(frequency, [2e-16] * len(frequency)) / (2e-16 * (1e6 - 10)),
                               1.0, places=9)

    def test_falling_density(self):
        # 1/f^2 from 1 kHz to 1 MHz integrates to 1e-12 (1/1e3 - 1/1e6)
        frequency = log_grid(1e3, 1e6, 5)
        total = measure.integrate_density(frequency, [1e-6 / value ** 2 for value in frequency])
        self.assertAlmostEqual(total / (1e-6 * (1 / 1e3 - 1 / 1e6)), 1.0, places=9)

    def test_single_pole_with_tail(self):
        # kT/C of 250 fF from a 1 kOhm resistor, with the tail above 1 THz
        kt = 1.380649e-23 * 300
        corner = 1 / (2 * math.pi * 1e3 * 250e-15)
        frequency = log_grid(1e2, 1e12, 20)
        power = [value ** 2 for value in lorentzian(frequency, 4 * kt * 1e3, corner)]
        total = measure.integrate_density(frequency, power) + measure.density_tail(frequency, power)
        self.assertAlmostEqual(total / (kt / 250e-15), 1.0, delta=1e-3)

    def test_slow_tail_fails(self):
        with self.assertRaises(MeasureError):
            measure.density_tail([1e9, 1e10], [1e-18, 2e-19])

    def test_negative_density_fails(self):
        with self.assertRaises(MeasureError):
            measure.integrate_density([1, 10, 100], [1e-18, -1e-18, 1e-18])

    def test_nan_density_fails(self):
        with self.assertRaises(MeasureError):
            measure.integrate_density([1, 10], [1e-18, float("nan")])

    def test_short_density_fails(self):
        with self.assertRaises(MeasureError):
            measure.integrate_density([1], [1e-18])


class RawTests(unittest.TestCase):

    def test_names_with_spaces_and_repeats(self):
        print("raw: device terms with spaces and repeated names")
        with tempfile.TemporaryDirectory() as folder:
            path = write_raw(folder, "phase.raw", [
                ("frequency", [1.0, 10.0]), ("onoise_spectrum", [5e-9, 5e-9]),
                ("onoise_n.x1.xm1.nsg13_lv_nmos_flicker", [3e-9, 3e-9]),
                ("onoise_n.x1.xm1.nsg13_lv_nmos_flicker", [0.0, 0.0]),
                ("onoise_n.x1.xr1.nr1_body 1/f noise", [0.0, 0.0]),
                ("v(onoise_n.x1.xm1.nsg13_lv_nmos_idid)", [4e-9, 4e-9])])
            vectors = measure.read_raw(path)
        self.assertEqual(len(vectors), 6)
        self.assertEqual(vectors[4][0], "onoise_n.x1.xr1.nr1_body 1/f noise")
        self.assertEqual(measure.raw_vector(vectors, "onoise_n.x1.xm1.nsg13_lv_nmos_idid"), [4e-9, 4e-9])
        white = measure.white_density(vectors)
        self.assertAlmostEqual(white[0] / 16e-18, 1.0, places=9)
        measure.check_noisy(vectors, ["_idid"], "test")

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_raw("/nonexistent/phase.raw")

    def test_truncated_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_raw(folder, "phase.raw", [("frequency", [1.0, 10.0]), ("onoise_spectrum", [5e-9, 5e-9])])
            path.write_text(path.read_text().rsplit("\n", 2)[0] + "\n")
            with self.assertRaises(MeasureError):
                measure.read_raw(path)

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_raw(folder, "phase.raw", [("frequency", [1.0, 10.0]), ("onoise_spectrum", [5e-9, 5e-9])])
            path.write_text(path.read_text().replace("5.000000000000000e-09", "abc", 1))
            with self.assertRaises(MeasureError):
                measure.read_raw(path)

    def test_complex_plot_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_raw(folder, "phase.raw", [("frequency", [1.0, 10.0])], flags="complex")
            with self.assertRaises(MeasureError):
                measure.read_raw(path)

    def test_silent_devices_fail(self):
        vectors = [("frequency", [1.0, 10.0]), ("onoise_spectrum", [5e-9, 5e-9]),
                   ("onoise_n.x1.xm1.nsg13_lv_nmos_idid", [0.0, 0.0])]
        with self.assertRaises(MeasureError):
            measure.check_noisy(vectors, ["_idid"], "test")
        with self.assertRaises(MeasureError):
            measure.check_noisy(vectors, ["body thermal noise"], "test")

    def test_flicker_above_total_fails(self):
        vectors = [("frequency", [1.0, 10.0]), ("onoise_spectrum", [1e-9, 1e-9]),
                   ("onoise_r1_1overf", [2e-9, 2e-9])]
        with self.assertRaises(MeasureError):
            measure.white_density(vectors)

    def test_nan_total_fails(self):
        vectors = [("frequency", [1.0, 10.0]), ("onoise_spectrum", [float("nan"), 1e-9])]
        with self.assertRaises(MeasureError):
            measure.white_density(vectors)


class PhaseTests(unittest.TestCase):

    def test_transfer_is_referred_through_alpha(self):
        # Ci1 holding 100 uV rms is 200 uV rms at the input
        print("phase: a transfer phase is referred through alpha1 = 0.5")
        frequency = log_grid(noise.START_HZ, noise.STOP_HZ, noise.POINTS_PER_DECADE)
        corner = 30e6
        density = (100e-6) ** 2 / (math.pi / 2 * corner)
        spectrum = lorentzian(frequency, density, corner)
        with tempfile.TemporaryDirectory() as folder:
            write_raw(folder, "phi2.raw", [("frequency", frequency), ("onoise_spectrum", spectrum),
                                           ("onoise_n.x1.xm1.nsg13_lv_nmos_idid", spectrum)])
            variance = noise.phase_variance(Path(folder), "phi2", noise.ALPHA1)
        self.assertAlmostEqual(math.sqrt(variance) / 200e-6, 1.0, delta=0.002)

    def test_missing_phase_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                noise.phase_variance(Path(folder), "phi1", 1.0)

    def test_deck_runs_every_phase(self):
        text = noise.control()
        for phase, _, output, _ in noise.PHASES:
            self.assertIn(f"write {phase}.raw", text)
            self.assertIn(f"noise v({output}) vins", text)
        self.assertIn("write single.raw", text)


if __name__ == "__main__":
    unittest.main(verbosity=2)

"""Real-number model, its linearity measurement and its parameter extraction"""

import json
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import converter  # noqa: E402
import extract  # noqa: E402
import linearity  # noqa: E402
from converter import ModelError  # noqa: E402
from extract import ExtractError  # noqa: E402
from linearity import LinearityError  # noqa: E402

LSB_VR = linearity.LSB_VR


def model_inl(parameters, folder):
    program = converter.build(parameters, folder)
    return linearity.inl_lsb(lambda inputs: converter.run(program, inputs, folder))


def quantizer(shifts=None, gain=1.0):
    """An ideal quantizer whose transitions into the listed codes are moved by the given LSB."""
    shifts = shifts or {}

    def convert(inputs):
        codes = []
        for value in inputs:
            level = gain * value / LSB_VR
            code = int(level // 1 + (1 if level % 1 >= 0.5 else 0))
            for target, shift in shifts.items():
                if code == target and level < target - 0.5 + shift:
                    code -= 1
                elif code == target - 1 and level >= target - 0.5 + shift:
                    code += 1
            codes.append(code)
        return codes
    return convert


class ModelCodeTests(unittest.TestCase):

    def test_ideal_codes_at_the_test_inputs(self):
        print("model: ideal codes at -0.75, 0 and +0.5 VR in Icarus")
        with tempfile.TemporaryDirectory() as folder:
            codes = converter.codes(converter.IDEAL, [-0.75, 0.0, 0.5], folder, simulator="icarus")
        for code, expected in zip(codes, [-1536, 0, 1024]):
            self.assertLessEqual(abs(code - expected), 1)

    def test_offsets_cancel(self):
        print("model: 10 mV OTA offsets and 20 mV comparator offsets move no test code")
        parameters = dict(converter.IDEAL, OFFSET1=10e-3, OFFSET2=-10e-3, OFFSET_A=20e-3, OFFSET_B=-20e-3)
        with tempfile.TemporaryDirectory() as folder:
            codes = converter.codes(parameters, [-0.75, 0.0, 0.5], folder, simulator="icarus")
        for code, expected in zip(codes, [-1536, 0, 1024]):
            self.assertLessEqual(abs(code - expected), 1)

    def test_icarus_and_verilator_agree(self):
        print("model: Icarus and Verilator give the same codes at 60 dB with offsets")
        parameters = dict(converter.IDEAL, GAIN1=1000.0, GAIN2=100.0, OFFSET1=5e-3, UNITY1=10e6)
        inputs = [-0.8, -0.4321, -1e-3, 0.0, 0.2468, 0.8]
        with tempfile.TemporaryDirectory() as folder:
            icarus = converter.codes(parameters, inputs, Path(folder) / "icarus", simulator="icarus")
            verilator = converter.codes(parameters, inputs, Path(folder) / "verilator")
        self.assertEqual(icarus, verilator)

    def test_settling_moves_codes_only_when_slow(self):
        # A 1 MHz loop leaves exp(-0.735) = 48% of each step, which scales alpha1 and so mistunes
        # the factor 2 on B; a 30 MHz loop leaves exp(-22)
        print("model: a loop unity gain of 1 MHz moves the code at +0.5 VR and one of 30 MHz does not")
        with tempfile.TemporaryDirectory() as folder:
            slow = converter.code(dict(converter.IDEAL, UNITY1=1e6), 0.5, Path(folder) / "slow", simulator="icarus")
            fast = converter.code(dict(converter.IDEAL, UNITY1=30e6), 0.5, Path(folder) / "fast", simulator="icarus")
        self.assertGreater(abs(slow - 1024), 3)
        self.assertEqual(fast, 1024)


    def test_alpha1_halved_moves_codes(self):
        # alpha1 enters the code through the factor 2 on B, so half of it must show and 0.2% must not
        print("model: alpha1 of 0.25 moves the codes at -0.3 and +0.3 VR and alpha1 of 0.501 does not")
        with tempfile.TemporaryDirectory() as folder:
            halved = converter.codes(dict(converter.IDEAL, ALPHA1=0.25), [-0.3, 0.3], Path(folder) / "halved",
                                     simulator="icarus")
            close = converter.codes(dict(converter.IDEAL, ALPHA1=0.501), [-0.3, 0.3], Path(folder) / "close",
                                    simulator="icarus")
        self.assertEqual(close, [-615, 615])
        self.assertEqual(halved, [-613, 613])


class ModelLinearityTests(unittest.TestCase):
    """INL of the model against the behavioural figures of the architecture."""

    def test_ideal_inl(self):
        print("model: INL of the ideal model, about 0.45 LSB")
        with tempfile.TemporaryDirectory() as folder:
            worst, _, slope = model_inl(converter.IDEAL, folder)
        print(f"model: {worst:.3f} LSB")
        self.assertAlmostEqual(worst, 0.45, delta=0.03)
        self.assertAlmostEqual(slope, 1.0, delta=1e-3)

    def test_inl_at_60_db(self):
        # The charge equation also scales every transfer by 1 / (1 + 1.5 / A), a 0.15% error of
        # alpha1 at 60 dB that the architecture's figure of 1.02 LSB leaves out; it adds 0.03 LSB.
        print("model: INL with a 60 dB first OTA, about 1.0 LSB")
        with tempfile.TemporaryDirectory() as folder:
            worst, _, _ = model_inl(dict(converter.IDEAL, GAIN1=1000.0), folder)
        print(f"model: {worst:.3f} LSB")
        self.assertAlmostEqual(worst, 1.03, delta=0.05)

    def test_inl_at_70_db(self):
        print("model: INL with a 70 dB first OTA, about 0.53 LSB")
        with tempfile.TemporaryDirectory() as folder:
            worst, _, _ = model_inl(dict(converter.IDEAL, GAIN1=10 ** 3.5), folder)
        print(f"model: {worst:.3f} LSB")
        self.assertAlmostEqual(worst, 0.54, delta=0.04)


class ParameterTests(unittest.TestCase):

    def test_missing_parameter_fails(self):
        print("parameters: a missing gain is refused")
        parameters = dict(converter.IDEAL)
        del parameters["GAIN1"]
        with self.assertRaises(ModelError):
            converter.check(parameters)

    def test_garbled_parameters_fail(self):
        print("parameters: text, NaN, a negative or oversized alpha, a gain of 1 and unknown names are refused")
        for change in ({"GAIN1": "70 dB"}, {"OFFSET1": float("nan")}, {"ALPHA1": -0.5}, {"ALPHA2": 4.0},
                       {"GAIN2": 1.0}, {"GAIN_1": 3162.0}, {"CS1": 250e-15}, {"OFFSET1": 0.5}, {"UNITY1": True}):
            with self.subTest(change=change), self.assertRaises(ModelError):
                converter.check(dict(converter.IDEAL, **change))

    def test_garbled_file_fails(self):
        print("parameters: a file that is not JSON, or is no table, is refused")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "parameters.json"
            path.write_text('{"VR": 0.4, "ALPHA1": ')
            with self.assertRaises(ModelError):
                converter.read(path)
            path.write_text(json.dumps([1, 2, 3]))
            with self.assertRaises(ModelError):
                converter.read(path)
            with self.assertRaises(ModelError):
                converter.read(Path(folder) / "missing.json")

    def test_file_round_trip(self):
        print("parameters: written and read back unchanged")
        parameters = dict(converter.IDEAL, GAIN1=6166.02, OFFSET1=3.3e-3)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "parameters.json"
            converter.write(parameters, path)
            self.assertEqual(converter.read(path), parameters)

    def test_model_refuses_a_gain_below_one(self):
        print("parameters: the model itself stops on a gain of 0.5")
        with tempfile.TemporaryDirectory() as folder:
            image = Path(folder) / "model.vvp"
            subprocess.run(["iverilog", "-g2012", "-s", converter.TOP, "-o", str(image),
                            f"-P{converter.TOP}.GAIN1=0.5", *map(str, converter.SOURCES)],
                           check=True, capture_output=True)
            with self.assertRaises(ModelError):
                converter.run(["vvp", "-n", str(image)], [0.0], folder)


class TransitionTests(unittest.TestCase):

    def test_ideal_quantizer_has_no_inl(self):
        print("linearity: an ideal quantizer gives 0 LSB and a slope of 1")
        worst, _, slope = linearity.inl_lsb(quantizer())
        self.assertLess(worst, 0.002)
        self.assertAlmostEqual(slope, 1.0, delta=1e-4)

    def test_gain_error_is_fitted_out(self):
        print("linearity: a 2% gain error is no INL and shows in the slope")
        worst, _, slope = linearity.inl_lsb(quantizer(gain=1.02))
        self.assertLess(worst, 0.002)
        self.assertAlmostEqual(slope, 1 / 1.02, delta=1e-4)

    def test_moved_transition_is_found(self):
        # Sweep inputs 300 and 178 lie at codes 282 and -499, so the transitions into 283 and -498 are measured
        print("linearity: a transition moved by 0.6 LSB gives 0.6 LSB, in both directions")
        for shift in (0.6, -0.6):
            with self.subTest(shift=shift):
                worst, where, _ = linearity.inl_lsb(quantizer({283: shift}))
                self.assertAlmostEqual(worst, 0.6, delta=0.01)
                self.assertEqual(where, 283)

    def test_larger_error_wins_in_either_order(self):
        print("linearity: of +0.3 and -0.5 LSB the larger is taken, whichever code has it")
        for shifts, expected in (({283: 0.3, -498: -0.5}, -498), ({283: -0.5, -498: 0.3}, 283)):
            with self.subTest(shifts=shifts):
                worst, where, _ = linearity.inl_lsb(quantizer(shifts))
                self.assertAlmostEqual(worst, 0.5, delta=0.01)
                self.assertEqual(where, expected)

    def test_stuck_converter_fails(self):
        print("linearity: a converter stuck at code 0 fails")
        with self.assertRaises(LinearityError):
            linearity.inl_lsb(lambda inputs: [0] * len(inputs))

    def test_short_answer_fails(self):
        print("linearity: a converter that returns too few codes fails")
        with self.assertRaises(LinearityError):
            linearity.inl_lsb(lambda inputs: quantizer()(inputs)[:-1])


NETLIST = """* two integrators
.subckt integrator1 vdda vssa a b
+ c d
XCS1P tpp bpp cap_cmim w=10u l=10u m=1
XCS1N tpn bpn cap_cmim w=10u
+ l=10u m=1
XCI1PA sump c1p cap_cmim w=10u l=10u m=1
XCI1PB sump c1p cap_cmim w=10u l=10u m=1
XCI1NA sumn c1n cap_cmim w=10e-6 l=10e-6 m=1
XCI1NB sumn c1n cap_cmim w=10e-6 l=10e-6 m=1
XCD0 vssa vssa cap_cmim w=10u l=10u m=1
XOTA vdda vssa sumn sump ota1
.ends
.subckt ota1 vdda vssa inp inn
XCCP outp cm cap_cmim w=5u l=5u m=1
.ends
.subckt integrator2 vdda vssa
XCS2P tp bp cap_cmim w=5u l=4u m=1
XCS2N tn bn cap_cmim w=4u l=5u m=1
XCI2P cps cpo cap_cmim w=10u l=4u m=1
XCI2N cns cno cap_cmim w=10u l=4u m=1
.ends
"""


def model_step(v, sample, alpha, gain, offset):
    """The model's charge equation for one transfer."""
    return (alpha * (sample + offset) + v * (1 + 1 / gain)) / (1 + (1 + alpha) / gain)


def simulated_steps(alpha, gain, offset=2e-3, sign=1.0, start=0.01, shortfall=0.0):
    """Deck figures of one +VR and one -VR transfer of an integrator that obeys the model."""
    end_a = model_step(start, 0.4, alpha, gain, offset)
    end_a -= shortfall * (end_a - start)
    start_b = end_a + 1e-3
    end_b = model_step(start_b, -0.4, alpha, gain, offset)
    end_b -= shortfall * (end_b - start_b)
    return {"ref_v": 0.4, "start_a_v": sign * start, "end_a_v": sign * end_a,
            "start_b_v": sign * start_b, "end_b_v": sign * end_b}


class AlphaTests(unittest.TestCase):

    def test_known_alpha_with_gain(self):
        print("extract: alpha 0.5 at 40 dB with a 2 mV offset is found from its two steps")
        self.assertAlmostEqual(extract.alpha(simulated_steps(0.5, 100.0), 100.0), 0.5, delta=1e-9)

    def test_inverted_output(self):
        print("extract: an integrator whose output falls for +VR gives the same alpha")
        self.assertAlmostEqual(extract.alpha(simulated_steps(0.51, 1000.0, sign=-1.0), 1000.0), 0.51, delta=1e-9)

    def test_gain_term_counts(self):
        # The plain step ratio misses the loss of a 40 dB OTA by about 1.5%
        print("extract: the plain step ratio of a 40 dB OTA differs from its alpha")
        steps = simulated_steps(0.5, 100.0)
        plain = ((steps["end_a_v"] - steps["start_a_v"]) - (steps["end_b_v"] - steps["start_b_v"])) / 0.8
        self.assertGreater(abs(plain - 0.5), 5e-3)

    def test_reproduces_the_step(self):
        print("extract: the model's equation with the found alpha gives the simulated step")
        steps = simulated_steps(0.4987, 7000.0, offset=-1e-3)
        found = extract.alpha(steps, 7000.0)
        self.assertAlmostEqual(model_step(steps["start_a_v"], 0.4, found, 7000.0, -1e-3), steps["end_a_v"], delta=1e-9)

    def test_settling_counts(self):
        print("extract: a step 20% short of settled gives the alpha of the settled step")
        steps = simulated_steps(0.5, 1000.0, shortfall=0.2)
        self.assertAlmostEqual(extract.alpha(steps, 1000.0, 0.2), 0.5, delta=1e-9)
        self.assertAlmostEqual(extract.alpha(steps, 1000.0), 0.4, delta=2e-3)

    def test_missing_step_fails(self):
        print("extract: a deck that printed no end of step b fails")
        steps = simulated_steps(0.5, 1000.0)
        del steps["end_b_v"]
        with self.assertRaises(ExtractError):
            extract.require(steps, extract.STEPS, "int1_step")

    def test_garbled_step_fails(self):
        print("extract: a reference of 0, a gain of 1 or a NaN step fails")
        steps = simulated_steps(0.5, 1000.0)
        with self.assertRaises(ExtractError):
            extract.alpha(dict(steps, ref_v=0.0), 1000.0)
        with self.assertRaises(ExtractError):
            extract.alpha(steps, 1.0)
        with self.assertRaises(ExtractError):
            extract.alpha(steps, 1000.0, 1.0)
        with self.assertRaises(ExtractError):
            extract.require(dict(steps, end_a_v=float("nan")), extract.STEPS, "int1_step")

    def test_transfer_window(self):
        print("extract: a 4.66 ns dead time and a 0.5 ns early fall leave 120.84 ns of transfer")
        self.assertAlmostEqual(extract.transfer_window(4.66, 0.5), 120.84e-9, delta=1e-15)
        with self.assertRaises(ExtractError):
            extract.transfer_window(-1.0, 0.5)


FLAT = """* integrator1, extracted by Magic
.subckt integrator1 vdda vssa a b
XC1 sump c1p cap_cmim w=9.1u l=9.1u
XM4 xota_xp xota_cm vssa vssa sg13_lv_nmos w=12u l=4u ng=3
.ends integrator1
"""


class InnerNameTests(unittest.TestCase):

    DECK = "lmcp mcp2 x1.xota.cm 1u\n.save v(x1.sump) v(x1.xota.xp)\n"

    def test_hierarchical_names_kept(self):
        print("extract: nets inside ota1 keep their dotted names in the schematic")
        self.assertFalse(extract.flat(NETLIST))
        self.assertEqual(extract.inner_names(self.DECK, NETLIST), self.DECK)

    def test_extracted_names(self):
        print("extract: nets inside ota1 take the extracted names in a flat integrator1")
        self.assertTrue(extract.flat(FLAT))
        self.assertEqual(extract.inner_names(self.DECK, FLAT),
                         "lmcp mcp2 x1.xota_cm 1u\n.save v(x1.sump) v(x1.xota_xp)\n")

    def test_renamed_deck_reaches_only_real_nets(self):
        print("extract: the renamed deck reaches only nets that the flat cell has")
        self.assertEqual(extract.dangling(extract.inner_names(self.DECK, FLAT), FLAT), [])

    def test_dangling_names_found(self):
        print("extract: dotted names left in a deck for the flat cell dangle")
        self.assertEqual(extract.dangling(self.DECK, FLAT), ["xota.cm", "xota.xp"])

    def test_hierarchical_names_resolved(self):
        print("extract: dotted names resolve through the ota1 instance of the schematic")
        self.assertEqual(extract.dangling("v(x1.xota.cm) v(x1.sump)", NETLIST), [])
        self.assertEqual(extract.dangling("v(x1.xota.nothere) v(x1.bogus)", NETLIST), ["bogus", "xota.nothere"])

    def test_missing_integrator_fails(self):
        print("extract: a netlist without integrator1 fails")
        with self.assertRaises(ExtractError):
            extract.inner_names(self.DECK, NETLIST.split(".subckt integrator1")[0] + NETLIST.split(".ends\n", 2)[2])


HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.option seed=1
.temp 27
.param vdd=1.2
"""


class HeaderTests(unittest.TestCase):

    def test_mismatch_header(self):
        print("extract: the low-voltage MOS corner takes its mismatch section and the seed")
        text = extract.mismatch_header(HEADER, 5)
        self.assertIn(".lib /kit/models/cornerMOSlv.lib mos_tt_mismatch\n", text)
        self.assertIn(".lib /kit/models/cornerMOShv.lib mos_tt\n", text)
        self.assertIn(".option seed=5\n", text)
        self.assertNotIn("seed=1", text)

    def test_header_without_corner_fails(self):
        print("extract: a header with no low-voltage MOS corner fails")
        with self.assertRaises(ExtractError):
            extract.mismatch_header(HEADER.replace("cornerMOSlv", "cornerMOSxx"), 5)

    def test_spice_numbers(self):
        print("extract: SPICE suffixes")
        self.assertAlmostEqual(extract.spice_number("12.85u"), 12.85e-6)
        self.assertAlmostEqual(extract.spice_number("8.11e-6"), 8.11e-6)
        self.assertAlmostEqual(extract.spice_number("2meg"), 2e6)
        self.assertAlmostEqual(extract.spice_number("3m"), 3e-3)
        with self.assertRaises(ExtractError):
            extract.spice_number("u12")


if __name__ == "__main__":
    unittest.main()

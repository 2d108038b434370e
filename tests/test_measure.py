import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
import unittest.mock
from pathlib import Path

from pulden.bench.common import (
    LSB, MeasureError, endpoint_inl, line_deviation, model_header, prediction_error_pct, predicted_ramp,
)
from pulden.bench.core_ramp import core_ramp, full_scale_ramp, read_conversions

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"
CASE = CASES / "core_ramp"
NETLIST = ROOT / "build" / "vtc_core" / "vtc_core.spice"
SIM_CONFIG = CASES / "core_ramp.toml"
SIM_FOLDER = ROOT / "build" / "signoff" / "measure_check.sim.core_ramp"


class EndpointInlTest(unittest.TestCase):
    inputs = [0.05 + 0.0375 * k for k in range(13)]

    def test_straight_line(self):
        outputs = [1e-6 + 1.44e-6 * x for x in self.inputs]
        inl, _ = endpoint_inl(self.inputs, outputs, 1e-9)
        self.assertAlmostEqual(inl, 0.0, places=9)

    def test_parabola(self):
        # y = 2x + 0.01 x (10 - x) bows 0.25 above the endpoint line at x = 5, 2.5 LSB of 0.1
        inputs = list(range(11))
        outputs = [2 * x + 0.01 * x * (10 - x) for x in inputs]
        inl, where = endpoint_inl(inputs, outputs, 0.1)
        self.assertAlmostEqual(inl, 2.5)
        self.assertEqual(where, 5)

    def test_worst_of_two_in_both_orders(self):
        inputs = list(range(9))
        for errors, worst_at in (({2: 0.3, 6: -0.7}, 6), ({2: -0.7, 6: 0.3}, 2)):
            with self.subTest(errors=errors):
                outputs = [10 * x + errors.get(x, 0.0) for x in inputs]
                inl, where = endpoint_inl(inputs, outputs, 1.0)
                self.assertAlmostEqual(inl, 0.7)
                self.assertEqual(where, worst_at)

    def test_just_past_one_lsb(self):
        outputs = [1.44e-6 * x for x in self.inputs]
        outputs[5] += 1.001e-9
        inl, where = endpoint_inl(self.inputs, outputs, 1e-9)
        self.assertGreater(inl, 1.0)
        self.assertLess(inl, 1.002)
        self.assertEqual(where, self.inputs[5])

    def test_missing_point(self):
        outputs = [1.44e-6 * x for x in self.inputs]
        with self.assertRaisesRegex(MeasureError, "13 inputs against 12 outputs"):
            endpoint_inl(self.inputs, outputs[:-1], 1e-9)
        outputs[4] = None
        with self.assertRaisesRegex(MeasureError, "output = None"):
            endpoint_inl(self.inputs, outputs, 1e-9)
        with self.assertRaisesRegex(MeasureError, "at least 3"):
            endpoint_inl([0.05, 0.5], [0.1, 1.0], 1e-9)

    def test_non_monotonic_input(self):
        inputs = [0.05, 0.2, 0.15, 0.5]
        with self.assertRaisesRegex(MeasureError, "inputs must increase"):
            endpoint_inl(inputs, [1.0, 2.0, 3.0, 4.0], 0.01)

    def test_non_monotonic_transfer(self):
        for outputs in ([1.0, 2.5, 2.4, 4.0], [1.0, 2.0, 2.0, 4.0]):
            with self.subTest(outputs=outputs):
                with self.assertRaisesRegex(MeasureError, "non-monotonic transfer"):
                    endpoint_inl([0.05, 0.2, 0.35, 0.5], outputs, 0.01)

    def test_bad_lsb(self):
        for lsb in (0.0, -1e-9, float("nan"), "1n"):
            with self.subTest(lsb=lsb):
                with self.assertRaises(MeasureError):
                    endpoint_inl(self.inputs, self.inputs, lsb)


class LineDeviationTest(unittest.TestCase):
    def test_stored_voltage(self):
        # 0.5 mV above the line at 275 mV is 0.512 LSB of 976.6 uV
        deviations = line_deviation([0.05, 0.275, 0.5], [0.05, 0.2755, 0.5], LSB)
        self.assertAlmostEqual(deviations[1], 0.512)
        self.assertAlmostEqual(deviations[0], 0.0)
        self.assertAlmostEqual(deviations[2], 0.0)

    def test_sign(self):
        deviations = line_deviation([0.05, 0.275, 0.5], [0.04, 0.2645, 0.49], LSB)
        self.assertAlmostEqual(deviations[1], -0.512)

    def test_missing_point(self):
        with self.assertRaises(MeasureError):
            line_deviation([0.05, 0.275, 0.5], [0.05, float("nan"), 0.5], LSB)
        with self.assertRaises(MeasureError):
            line_deviation([0.05], [0.05], LSB)


class PredictionTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "prediction.json"

    def tearDown(self):
        self.folder.cleanup()

    def test_hand_value(self):
        self.assertAlmostEqual(prediction_error_pct(0.80e-6, 0.72e-6), 11.111, places=3)
        self.assertAlmostEqual(prediction_error_pct(0.72e-6, 0.80e-6), -10.0)

    def test_read(self):
        self.path.write_text(json.dumps({"corners": {"ss_0": {"ramp_s": 0.87e-6}, "tt_85": {"ramp_s": 0.72e-6}}}))
        self.assertEqual(predicted_ramp("tt_85", self.path), 0.72e-6)

    def test_missing_file(self):
        with self.assertRaisesRegex(MeasureError, "cannot read the prediction"):
            predicted_ramp("tt_85", self.path)

    def test_garbled(self):
        for text in ('{"corners": {"tt_85": {"ramp_s": 7.2e-07}', "", "[1, 2]", '{"corners": 3}',
                     '{"corners": {"tt_85": {"ramp_s": "0.72u"}}}', '{"corners": {"tt_85": {"ramp_s": -1}}}',
                     '{"corners": {"tt_85": {"ramp_s": NaN}}}', '{"corners": {"tt_85": 7.2e-07}}'):
            with self.subTest(text=text):
                self.path.write_text(text)
                with self.assertRaises(MeasureError):
                    predicted_ramp("tt_85", self.path)

    def test_missing_corner(self):
        self.path.write_text(json.dumps({"corners": {"tt_85": {"ramp_s": 0.72e-6}}}))
        with self.assertRaisesRegex(MeasureError, "no corner 'ss_0'"):
            predicted_ramp("ss_0", self.path)


class ConversionFileTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "core_ramp.dat"
        self.lines = (CASE / "core_ramp.dat").read_text().splitlines()

    def tearDown(self):
        self.folder.cleanup()

    def read(self, lines):
        self.path.write_text("\n".join(lines) + "\n")
        return read_conversions(self.path)

    def test_case(self):
        conversions = self.read(self.lines)
        self.assertEqual(len(conversions), 13)
        self.assertAlmostEqual(full_scale_ramp(conversions), 0.72e-6, delta=1e-15)
        self.assertAlmostEqual(conversions[6].stored, 0.2755)

    def test_failed_measure(self):
        # the deck leaves -1 where a measure found no crossing
        lines = list(self.lines)
        lines[4 * 5 + 4] = "cross = -1.000000000e+00"
        with self.assertRaisesRegex(MeasureError, "conversion 4 at 200 mV has no zero crossing"):
            self.read(lines)

    def test_garbled(self):
        for index, line in ((3, "start = 6.505e-07 s"), (10, "stored = nan"), (2, "input = 5,0e-02"),
                            (5, "k = 1"), (0, "k = 0.0")):
            with self.subTest(line=line):
                lines = list(self.lines)
                lines[index] = line
                with self.assertRaises(MeasureError):
                    self.read(lines)

    def test_truncated(self):
        with self.assertRaisesRegex(MeasureError, "ends inside a conversion"):
            self.read(self.lines[:-2])
        with self.assertRaisesRegex(MeasureError, "holds no conversion"):
            self.read(self.lines[:1])

    def test_conversion_out_of_order(self):
        lines = self.lines[:1] + self.lines[6:11] + self.lines[1:6] + self.lines[11:]
        with self.assertRaisesRegex(MeasureError, "conversion 1 where 0 belongs"):
            self.read(lines)


class PostScriptTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.project = Path(self.folder.name) / "project"
        (self.project / "build" / "vtc").mkdir(parents=True)
        shutil.copy(CASES / "prediction.json", self.project / "build" / "vtc" / "prediction.json")
        self.run_folder = Path(self.folder.name) / "run"
        shutil.copytree(CASE, self.run_folder)

    def tearDown(self):
        self.folder.cleanup()

    def post(self, corner="tt_85"):
        environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(self.run_folder),
                           SIGNOFF_CORNER=corner)
        return subprocess.run([sys.executable, "-m", "pulden.bench.core_ramp"], cwd=self.project,
                              env=environment, capture_output=True, text=True)

    def test_case_figures(self):
        # 1.44 us/V gives 0.72 us at 500 mV against 0.80 us predicted, and the case puts
        # 275 mV half a time LSB late (0.703 ns of 1.406 ns) and 0.5 mV high.
        result = self.post()
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
        expected = {
            "ramp_us": 0.72, "prediction_error_pct": 10.0, "prediction_signed_pct": -10.0,
            "inl_lsb": 0.5, "inl_at_mv": 275.0, "slope_ramp_us": 0.72, "offset_ns": 0.0,
            "stored_50_mv": 50.0, "stored_275_mv": 275.5,
            "stored_500_mv": 500.0, "stored_dev_lsb": 0.512, "stored_dev_signed_lsb": 0.512,
            "conversions": 13,
        }
        self.assertEqual(set(figures), set(expected))
        for name, value in expected.items():
            self.assertAlmostEqual(float(figures[name]), value, places=4, msg=name)

    def test_offset_apart_from_the_slope(self):
        # Every crossing 10 ns early: the slope keeps 0.72 us and the ramp at 500 mV loses 10 ns.
        data = self.run_folder / "core_ramp.dat"
        lines = data.read_text().splitlines()
        for index, line in enumerate(lines):
            if line.startswith("cross = "):
                lines[index] = f"cross = {float(line.split()[-1]) - 10e-9:.10e}"
        data.write_text("\n".join(lines) + "\n")
        figures = core_ramp(self.run_folder, "tt_85", self.project / "build" / "vtc" / "prediction.json")
        self.assertAlmostEqual(figures["slope_ramp_us"], 0.72, places=6)
        self.assertAlmostEqual(figures["offset_ns"], -10.0, places=4)
        self.assertAlmostEqual(figures["ramp_us"], 0.71, places=6)
        self.assertAlmostEqual(figures["inl_lsb"], 0.5, places=4)

    def test_garbled_file(self):
        data = self.run_folder / "core_ramp.dat"
        lines = data.read_text().splitlines()
        lines[9] = "cross = 2.67#5000000e-06"
        data.write_text("\n".join(lines) + "\n")
        result = self.post()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("line", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_truncated_file(self):
        data = self.run_folder / "core_ramp.dat"
        data.write_text("\n".join(data.read_text().splitlines()[:-7]) + "\n")
        result = self.post()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("ends inside a conversion", result.stderr)

    def test_missing_conversion(self):
        data = self.run_folder / "core_ramp.dat"
        data.write_text("\n".join(data.read_text().splitlines()[:-5]) + "\n")
        result = self.post()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not the 13 of 50 to 500 mV", result.stderr)

    def test_missing_file(self):
        (self.run_folder / "core_ramp.dat").unlink()
        result = self.post()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cannot read the conversions", result.stderr)

    def test_missing_corner(self):
        result = self.post(corner="ss_0")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no corner 'ss_0'", result.stderr)

    def test_missing_prediction(self):
        (self.project / "build" / "vtc" / "prediction.json").unlink()
        result = self.post()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cannot read the prediction", result.stderr)


# HAND CALCULATION OF THE RAMP
# The kit's rppd: 260 ohm a square at typical, heads of 35e-6 ohm*m / w, body
# tc1 170e-6 and tc2 0.4e-6, heads tc1 -950e-6, all from 27 C. The kit's cap_cmim:
# 1.5 fF/um2 and 40 aF/um of perimeter, tc1 3.6e-6 and tc2 2e-9.

def hand_rppd(w, l, b, ps, temp, rsh=260.0):
    leff = (b + 1) * l + (2 / 1.85 * (w + 0.006) + ps) * b
    delta = temp - 27.0
    body = rsh * leff / (w + 0.012) * (1 + 170e-6 * delta + 0.4e-6 * delta**2)
    heads = 2 * 35e-6 / (w * 1e-6) * (1 - 950e-6 * delta)
    return body + heads


def hand_cmim(w, l, temp, area_scale=1.0):
    delta = temp - 27.0
    return (1.5e-15 * area_scale * w * l + 40e-18 * 2 * (w + l)) * (1 + 3.6e-6 * delta + 2e-9 * delta**2)


def _micron(text):
    match = re.fullmatch(r"([-+0-9.eE]+)u", text)
    if not match:
        raise ValueError(f"{text!r} is not a length in um")
    return float(match.group(1))


def netlist_devices(path):
    devices = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        params = dict(field.split("=", 1) for field in fields if "=" in field)
        nodes = [field for field in fields[1:] if "=" not in field]
        devices.append((fields[0], nodes[-1], nodes[:-1], params))
    return devices


def hand_ramp(path, temp, rsh=260.0, area_scale=1.0, swing=0.5, drop=0.4):
    """C x 0.5 V / I, with I = 0.4 V / R of the reference branch's rppd chain from VDD to SREF."""
    devices = netlist_devices(path)
    capacitors = [device for device in devices if device[1] == "cap_cmim" and device[2] == ["TOP", "BOT"]]
    if len(capacitors) != 1:
        raise ValueError(f"{path}: {len(capacitors)} cap_cmim from TOP to BOT")
    params = capacitors[0][3]
    cs = hand_cmim(_micron(params["w"]), _micron(params["l"]), temp, area_scale)

    # series chain VDD to SREF; the ramp branch's chain ends elsewhere
    resistors = [(nodes[0], nodes[1], params) for name, model, nodes, params in devices
                 if model == "rppd" and nodes[0] != nodes[1]]
    paths = [("VDD", 0.0, ())]
    chains = []
    while paths:
        node, resistance, used = paths.pop()
        if node == "SREF":
            chains.append(resistance)
            continue
        for index, (first, second, params) in enumerate(resistors):
            if index in used or node not in (first, second):
                continue
            unit = hand_rppd(_micron(params["w"]), _micron(params["l"]), int(params["b"]),
                             _micron(params["ps"]), temp, rsh)
            following = second if node == first else first
            if following != "VDD":
                paths.append((following, resistance + unit / int(params.get("m", "1")), used + (index,)))
    if len(chains) != 1:
        raise ValueError(f"{path}: {len(chains)} rppd chains from VDD to SREF")
    resistance = chains[0]
    return cs * swing / (drop / resistance), cs, resistance


class HandRampTest(unittest.TestCase):
    def test_kit_values(self):
        # ngspice op on one rppd section w=0.5u l=79.45u b=5 at typical gives 244.06 kohm at 27 C
        # and 246.79 kohm at 85 C
        self.assertAlmostEqual(hand_rppd(0.5, 79.45, 5, 0.18, 27.0) / 1e3, 244.06, places=1)
        self.assertAlmostEqual(hand_rppd(0.5, 79.45, 5, 0.18, 85.0) / 1e3, 246.79, places=1)
        self.assertAlmostEqual(hand_cmim(19.8, 19.8, 27.0) * 1e12, 0.5912, places=4)


class RampSimulationTest(unittest.TestCase):
    def test_ramp_against_hand(self):
        """One run of the deck at tt_85 through the sign-off, against C x 0.5 V / I from the netlist."""
        if shutil.which("signoff") is None:
            self.fail("signoff is not on PATH")
        if not NETLIST.is_file():
            self.fail(f"no core netlist at {NETLIST}; build it first")
        hand, cs, resistance = hand_ramp(NETLIST, 85.0)

        shutil.rmtree(SIM_FOLDER, ignore_errors=True)
        result = subprocess.run(
            ["signoff", "sim", str(SIM_CONFIG.relative_to(ROOT)), "core_ramp", "--corner", "tt_85", "--schematic"],
            cwd=ROOT, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        data = SIM_FOLDER / "spec" / "core_ramp" / "tt_85" / "core_ramp.dat"
        self.assertTrue(data.is_file(), result.stdout + result.stderr)
        conversions = read_conversions(data)
        self.assertEqual(len(conversions), 13)

        # START at the mid point of the SW_RAMP edge, 650.5 ns into each 1.9 us period
        for index, conversion in enumerate(conversions):
            self.assertAlmostEqual(conversion.start, index * 1.9e-6 + 650.5e-9, delta=0.1e-9)
        # the stored voltage follows the input within 1%
        for conversion in conversions:
            self.assertAlmostEqual(conversion.stored / conversion.input, 1.0, delta=0.01)

        ramp = full_scale_ramp(conversions)
        message = f"simulated {ramp * 1e6:.4f} us, hand {hand * 1e6:.4f} us (Cs {cs * 1e12:.4f} pF, R {resistance / 1e6:.4f} Mohm)"
        self.assertLess(abs(ramp / hand - 1), 0.05, message)


if __name__ == "__main__":
    unittest.main()


class ModelHeaderTest(unittest.TestCase):
    """The models of a post script's own decks."""

    def environment(self, folder, **values):
        base = {"SIGNOFF_HEADER": str(Path(folder) / "header.spice"), "SIGNOFF_CORNER": "ss_85",
                "SIGNOFF_TEMP": "85", "SIGNOFF_VDD": "1.2"}
        base.update(values)
        return unittest.mock.patch.dict(os.environ, base)

    def test_header_file_of_signoff(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "header.spice").write_text(".temp 85\n")
            with self.environment(folder):
                self.assertEqual(model_header(), f".include {Path(folder) / 'header.spice'}")

    def test_corner_of_the_specification(self):
        with tempfile.TemporaryDirectory() as folder, self.environment(folder):
            header = model_header()
        self.assertIn("cornerMOSlv.lib mos_ss", header)
        self.assertIn("res_wcs", header)
        self.assertIn(".temp 85", header)

    def test_other_temperature_or_supply_fails(self):
        for values in ({"SIGNOFF_TEMP": "0"}, {"SIGNOFF_VDD": "1.08"}):
            with tempfile.TemporaryDirectory() as folder, self.environment(folder, **values):
                with self.assertRaisesRegex(MeasureError, "in the specification"):
                    model_header()

    def test_unknown_corner_or_garbled_value_fails(self):
        for values in ({"SIGNOFF_CORNER": "nocorner"}, {"SIGNOFF_TEMP": "hot"}, {"SIGNOFF_CORNER": ""}):
            with tempfile.TemporaryDirectory() as folder, self.environment(folder, **values):
                with self.assertRaises(MeasureError):
                    model_header()

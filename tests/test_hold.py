import json
import math
import tempfile
import unittest
from pathlib import Path

from pulden.bench import noise_hold
from pulden.bench.common import MeasureError, hold_error, read_waveform, spread
from pulden.bench.noise_hold import corner_sizing, current_deck, integrator, reset_source
from pulden.ngspice import run_deck
from pulden.noise import Fit, OverlaySource
from pulden.vtc import core, noise_prediction
from pulden.vtc.noise_prediction import HoldError


def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


class WaveformTest(unittest.TestCase):
    def test_reads_pairs(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, "w.tran", " 0 1 0 5\n 1e-6 2 1e-6 6\n 1e-6 3 1e-6 7\n 2e-6 4 2e-6 8\n")
            time, (first, second) = read_waveform(path, 2, 2e-6)
        # A repeated time keeps its later row.
        self.assertEqual(list(time), [0, 1e-6, 2e-6])
        self.assertEqual(list(first), [1, 3, 4])
        self.assertEqual(list(second), [5, 7, 8])

    def test_bad_files(self):
        cases = {
            "garbled": " 0 1\n 1e-6 x\n 2e-6 3\n",
            "columns": " 0 1 0\n 1e-6 2 1e-6\n",
            "backwards": " 0 1\n 2e-6 2\n 1e-6 3\n",
            "short": " 0 1\n 1e-6 2\n",
            "empty": "",
            "nan": " 0 1\n 1e-6 nan\n 2e-6 3\n",
        }
        with tempfile.TemporaryDirectory() as folder:
            for name, text in cases.items():
                with self.subTest(name), self.assertRaises(HoldError):
                    read_waveform(write(folder, name, text), 1, 2e-6)
            with self.assertRaises(HoldError):
                read_waveform(Path(folder) / "missing.tran", 1, 1e-6)


class SpreadTest(unittest.TestCase):
    def test_spread_of_known_values(self):
        time = [0, 1, 2, 3, 4]
        values = [0, 2, 0, 4, 0]
        deviation, mean = spread(time, values, [1, 3])
        self.assertAlmostEqual(mean, 3)
        self.assertAlmostEqual(deviation, math.sqrt(2))

    def test_instant_outside(self):
        with self.assertRaises(HoldError):
            spread([0, 1], [0, 1], [0.5, 1.5])

    def test_integrator_mean(self):
        noise_hold.check_mean("ramp", 0.0099)
        noise_hold.check_mean("ramp", -0.0099)
        for mean in (0.0101, -0.0101, math.nan):
            with self.assertRaises(HoldError):
                noise_hold.check_mean("ramp", mean)

    def test_hold_error_signs(self):
        self.assertAlmostEqual(hold_error(110, 100), 10)
        self.assertAlmostEqual(hold_error(90, 100), -10)
        # Just past the rows' 10% either way
        self.assertGreater(abs(hold_error(110.1, 100)), 10)
        self.assertGreater(abs(hold_error(89.9, 100)), 10)
        for measured, expected in ((1, 0), (math.nan, 1), (-1, 1), (1, -1)):
            with self.assertRaises(HoldError):
                hold_error(measured, expected)


class SizingFileTest(unittest.TestCase):
    def test_corner_sizing(self):
        with tempfile.TemporaryDirectory() as folder:
            good = write(folder, "p.json", json.dumps({"corners": {"tt_0": {"cs_f": 8.5e-13, "ramp_s": 7.2e-7}}}))
            self.assertEqual(corner_sizing(good, "tt_0"), (8.5e-13, 7.2e-7))
            with self.assertRaises(MeasureError):
                corner_sizing(good, "ff_85")
            with self.assertRaises(MeasureError):
                corner_sizing(write(folder, "g.json", "{corners"), "tt_0")
            with self.assertRaises(MeasureError):
                corner_sizing(write(folder, "k.json", json.dumps({"corners": {"tt_0": {"cs_f": 1e-12}}})), "tt_0")
            with self.assertRaises(MeasureError):
                corner_sizing(write(folder, "n.json", json.dumps({"corners": {"tt_0": {"cs_f": -1, "ramp_s": 1}}})),
                              "tt_0")
            with self.assertRaises(MeasureError):
                corner_sizing(Path(folder) / "missing.json", "tt_0")


class DeckTest(unittest.TestCase):
    def test_every_port_has_a_net(self):
        line = noise_prediction.core_instance(diode=False).split()
        self.assertEqual(len(line), len(core.PORTS) + 2)
        nets = dict(zip(core.PORTS, line[1:-1]))
        self.assertEqual((nets["SW_SMP"], nets["SW_BOT"], nets["SW_DIO"], nets["SW_RAMP"]), ("hi", "hi", "lo", "lo"))
        closed = noise_prediction.core_instance(diode=True).split()
        self.assertEqual(dict(zip(core.PORTS, closed[1:-1]))["SW_DIO"], "hi")

    def test_reference_holds_sref(self):
        lines = noise_prediction.deck_head("case", "* models", ["core.spice", "ref.spice"], 1.2)
        self.assertIn(".include core.spice", lines)
        self.assertIn(".include ref.spice", lines)
        self.assertIn("xref vdd 0 vdd pb sref vtc_ref", lines)
        self.assertFalse([line for line in lines if line.startswith(("EPB", "VPB"))])
        with self.assertRaises(HoldError):
            noise_prediction.deck_head("case", "* models", [], 1.2)

    def test_transients_hold_the_gate_line(self):
        # the hold transients get PB from a source at the operating point's level, not from vtc_ref
        fit = Fit(1e-26, 0, 1e3, 4e6, 0)
        sampling = OverlaySource("sampling", "voltage", "xdut_vin", "vin", fit, 2e-9)
        deck, _ = noise_hold.sampling_deck("* models", ["core.spice", "ref.spice"], 1.2, 0.25, 0.3984, sampling,
                                           6e-9, 10)
        sources = [OverlaySource("ramp", "current", "gate", "0", fit, 28e-9),
                   OverlaySource("mn1", "current", "drain", "0", fit, 28e-9)]
        currents, _, _ = current_deck("* models", ["core.spice", "ref.spice"], 1.2, 0.25, 0.3984,
                                      {"ramp": 6e-7, "mn1": 7e-7}, sources, 0.85e-12, 0.7e-6, 10)
        for text in (deck, currents):
            lines = text.splitlines()
            self.assertIn("VPB pb 0 0.3984", lines)
            self.assertNotIn("xref vdd 0 vdd pb sref vtc_ref", lines)
        self.assertIn("xref vdd 0 vdd pb sref vtc_ref",
                      noise_prediction.noise_deck("* models", "core.spice", 1.2, 0.25))

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            present = write(folder, "core.spice", "")
            self.assertEqual(noise_prediction.resolve_netlists([present]), present.resolve())
            with self.assertRaisesRegex(HoldError, "no netlist at"):
                noise_prediction.resolve_netlists([present, Path(folder) / "ref.spice"])

    def test_drain_held_at_mid_scale(self):
        self.assertEqual(noise_prediction.held_nodes(0.25), ["VGATE gate 0 0.25", "VDRAIN drain 0 0.5"])

    def test_windows_fall_between_resets(self):
        step, window = 28e-9, 700e-9
        line, period, release = reset_source(step, window)
        fields = line.split("PULSE(")[1].rstrip(")").split()
        delay, rise, fall, width, cycle = (float(value) for value in fields[2:])
        self.assertAlmostEqual(cycle, period)
        self.assertAlmostEqual(period, window + noise_hold.RESET_STEPS * step)

        # The reset has fallen when the window opens and starts to rise only after its end.
        self.assertAlmostEqual(delay + rise, release)
        self.assertGreater(delay + rise + width, release + window)

        # Its edges keep clear of the trnoise points.
        for edge in (delay, delay + rise, delay + rise + width, delay + rise + width + fall):
            offset = (edge / step) % 1
            self.assertTrue(0.2 < offset < 0.8, f"edge at {edge:g} s lies {offset:.2f} steps past a point")

    def test_sources_need_one_step(self):
        fit = Fit(1e-26, 0, 1e3, 4e6, 0)
        sources = [OverlaySource("ramp", "current", "gate", "0", fit, 28e-9),
                   OverlaySource("mn1", "current", "drain", "0", fit, 20e-9)]
        with self.assertRaises(HoldError):
            current_deck("* models", "core.spice", 1.2, 0.25, 0.4, {"ramp": 6e-7, "mn1": 7e-7}, sources,
                         0.85e-12, 0.7e-6, 10)


class IntegratorTest(unittest.TestCase):
    """The bench's integrator and reset in ngspice, on a white current into a held node."""

    def test_white_current_against_hand_value(self):
        # sqrt(S T / 2) / C for S = 4kT/R of 0.5 Mohm at 300 K, T = 0.7 us and 0.85 pF: 126.7 uV.
        density = 4 * 1.380649e-23 * 300 / 0.5e6
        window, cs, count = 0.7e-6, 0.85e-12, 2000
        step = window / 25
        source = OverlaySource("ramp", "current", "node", "0", Fit(density, 0, 1e3, 4e6, 0), step)
        reset, period, release = reset_source(step, window)
        deck = "\n".join([
            "* bench integrator on a white current",
            "VHELD node 0 0.25",
            "RLOAD node 0 1Meg",
            *source.lines(),
            reset,
            # RLOAD draws 0.25 uA out of VHELD, which reads it negative.
            *integrator("ramp", "VHELD", -0.25e-6, cs),
            ".control",
            f"tran {step:.9g} {(count + 1) * period:.9g} 0 {step:.9g}",
            "wrdata int.tran v(int_ramp)",
            ".endc",
            ".end",
        ])
        ends = [index * period + release + window for index in range(count)]
        with tempfile.TemporaryDirectory() as folder:
            run_deck(deck, folder, "integrator")
            time, (values,) = read_waveform(Path(folder) / "int.tran", 1, ends[-1])
        measured, mean = spread(time, values, ends)
        hand = math.sqrt(density * window / 2) / cs
        self.assertAlmostEqual(hand * 1e6, 126.7, delta=0.1)
        self.assertAlmostEqual(measured / hand, 1, delta=0.1)
        # The operating current of the held node is cancelled.
        self.assertLess(abs(mean), noise_hold.MEAN_LIMIT)


if __name__ == "__main__":
    unittest.main()


# A stand-in for vtc_core made of resistors: the sampling network is 10 kohm on
# each side of a 1 pF Cs, the gate node sees 1 Mohm from VDD and 250 kohm to
# ground (Vota = 0.24 V), and MN1 is 500 kohm from the drain.
RESISTOR_CORE = """\
.subckt vtc_core VDD VSS VIN SW_SMP SW_BOT SW_LS SW_DIO SW_RAMP SW_RAMPB SW_CIN SW_CINB SW_PRE ENB PB SREF
+ CMP_P CMP_N TOP BOT GATE DRAIN PRE
RSMP VIN TOP 10k
CS TOP BOT 1p
RBOT BOT VSS 10k
RRAMP VDD GATE 1Meg
RGATE GATE VSS 250k
RMN1 DRAIN VSS 500k
RDIO GATE DRAIN 100k
RSREF VDD SREF 1Meg
RSREF2 SREF VSS 2Meg
RPB PB VSS 1Meg
RCMPP CMP_P VSS 1Meg
RCMPN CMP_N VSS 1Meg
RPRE PRE VSS 1Meg
.ends vtc_core
"""


# vtc_ref's stand-in loads the gate line and SREF only, so it leaves the held nodes alone.
RESISTOR_REFERENCE = """\
.subckt vtc_ref VDD VSS EN PB SREF
RPB VDD PB 1Meg
RSREF SREF VSS 4Meg
.ends vtc_ref
"""


class ResistorCoreTest(unittest.TestCase):
    """The whole hold pipeline on resistors, against .noise and hand values."""

    def test_holds(self):
        temp_c, cs, window = 27.0, 1e-12, 0.5e-6
        kt = 1.380649e-23 * (temp_c + 273.15)
        with tempfile.TemporaryDirectory() as folder:
            netlist = [write(folder, "core.spice", RESISTOR_CORE), write(folder, "ref.spice", RESISTOR_REFERENCE)]
            report = noise_hold.run_holds(f".temp {temp_c:g}", netlist, 1.2, temp_c, cs, window, folder,
                                          counts=(300, 300), corner="resistors")

        # kT/C on Cs, and 4kT/R of each held node integrated on Cs: the gate node sees
        # 1 Mohm and 250 kohm, the drain 500 kohm, and both the 100 kohm diode stand-in
        # that joins them.
        holds = report["holds"]
        self.assertAlmostEqual(holds["sampling"]["expected_v"] / math.sqrt(kt / cs), 1, delta=0.02)
        gate = 4 * kt * (1 / 1e6 + 1 / 250e3 + 1 / 100e3)
        drain = 4 * kt * (1 / 500e3 + 1 / 100e3)
        self.assertAlmostEqual(holds["ramp"]["expected_v"] / (math.sqrt(gate * window / 2) / cs), 1, delta=0.02)
        self.assertAlmostEqual(holds["mn1"]["expected_v"] / (math.sqrt(drain * window / 2) / cs), 1, delta=0.02)
        for name in noise_hold.SOURCES:
            with self.subTest(name):
                self.assertEqual(holds[name]["count"], 300)
                self.assertLess(abs(holds[name]["error_pct"]), 20)

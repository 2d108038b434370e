import contextlib
import io
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from pulden.bench import decks
from pulden.bench.common import MeasureError, logic_levels, read_operating_point
from pulden.bench.supply import supply, supply_deck
from pulden.bench.transfer import (
    SLOT_FIELDS, TRANSFER_INPUTS, delay_spread, read_slots, slot_starts, time_inl, transfer, transfer_deck,
)
from pulden.ngspice import run_deck

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "transfer"
PREDICTION = CASES / "prediction.json"
STANDIN = CASES / "vtc_standin.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)

# Stand-in: 1 pF discharged by 0.7 uA gives 714.3 ns at 500 mV, OUT comes 20 ns after the crossing,
# and GATE is 600 mV there.
STANDIN_VALUES = {"cs": 1e-12, "current": 0.7e-6, "bow": 0.0, "delay": 20e-9, "gate": 0.6, "bias": 12e-6,
                  "clear": 1}
TIME_LSB = 1.44e-6 * 0.5 / 512  # s, 1.40625 ns at 1.44 us/V
RECORD = len(SLOT_FIELDS)  # lines of a slot in transfer.dat


def post(bench, run_folder, project, corner="tt_85"):
    """The post script as signoff starts it, from a project root holding the prediction."""
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(run_folder), SIGNOFF_CORNER=corner)
    return subprocess.run([sys.executable, "-m", f"pulden.bench.{bench}"], cwd=project, env=environment,
                          capture_output=True, text=True)


def figures_of(result):
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def standin_deck(deck, **values):
    """A bench deck with the stand-in in place of the vtc cell, as signoff would put the cell."""
    values = dict(STANDIN_VALUES, **values)
    title, *body = deck.splitlines()
    parameters = " ".join(f"standin_{name}={value:.10g}" for name, value in values.items())
    return "\n".join([title, ".param vdd=1.2", f".param {parameters}", f".include {STANDIN}", *body]) + "\n"


class CaseFolder(unittest.TestCase):
    """A project root with the case prediction and a run folder with the case files."""

    files = ()

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.project = Path(self.folder.name) / "project"
        (self.project / "build" / "vtc").mkdir(parents=True)
        shutil.copy(PREDICTION, self.project / "build" / "vtc" / "prediction.json")
        self.run_folder = Path(self.folder.name) / "run"
        self.run_folder.mkdir()
        for name in self.files:
            shutil.copy(CASES / name, self.run_folder / name)

    def tearDown(self):
        self.folder.cleanup()

    def lines(self, name):
        return (self.run_folder / name).read_text().splitlines()

    def write(self, name, lines):
        (self.run_folder / name).write_text("\n".join(lines) + "\n")


# DECKS

class DeckTest(unittest.TestCase):
    def test_committed_decks_are_the_generator_output(self):
        self.assertEqual((ROOT / "benches" / "transfer.sp").read_text(), transfer_deck())
        self.assertEqual((ROOT / "benches" / "supply.sp").read_text(), supply_deck())

    def test_command_line(self):
        with tempfile.TemporaryDirectory() as folder, contextlib.redirect_stdout(io.StringIO()) as printed:
            self.assertEqual(decks.main(["--out", folder]), 0)
            self.assertIn("transfer.sp", printed.getvalue())
            for name in ("transfer.sp", "supply.sp"):
                self.assertEqual(Path(folder, name).read_text(), (ROOT / "benches" / name).read_text())

    def test_generator_line(self):
        for deck in (transfer_deck(), supply_deck()):
            lines = deck.splitlines()
            self.assertTrue(lines[0].startswith("* "))
            self.assertIn("python3 -m pulden.bench.decks", lines[1])
            self.assertIn("edit the generator", lines[1])

    def test_slot_timing(self):
        # The warm-up at 500 mV lasts 350 ns + 1.15 us + 150 ns, and 49 slots of 500 ns
        # plus 2.3 us/V over 11.13 V of levels take 50.099 us.
        starts = slot_starts()
        self.assertEqual(len(starts), 49)
        self.assertAlmostEqual(starts[1], 1.65e-6, delta=1e-15)
        self.assertAlmostEqual(starts[2] - starts[1], 0.5e-6 + 2.3e-6 * 0.05, delta=1e-15)
        self.assertIn(".tran 1n 50099n 0 2n", transfer_deck())

    def test_crossing_nets(self):
        # The labelled nets of the extracted vtc, and the new fields in every slot record
        deck = transfer_deck()
        self.assertIn("let held = v(xdut.top) - v(xdut.bot)", deck)
        self.assertIn("meas tran cross_s when held=0 fall=1 from=$&start_s to=$&close", deck)
        self.assertIn("meas tran gate_v find v(xdut.gate) at=$&cross_s", deck)
        self.assertIn("print slot input start_s out_s early_v cross_s gate_v >> transfer.dat", deck)


# TRANSFER POST

class TransferPostTest(CaseFolder):
    files = ("transfer.dat",)

    def edit(self, slot, field, value):
        index = 2 + RECORD * slot + SLOT_FIELDS.index(field)
        lines = self.lines("transfer.dat")
        self.assertTrue(lines[index].startswith(f"{field} = "), lines[index])
        lines[index] = f"{field} = {value}"
        self.write("transfer.dat", lines)

    def fails(self, message):
        result = post("transfer", self.run_folder, self.project)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn(message, result.stderr)

    expected = {
        "inl_lsb": 0.6, "inl_at_mv": 324.0, "ramp_us": 0.77, "prediction_error_pct": 10.0,
        "prediction_signed_pct": 10.0, "slope_ramp_us": 0.75, "offset_ns": 20.0,
        "edge_0mv_ns": 24.0, "edge_5mv_ns": 29.0, "delay_50mv_ns": 19.7578, "delay_500mv_ns": 18.0,
        "delay_spread_lsb": 1.2, "gate_50mv_mv": 690.0, "conversions": 46,
    }

    def passes(self):
        result = post("transfer", self.run_folder, self.project)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = figures_of(result)
        self.assertEqual(set(figures), set(self.expected))
        for name, value in self.expected.items():
            self.assertAlmostEqual(figures[name], value, places=4, msg=name)

    def test_case_figures(self):
        # 20 ns + 1.5 us/V: 0.77 us at 500 mV against 0.70 us predicted, a time LSB of
        # 1.4648 ns, and 324 mV 0.6 LSB late. The warm-up (0.78 us) and the edge checks
        # (24 and 29 ns) lie off the line. The comparator takes 18 ns after the crossing at
        # 500 mV and 1.2 LSB (1.7578 ns) more at 50 mV, where GATE is at 690 mV.
        self.passes()

    def test_garbled_line(self):
        lines = self.lines("transfer.dat")
        lines[2 + RECORD * 10 + 3] = "out_s = 1.2#3e-06"
        self.write("transfer.dat", lines)
        self.fails("line 76 (slot 10 at 59 mV)")

    def test_missing_field(self):
        lines = self.lines("transfer.dat")
        del lines[2 + RECORD * 10 + 3]
        self.write("transfer.dat", lines)
        self.fails("(slot 10 at 59 mV): 'early_v = 1.5000000000e-03' where 'out_s = number' belongs")

    def test_truncated_file(self):
        self.write("transfer.dat", self.lines("transfer.dat")[:-4])
        self.fails("ends inside a slot, after 'start_s' (slot 48 at 5 mV)")

    def test_missing_file(self):
        (self.run_folder / "transfer.dat").unlink()
        self.fails("cannot read the slots")

    def test_missing_start(self):
        self.edit(3, "start_s", "-1.0000000000e+00")
        self.fails("slot 3 at 52 mV has no START")

    def test_missing_out(self):
        self.edit(20, "out_s", "-1.0000000000e+00")
        self.fails("slot 20 at 173.143 mV has no OUT edge after START")

    def test_out_before_start(self):
        self.edit(30, "early_v", "1.1000000000e+00")
        self.fails("slot 30 at 298.857 mV has OUT at 1.1 V before START")

    def test_out_before_start_in_the_warm_up(self):
        self.edit(0, "early_v", "6.0000000000e-01")
        self.fails("slot 0 at 500 mV has OUT at 0.6 V before START")

    def test_failed_level_measure(self):
        self.edit(30, "early_v", "-1.0000000000e+00")
        self.fails("slot 30 at 298.857 mV has no OUT level before START")

    def test_missing_edge_check(self):
        self.write("transfer.dat", self.lines("transfer.dat")[:-RECORD])
        self.fails("ends before slot 48 at 5 mV, an edge check")

    def test_edge_check_without_out(self):
        self.edit(47, "out_s", "-1.0000000000e+00")
        self.fails("slot 47 at 0 mV has no OUT edge after START")

    def test_conversion_out_of_order(self):
        self.edit(6, "input", "5.6000000000e-02")
        self.edit(7, "input", "5.5000000000e-02")
        self.fails("slot 6 at 56 mV where 55 mV belongs, out of order")

    def test_slot_numbered_out_of_order(self):
        lines = self.lines("transfer.dat")
        first, second = 2 + RECORD * 6, 2 + RECORD * 7
        lines[first:second + RECORD] = lines[second:second + RECORD] + lines[first:second]
        self.write("transfer.dat", lines)
        self.fails("slot 6 at 56 mV is numbered 7")

    def test_non_monotonic_transfer(self):
        # 59 mV's time set 3 ns below 58 mV's
        lines = self.lines("transfer.dat")
        start = float(lines[2 + RECORD * 10 + 2].split()[-1])
        earlier = float(lines[2 + RECORD * 9 + 3].split()[-1]) - float(lines[2 + RECORD * 9 + 2].split()[-1])
        self.edit(10, "out_s", f"{start + earlier - 3e-9:.10e}")
        self.fails("non-monotonic transfer")

    def test_missing_prediction(self):
        (self.project / "build" / "vtc" / "prediction.json").unlink()
        self.fails("cannot read the prediction")

    def test_missing_crossing(self):
        case = self.lines("transfer.dat")
        for slot, level in ((1, "50"), (20, "173.143"), (46, "500")):
            with self.subTest(slot=slot):
                self.write("transfer.dat", case)
                self.edit(slot, "cross_s", "-1.0000000000e+00")
                self.fails(f"slot {slot} at {level} mV, a conversion, has no crossing of the voltage on Cs "
                           "after START")

    def test_crossing_before_start(self):
        lines = self.lines("transfer.dat")
        start = float(lines[2 + RECORD * 12 + 2].split()[-1])
        self.edit(12, "cross_s", f"{start - 1e-9:.10e}")
        self.fails("slot 12 at 72.5714 mV, a conversion, has no crossing")

    def test_missing_gate(self):
        self.edit(1, "gate_v", "-1.0000000000e+00")
        self.fails("slot 1 at 50 mV has no GATE voltage at its crossing")

    def test_missing_crossing_field(self):
        lines = self.lines("transfer.dat")
        del lines[2 + RECORD * 46 + 5]
        self.write("transfer.dat", lines)
        self.fails("(slot 46 at 500 mV): 'gate_v = 6.0000000000e-01' where 'cross_s = number' belongs")

    def test_uncounted_slots_without_crossing(self):
        # The case's 0 V check has none already; the warm-up and the 5 mV check may lack it too.
        for slot in (0, 48):
            self.edit(slot, "cross_s", "-1.0000000000e+00")
            self.edit(slot, "gate_v", "-1.0000000000e+00")
        self.passes()
        _, slots = read_slots(self.run_folder / "transfer.dat")
        for slot in (0, 47, 48):
            self.assertIsNone(slots[slot].cross)
            self.assertIsNone(slots[slot].delay)
        self.assertAlmostEqual(slots[1].delay, 19.7578125e-9, delta=1e-17)


# COMPARATOR DELAY SPREAD

class DelaySpreadTest(unittest.TestCase):
    def test_equal(self):
        self.assertEqual(delay_spread(20e-9, 20e-9, TIME_LSB), 0.0)

    def test_both_orders(self):
        slower_low = delay_spread(20e-9 + 2 * TIME_LSB, 20e-9, TIME_LSB)
        slower_high = delay_spread(20e-9, 20e-9 + 2 * TIME_LSB, TIME_LSB)
        self.assertAlmostEqual(slower_low, 2.0, places=9)
        self.assertAlmostEqual(slower_high, -2.0, places=9)

    def test_just_past_the_row(self):
        for extra, above in ((0.2501, True), (0.2499, False)):
            with self.subTest(extra=extra):
                late = 20e-9 + extra * TIME_LSB
                for low, high, sign in ((late, 20e-9, 1), (20e-9, late, -1)):
                    spread = sign * delay_spread(low, high, TIME_LSB)
                    if above:
                        self.assertGreater(spread, 0.25)
                    else:
                        self.assertLess(spread, 0.25)
                    self.assertAlmostEqual(spread, extra, places=9)

    def test_missing_delay(self):
        for low, high in ((None, 20e-9), (20e-9, None), (math.nan, 20e-9), (20e-9, math.inf), ("20e-9", 20e-9)):
            with self.subTest(low=low, high=high):
                with self.assertRaisesRegex(MeasureError, "not a finite number"):
                    delay_spread(low, high, TIME_LSB)

    def test_lsb_not_positive(self):
        for lsb in (0.0, -TIME_LSB):
            with self.subTest(lsb=lsb):
                with self.assertRaisesRegex(MeasureError, "must be positive"):
                    delay_spread(21e-9, 20e-9, lsb)
        with self.assertRaisesRegex(MeasureError, "not a finite number"):
            delay_spread(21e-9, 20e-9, None)


# INL OF THE TRANSFER

class TransferInlTest(unittest.TestCase):
    inputs = list(TRANSFER_INPUTS)

    def line(self):
        return [20e-9 + 1.44e-6 * x for x in self.inputs]

    def test_straight_line(self):
        inl, _ = time_inl(self.inputs, self.line())
        self.assertAlmostEqual(inl, 0.0, places=9)

    def test_bow(self):
        # 55 ns/V^2 x (V - 50 mV)(500 mV - V) peaks on the nearest input to 275 mV, 273.714 mV:
        # 0.2237143 x 0.2262857 x 55 ns = 2.7843 ns, 1.9799 LSB of 1.40625 ns.
        times = [t + 55e-9 * (x - 0.05) * (0.5 - x) for x, t in zip(self.inputs, self.line())]
        inl, where = time_inl(self.inputs, times)
        self.assertAlmostEqual(inl, 1.9799, places=4)
        self.assertAlmostEqual(where, 0.2737143, places=7)

    def test_larger_of_two_near_the_ends(self):
        low, high = self.inputs[1], self.inputs[-2]  # 51 and 487.4 mV
        for errors, worst_at in (({low: 0.4, high: -0.9}, high), ({low: -0.9, high: 0.4}, low)):
            with self.subTest(errors=errors):
                times = [t + errors.get(x, 0.0) * TIME_LSB for x, t in zip(self.inputs, self.line())]
                inl, where = time_inl(self.inputs, times)
                self.assertAlmostEqual(inl, 0.9, places=9)
                self.assertEqual(where, worst_at)

    def test_just_past_one_lsb(self):
        times = self.line()
        times[25] += 1.001 * TIME_LSB
        inl, where = time_inl(self.inputs, times)
        self.assertGreater(inl, 1.0)
        self.assertLess(inl, 1.002)
        self.assertEqual(where, self.inputs[25])

    def test_non_monotonic(self):
        times = self.line()
        times[12] = times[11]
        with self.assertRaisesRegex(MeasureError, "non-monotonic transfer"):
            time_inl(self.inputs, times)


# LOGIC LEVELS WITH EN LOW

class LogicLevelTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "supply_op.dat"
        self.lines = (CASES / "supply_op.dat").read_text().splitlines()

    def tearDown(self):
        self.folder.cleanup()

    def levels(self, lines):
        self.path.write_text("\n".join(lines) + "\n")
        return logic_levels(read_operating_point(self.path))

    def with_node(self, name, value):
        lines = [line for line in self.lines if not line.startswith(f"{name} = ")]
        return lines + [f"{name} = {value:.10e}"]

    def test_case(self):
        # 9 switch phases, OUT, CROSSED and three logic_* nets; logic_done at 150 mV is the
        # nearest to the band. GATE, PB and the comparator's tail lie inside it, but are no logic.
        count, margin, worst = self.levels(self.lines)
        self.assertEqual(count, 14)
        self.assertAlmostEqual(margin, 0.05)
        self.assertEqual(worst, "xdut.logic_done")

    def test_band(self):
        for name in ("xdut.logic_arm", "xdut.sw_rampb", "out", "xdut.crossed"):
            for value, inside in ((0.21, True), (0.99, True), (0.19, False), (1.01, False)):
                with self.subTest(name=name, value=value):
                    lines = self.with_node(name, value)
                    if inside:
                        with self.assertRaisesRegex(MeasureError, f"{re.escape(name)} at {value:g} V"):
                            self.levels(lines)
                    else:
                        count, margin, worst = self.levels(lines)
                        self.assertEqual(count, 14)
                        self.assertAlmostEqual(margin, 0.01)
                        self.assertEqual(worst, name)

    def test_spelling(self):
        # ngspice prints lower case; an upper-case name and a piece of an extracted net count too
        count, _, _ = self.levels(self.with_node("XDUT.LOGIC_READY", 0.0) + ["xdut.sw_smp__2 = 0.0"])
        self.assertEqual(count, 16)
        with self.assertRaisesRegex(MeasureError, "xdut.sw_ls__1 at 0.5 V"):
            self.levels(self.lines + ["xdut.sw_ls__1 = 5.0000000000e-01"])

    def test_stack_node(self):
        # a node between two off series devices floats; a latch node at the same level fails
        count, _, _ = self.levels(self.lines + ["xdut.logic_stack_clrb_0 = 6.0000000000e-01"])
        self.assertEqual(count, 14)
        with self.assertRaisesRegex(MeasureError, "xdut.logic_stackless at 0.6 V"):
            self.levels(self.lines + ["xdut.logic_stackless = 6.0000000000e-01"])

    def test_no_logic_node(self):
        lines = [line for line in self.lines if not re.match(r"(out|xdut\.(logic_|sw_|crossed))", line)]
        self.assertGreater(len(lines), 10)
        with self.assertRaisesRegex(MeasureError, "no logic node"):
            self.levels(lines)

    def test_garbled(self):
        for index, line in ((5, "vdd = 1.2 V"), (12, "xdut.crossed 0.0"), (14, "xdut.logic_arm = nan"),
                            (3, ""), (0, "en = 0.0")):
            with self.subTest(line=line):
                lines = list(self.lines)
                lines[index] = line
                with self.assertRaises(MeasureError):
                    self.levels(lines)

    def test_twice_or_empty(self):
        with self.assertRaisesRegex(MeasureError, "appears twice"):
            self.levels(self.lines + ["xdut.logic_arm = 0.0"])
        with self.assertRaisesRegex(MeasureError, "holds no node"):
            self.levels(self.lines[:1])


# SUPPLY POST

class SupplyPostTest(CaseFolder):
    files = ("supply.dat", "supply_op.dat")

    def fails(self, message):
        result = post("supply", self.run_folder, self.project)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn(message, result.stderr)

    def test_case_figures(self):
        result = post("supply", self.run_folder, self.project)
        self.assertEqual(result.returncode, 0, result.stderr)
        expected = {"active_ua": 23.45, "logic_nodes": 14, "logic_margin_v": 0.05,
                    "ramp_0_us": 0.75, "ramp_1_us": 0.74, "ramp_2_us": 0.73}
        figures = figures_of(result)
        self.assertEqual(set(figures), set(expected))
        for name, value in expected.items():
            self.assertAlmostEqual(figures[name], value, places=6, msg=name)

    def test_missing_out(self):
        lines = self.lines("supply.dat")
        lines[7] = "out_s = -1.0000000000e+00"
        self.write("supply.dat", lines)
        self.fails("cycle 1 has no OUT edge after START")

    def test_missing_cycle(self):
        self.write("supply.dat", self.lines("supply.dat")[:-3])
        self.fails("holds 2 cycles, not 3")

    def test_failed_current(self):
        lines = self.lines("supply.dat")
        lines[1] = "drawn_a = -1.0000000000e+00"
        self.write("supply.dat", lines)
        self.fails("no current drawn from VDD")

    def test_metastable_node(self):
        lines = self.lines("supply_op.dat")
        lines = [line if not line.startswith("xdut.logic_arm ") else "xdut.logic_arm = 6.0000000000e-01"
                 for line in lines]
        self.write("supply_op.dat", lines)
        self.fails("xdut.logic_arm at 0.6 V")

    def test_missing_operating_point(self):
        (self.run_folder / "supply_op.dat").unlink()
        self.fails("cannot read the operating point")

    def test_garbled_operating_point(self):
        lines = self.lines("supply_op.dat")
        lines[9] = "xdut.bot = 1.0e-03 V"
        self.write("supply_op.dat", lines)
        self.fails("line 10")


# SIMULATION WITH A STAND-IN

class StandInTransferTest(unittest.TestCase):
    """The committed transfer deck in ngspice with a behavioural vtc, then the post."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.runs = {}
        for name, bow in (("line", 0.0), ("bow", 0.1)):
            run = Path(cls.folder.name) / name
            run_deck(standin_deck((ROOT / "benches" / "transfer.sp").read_text(), bow=bow), run, "transfer")
            cls.runs[name] = run

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def figures(self, name):
        return transfer(self.runs[name], "tt_85", PREDICTION)

    def test_slots(self):
        # START at the middle of its 1 ns edge, 350.5 ns into each slot
        _, slots = read_slots(self.runs["line"] / "transfer.dat")
        self.assertEqual(len(slots), 49)
        for slot, begin in zip(slots, slot_starts()):
            self.assertAlmostEqual(slot.start, begin + 350.5e-9, delta=0.02e-9, msg=slot.name)
            self.assertLess(abs(slot.early), 1e-3, slot.name)

        # At 0 V the capacitor starts at zero and never crosses it.
        self.assertIsNone(slots[47].cross)
        for slot in slots[:47] + slots[48:]:
            self.assertAlmostEqual(slot.delay, STANDIN_VALUES["delay"], delta=0.1e-9, msg=slot.name)

    def test_ramp_against_hand(self):
        # C x 0.5 V / I + delay = 1 pF x 0.5 V / 0.7 uA + 20 ns = 734.29 ns. A factor of 2 or
        # the START fall (50 ns later, -6.8%) in place of its rise lies far outside 1%.
        figures = self.figures("line")
        values = STANDIN_VALUES
        ramp = values["cs"] * 0.5 / values["current"]
        self.assertAlmostEqual(figures["ramp_us"] / ((ramp + values["delay"]) * 1e6), 1.0, delta=0.01)
        self.assertAlmostEqual(figures["slope_ramp_us"] / (ramp * 1e6), 1.0, delta=0.01)
        self.assertAlmostEqual(figures["offset_ns"], values["delay"] * 1e9, delta=1.0)
        self.assertEqual(figures["conversions"], 46)

    def test_straight_transfer(self):
        # Seven digits of meas leave about 0.01 LSB.
        self.assertLess(self.figures("line")["inl_lsb"], 0.05)

    def test_edges(self):
        # 5 mV crosses after 7.14 ns; at 0 V the comparator passes half the supply within
        # the START edge, so OUT follows the delay and less than 2 ns more.
        figures = self.figures("line")
        self.assertAlmostEqual(figures["edge_5mv_ns"], 27.14, delta=1.0)
        self.assertGreater(figures["edge_0mv_ns"], 20.0)
        self.assertLess(figures["edge_0mv_ns"], 22.0)

    def test_comparator_delay(self):
        # The stand-in's delay is the same at every level. GATE follows the voltage on Cs,
        # so a read at START (650 mV at 50 mV) or at OUT (586 mV) lies far off 600 mV.
        figures = self.figures("line")
        self.assertAlmostEqual(figures["delay_50mv_ns"], 20.0, delta=0.1)
        self.assertAlmostEqual(figures["delay_500mv_ns"], 20.0, delta=0.1)
        self.assertLess(abs(figures["delay_spread_lsb"]), 0.05)
        self.assertAlmostEqual(figures["gate_50mv_mv"], 600.0, delta=1.0)

    def test_bowed_current(self):
        # I (1 + 0.1/V x Vc) gives t = C / (0.1 I) ln(1 + 0.1 Vin) + delay, 2.523 LSB from
        # the endpoint line on the 46 inputs, at 273.714 mV. A factor of 2 in the time LSB
        # would give 1.26 or 5.05.
        values = STANDIN_VALUES
        hand = [values["cs"] / (0.1 * values["current"]) * math.log(1 + 0.1 * x) + values["delay"]
                for x in TRANSFER_INPUTS]
        hand_inl, hand_at = time_inl(TRANSFER_INPUTS, hand)
        self.assertAlmostEqual(hand_inl, 2.523, places=3)
        figures = self.figures("bow")
        self.assertAlmostEqual(figures["inl_lsb"] / hand_inl, 1.0, delta=0.1)
        self.assertAlmostEqual(figures["inl_at_mv"], hand_at * 1e3, places=3)


class StandInSupplyTest(unittest.TestCase):
    """The committed supply deck in ngspice with a behavioural vtc, then the post."""

    def run_supply(self, folder, **values):
        run_deck(standin_deck((ROOT / "benches" / "supply.sp").read_text(), **values), folder, "supply")
        return supply(folder, "tt_85")

    def test_figures(self):
        # The bias (12 uA with EN high) is all that VDD carries. Logic nodes as ngspice spells
        # them: out, xdut.crossed and six xdut.logic_* nets, all at a rail with EN low.
        with tempfile.TemporaryDirectory() as folder:
            figures = self.run_supply(folder)
            nodes = read_operating_point(Path(folder) / "supply_op.dat")
        self.assertAlmostEqual(figures["active_ua"], 12.0, delta=0.01)
        self.assertEqual(figures["logic_nodes"], 8)
        self.assertIn("xdut.logic_ramp", nodes)
        self.assertIn("xdut.crossed", nodes)
        self.assertAlmostEqual(figures["logic_margin_v"], 0.2, places=6)
        for cycle in range(3):
            self.assertAlmostEqual(figures[f"ramp_{cycle}_us"], 0.73429, delta=0.007)

    def test_metastable_pair(self):
        # Without its clear, the hold pair's DC point is 0.6 V on both sides.
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(MeasureError, "xdut.logic_hold at 0.6 V, xdut.logic_holdb at 0.6 V"):
                self.run_supply(folder, clear=0)


if __name__ == "__main__":
    unittest.main()

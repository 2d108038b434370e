import math
import re
import shutil
import tempfile
import unittest
from pathlib import Path

from pulden.bench import powerdown, startup
from pulden.bench.common import MeasureError, settling_time
from pulden.bench.startup import Case, Conversion, Verdict, earliest_start, judge, worst_edge
from pulden.ngspice import run_deck

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "startup"
PREDICTION = CASES / "prediction.json"
STANDIN = CASES / "vtc_standin.spice"
FILES = ("startup.dat", "startup_search.dat", "startup_settle_op.dat", "startup_settle.dat", "startup_op.dat")
HALF = 0.6  # V

# Stand-in: 1 pF discharged by 0.7 uA gives 714.3 ns at 500 mV, OUT comes 20 ns after the crossing,
# and the ramp current rises with EN through a 50 ns time constant.
STANDIN_VALUES = {"cs": 1e-12, "current": 0.7e-6, "tau": 50e-9, "delay": 20e-9, "vota": 0.25, "bias": 12e-6,
                  "leak": 40e-9, "disarm": 1}


def standin_deck(deck, **values):
    """A bench deck with the stand-in in place of the vtc cell, as signoff would put the cell."""
    values = dict(STANDIN_VALUES, **values)
    title, *body = deck.splitlines()
    parameters = " ".join(f"standin_{name}={value:.10g}" for name, value in values.items())
    return "\n".join([title, ".param vdd=1.2", f".param {parameters}", f".include {STANDIN}", *body]) + "\n"


def conversion(index, time, begin=0.0, early=0.003, out_offset=20e-9):
    """A conversion of START to OUT time, its crossing out_offset before OUT."""
    start = begin + 700e-9
    out = None if time is None else start + time
    cross = start + (734e-9 if time is None else time) - out_offset
    return Conversion(index, begin, start, cross, out, early)


def case(times, sleep=0.0, before=0.0, name="power_up", wake=0.0, **changes):
    conversions = [conversion(index, time, wake + index * 1.85e-6) for index, time in enumerate(times)]
    for index, replacement in changes.items():
        conversions[int(index[1:])] = replacement
    return Case(name, wake, sleep, before, tuple(conversions))


LSB_TIME = 734e-9 / 512  # s, an LSB of time at 734 ns full scale


# DECKS

class DeckTest(unittest.TestCase):
    def test_committed_decks_are_the_generator_output(self):
        self.assertEqual((ROOT / "benches" / "startup.sp").read_text(), startup.startup_deck())
        self.assertEqual((ROOT / "benches" / "powerdown.sp").read_text(), powerdown.powerdown_deck())

    def test_wakes(self):
        timing = startup.wakes()
        self.assertEqual([round(time * 1e9, 3) for time in timing["rises"]], [100, 6000, 12950])
        self.assertEqual([round(time * 1e9, 3) for time in timing["falls"]], [5600, 12550])

    def test_finished_conversion_is_over_when_en_falls(self):
        # The slowest full-scale ramp that the ramp row allows, 1 us, and a comparator delay
        # of 50 ns end before EN falls.
        self.assertGreater(startup.FINISHED_FALL, startup.START_RISE + 1.05e-6)

    def test_cut_ramp_stops_before_any_crossing(self):
        # The fastest full-scale ramp that the ramp row allows is 0.5 us.
        self.assertLess(startup.CUT_FALL, 0.5e-6)

    def test_datasheet_timing(self):
        deck = startup.startup_deck()
        begins = startup.cycle_begins()
        self.assertEqual(len(begins), 3 * startup.CONVERSIONS + 1)
        for begin in begins:
            self.assertIn(f"{round((begin + 600e-9) * 1e9, 4):g}n {{vdd}} ", deck)
            self.assertIn(f"{round((begin + 700e-9) * 1e9, 4):g}n 0 ", deck)
        for wake in startup.wakes()["rises"]:
            self.assertIn(wake, begins)

    def test_probed_nets(self):
        for net in ("xdut.gate", "xdut.drain", "xdut.top", "xdut.bot"):
            self.assertIn(net, startup.startup_deck())


# VALIDITY

class JudgeTest(unittest.TestCase):
    def test_valid_first_conversion(self):
        verdict = judge(case([734e-9, 734e-9, 734e-9]), HALF)
        self.assertIsNone(verdict.failure)
        self.assertAlmostEqual(verdict.edge, 700e-9 + 734e-9)

    def test_just_inside_and_past_half_an_lsb(self):
        for sign in (1, -1):
            with self.subTest(sign=sign):
                inside = judge(case([734e-9 + sign * 0.4 * LSB_TIME, 734e-9, 734e-9]), HALF)
                self.assertAlmostEqual(inside.edge, 700e-9 + 734e-9 + sign * 0.4 * LSB_TIME)
                self.assertAlmostEqual(inside.errors[0], sign * 0.4)
                past = judge(case([734e-9 + sign * 0.6 * LSB_TIME, 734e-9, 734e-9]), HALF)
                self.assertAlmostEqual(past.edge, 1.85e-6 + 700e-9 + 734e-9)
                self.assertAlmostEqual(past.errors[0], sign * 0.6)

    def test_no_valid_conversion(self):
        # The second is 0.6 LSB off too, and only the third agrees with itself, so the
        # first valid edge comes in the third cycle.
        verdict = judge(case([734e-9 + 3 * LSB_TIME, 734e-9 + 0.6 * LSB_TIME, 734e-9]), HALF)
        self.assertAlmostEqual(verdict.edge, 2 * 1.85e-6 + 700e-9 + 734e-9)

    def test_edge_before_start(self):
        early = conversion(0, 734e-9, early=1.2)
        verdict = judge(case([734e-9] * 3, c0=early), HALF)
        self.assertIsNone(verdict.edge)
        self.assertIn("before the crossing", verdict.failure)

    def test_edge_before_the_crossing(self):
        # OUT rises 5 ns before the voltage on Cs crosses zero, in the second conversion.
        early = conversion(1, 734e-9, begin=1.85e-6, out_offset=-5e-9)
        verdict = judge(case([734e-9] * 3, c1=early), HALF)
        self.assertIsNone(verdict.edge)
        self.assertIn("conversion 1: OUT rose", verdict.failure)

    def test_edge_while_en_is_low(self):
        verdict = judge(case([734e-9] * 3, sleep=1.2), HALF)
        self.assertIsNone(verdict.edge)
        self.assertIn("while EN was low", verdict.failure)

    def test_edge_in_the_cut_ramp(self):
        verdict = judge(case([734e-9] * 3, before=0.9, name="cut"), HALF)
        self.assertIn("cut ramp", verdict.failure)

    def test_missing_edge(self):
        verdict = judge(case([None, None, None]), HALF)
        self.assertIsNone(verdict.edge)
        self.assertIn("third conversion", verdict.failure)

    def test_missing_first_edge(self):
        verdict = judge(case([None, 734e-9, 734e-9]), HALF)
        self.assertAlmostEqual(verdict.edge, 1.85e-6 + 700e-9 + 734e-9)
        self.assertIsNone(verdict.errors[0])

    def test_out_high_but_below_half(self):
        verdict = judge(case([734e-9] * 3, sleep=0.59), HALF)
        self.assertIsNone(verdict.failure)


class WorstEdgeTest(unittest.TestCase):
    def test_latest_in_both_orders(self):
        for edges, worst in (((1.3e-6, 1.6e-6, 1.4e-6), "finished"), ((1.6e-6, 1.3e-6, 1.4e-6), "power_up")):
            with self.subTest(edges=edges):
                verdicts = [Verdict(name, edge, (), None) for name, edge in zip(startup.CASES, edges)]
                self.assertEqual(worst_edge(verdicts), (1.6e-6, worst))

    def test_a_failed_case_leaves_no_figure(self):
        verdicts = [Verdict("power_up", 1.3e-6, (), None), Verdict("finished", None, (), "OUT rose"),
                    Verdict("cut", 1.4e-6, (), None)]
        self.assertEqual(worst_edge(verdicts), (None, None))

    def test_no_case(self):
        with self.assertRaisesRegex(MeasureError, "no wake case"):
            worst_edge([])


class EarliestStartTest(unittest.TestCase):
    def trial(self, after, time):
        start = 50e-9 + after
        return after, Conversion(0, 50e-9, start, start + time - 20e-9, start + time, 0.003)

    def test_earliest_valid_in_both_orders(self):
        tolerance = 0.5 * LSB_TIME
        valid, late = 734e-9, 734e-9 + LSB_TIME
        for trials in ([self.trial(425e-9, valid), self.trial(287.5e-9, late), self.trial(356e-9, valid)],
                       [self.trial(356e-9, valid), self.trial(287.5e-9, late), self.trial(425e-9, valid)]):
            with self.subTest(order=[after for after, _ in trials]):
                self.assertAlmostEqual(earliest_start(734e-9, tolerance, trials, HALF), 356e-9)

    def test_none_valid(self):
        trials = [self.trial(425e-9, 734e-9 + LSB_TIME)]
        self.assertIsNone(earliest_start(734e-9, 0.5 * LSB_TIME, trials, HALF))


# SETTLING

class SettlingTest(unittest.TestCase):
    tau = 50e-9

    def step(self, rise=0.0, points=4000, stop=1e-6):
        times = [stop * index / points for index in range(points + 1)]
        values = [0.0 if time <= rise else 1 - math.exp(-(time - rise) / self.tau) for time in times]
        return times, values

    def test_first_order_step(self):
        # ln(1000) = 6.908 time constants to 0.1%; twice or half tau lies far off.
        times, values = self.step(rise=50e-9)
        settled = settling_time(times, values, 1.0, 50e-9)
        self.assertAlmostEqual(settled / self.tau, math.log(1000), delta=0.01)

    def test_last_exit(self):
        # Inside the band from 0.4 us, out again at 0.6 us by 0.2%, back inside at 0.7 us.
        times, values = self.step()
        values = [value + (0.002 if 0.6e-6 <= time < 0.7e-6 else 0.0) for time, value in zip(times, values)]
        settled = settling_time(times, values, 1.0, 0.0)
        self.assertGreater(settled, 0.699e-6)
        self.assertLess(settled, 0.701e-6)

    def test_just_past_the_band(self):
        # A late point 1.01 per mille off counts, and 0.99 per mille does not.
        times = [0.0, 1e-7, 2e-7, 3e-7, 4e-7]
        self.assertAlmostEqual(settling_time(times, [0.5, 1.0, 1.0, 1.00101, 1.0], 1.0, 0.0), 3e-7, delta=1e-9)
        self.assertAlmostEqual(settling_time(times, [0.5, 1.0, 1.0, 1.00099, 1.0], 1.0, 0.0), 1e-7, delta=1e-9)

    def test_never_settles(self):
        times, values = self.step(stop=200e-9)
        with self.assertRaisesRegex(MeasureError, "ends"):
            settling_time(times, values, 1.0, 0.0)

    def test_never_leaves_the_band(self):
        with self.assertRaisesRegex(MeasureError, "never leaves"):
            settling_time([0.0, 1e-7, 2e-7], [1.0, 1.0, 1.0], 1.0, 0.0)


# POST SCRIPT ON CASE FILES

class PostTest(unittest.TestCase):
    """The post script on the made-up files of tests/cases/startup."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.run_folder = Path(self.folder.name)
        for name in FILES:
            shutil.copy(CASES / name, self.run_folder / name)

    def tearDown(self):
        self.folder.cleanup()

    def figures(self):
        return startup.startup(self.run_folder, "tt_85", PREDICTION)

    def edit(self, name, pattern, replacement, count=1):
        path = self.run_folder / name
        text, done = re.subn(pattern, replacement, path.read_text(), count=count, flags=re.MULTILINE)
        self.assertEqual(done, count)
        path.write_text(text)

    def test_case_figures(self):
        # The first power-up conversion is 0.3 LSB long, so the worst edge is power_up's,
        # 700.5 ns + 734 ns x (1 + 0.3/512) after EN rise. Settling of a 60 ns first-order
        # rise takes 6.908 x 60 ns, 3.6% past the case's prediction of 0.4 us.
        figures, failures = self.figures()
        self.assertEqual(failures, [])
        self.assertAlmostEqual(figures["enable_to_edge_us"], 0.7005 + 0.734 * (1 + 0.3 / 512), places=6)
        self.assertAlmostEqual(figures["power_up_0_lsb"], 0.3, places=5)
        self.assertAlmostEqual(figures["finished_0_lsb"], -0.2, places=5)
        self.assertAlmostEqual(figures["settling_us"], 0.06 * math.log(1000), places=3)
        self.assertAlmostEqual(figures["prediction_error_pct"], (0.06 * math.log(1000) / 0.4 - 1) * 100, places=1)
        self.assertAlmostEqual(figures["earliest_start_us"], 0.321875)
        self.assertEqual(figures["failed_cases"], 0)

    def test_failed_case_leaves_the_row_unmeasured(self):
        # OUT high while EN was low before the cut case's wake
        self.edit("startup.dat", r"^sleep_v = 1\.0+e-06$\n(?=before_v = 1)", "sleep_v = 9.0e-01\n")
        figures, failures = self.figures()
        self.assertNotIn("enable_to_edge_us", figures)
        self.assertNotIn("cut_edge_us", figures)
        self.assertIn("power_up_edge_us", figures)
        self.assertEqual(figures["failed_cases"], 1)
        self.assertIn("while EN was low", failures[0])

    def test_no_finished_conversion(self):
        self.edit("startup.dat", r"^fall_out_v = .*$", "fall_out_v = 1.0e-03")
        figures, failures = self.figures()
        self.assertNotIn("enable_to_edge_us", figures)
        self.assertIn("finished: OUT was", failures[0])

    def test_cut_ramp_crossed(self):
        self.edit("startup.dat", r"^cut_held_v = .*$", "cut_held_v = -2.0e-03")
        _, failures = self.figures()
        self.assertIn("cut: Cs held", failures[0])

    def test_failed_measure_of_out_at_the_en_fall(self):
        self.edit("startup.dat", r"^fall_out_v = .*$", "fall_out_v = -1.0")
        with self.assertRaisesRegex(MeasureError, "not measured"):
            self.figures()

    def test_failed_measure_of_cs_at_the_en_fall(self):
        self.edit("startup.dat", r"^cut_held_v = .*$", "cut_held_v = -1.0")
        with self.assertRaisesRegex(MeasureError, "not measured"):
            self.figures()

    def test_garbled_line(self):
        self.edit("startup.dat", r"^start_s = (\S+)$", r"start_s \1")
        with self.assertRaisesRegex(MeasureError, "line"):
            self.figures()

    def test_case_out_of_order(self):
        self.edit("startup.dat", r"^wake_s = 6\.0+e-06$", "wake_s = 1.2950000000e-05")
        with self.assertRaisesRegex(MeasureError, "finished"):
            self.figures()

    def test_missing_start(self):
        self.edit("startup.dat", r"^start_s = .*$", "start_s = -1.0")
        with self.assertRaisesRegex(MeasureError, "no START"):
            self.figures()

    def test_missing_trial(self):
        path = self.run_folder / "startup_search.dat"
        path.write_text("\n".join(path.read_text().splitlines()[:-6]) + "\n")
        with self.assertRaisesRegex(MeasureError, "3 trials, 4 expected"):
            self.figures()

    def test_truncated_wake_file(self):
        path = self.run_folder / "startup.dat"
        path.write_text("\n".join(path.read_text().splitlines()[:-3]) + "\n")
        with self.assertRaisesRegex(MeasureError, "ends inside"):
            self.figures()

    def test_missing_files(self):
        for name in FILES:
            with self.subTest(name=name):
                moved = self.run_folder / f"{name}.moved"
                (self.run_folder / name).rename(moved)
                with self.assertRaisesRegex(MeasureError, "cannot read"):
                    self.figures()
                moved.rename(self.run_folder / name)

    def test_settling_without_current(self):
        self.edit("startup_settle_op.dat", r"^final_a = .*$", "final_a = 0.0")
        with self.assertRaisesRegex(MeasureError, "no ramp current"):
            self.figures()

    def test_unsettled_trace(self):
        path = self.run_folder / "startup_settle.dat"
        path.write_text("\n".join(path.read_text().splitlines()[:100]) + "\n")
        with self.assertRaisesRegex(MeasureError, "ends"):
            self.figures()

    def test_logic_node_between_levels(self):
        self.edit("startup_op.dat", r"^xdut\.logic_arm = .*$", "xdut.logic_arm = 5.0e-01")
        with self.assertRaisesRegex(MeasureError, "xdut.logic_arm at 0.5 V"):
            self.figures()

    def test_missing_prediction(self):
        with self.assertRaisesRegex(MeasureError, "cannot read the prediction"):
            startup.startup(self.run_folder, "tt_85", self.run_folder / "none.json")


class PowerdownPostTest(unittest.TestCase):
    def test_case(self):
        figures = powerdown.powerdown(CASES)
        self.assertEqual(figures["logic_nodes"], 6)

    def test_logic_node_between_levels(self):
        with tempfile.TemporaryDirectory() as folder:
            text = (CASES / "powerdown_op.dat").read_text().replace("xdut.sw_dio = 1.2", "xdut.sw_dio = 0.8")
            self.assertIn("xdut.sw_dio = 0.8", text)
            (Path(folder) / "powerdown_op.dat").write_text(text)
            with self.assertRaisesRegex(MeasureError, "xdut.sw_dio"):
                powerdown.powerdown(folder)

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(MeasureError, "cannot read"):
                powerdown.powerdown(folder)


# SIMULATION WITH A STAND-IN

class StandInStartupTest(unittest.TestCase):
    """The committed startup deck in ngspice with a behavioural vtc, then the post."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.runs = {}
        for name, disarm in (("fixed", 1), ("armed", 0)):
            run = Path(cls.folder.name) / name
            run_deck(standin_deck((ROOT / "benches" / "startup.sp").read_text(), disarm=disarm), run, "startup")
            cls.runs[name] = startup.startup(run, "tt_85", PREDICTION)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_enable_to_edge_against_hand(self):
        # START 700.5 ns after EN rise, then C x 0.5 V / I = 714.3 ns and 20 ns of delay:
        # 1.4348 us. A conversion read from the START fall (50 ns later) or a missed first
        # conversion (1.85 us later) lies far outside 1%.
        figures, failures = self.runs["fixed"]
        self.assertEqual(failures, [])
        hand = 0.7005 + 1e-12 * 0.5 / 0.7e-6 * 1e6 + 0.02
        for name in ("enable_to_edge_us", "power_up_edge_us", "finished_edge_us", "cut_edge_us"):
            self.assertAlmostEqual(figures[name] / hand, 1.0, delta=0.01, msg=name)

    def test_settling_against_hand(self):
        # One RC of 50 ns settles to 0.1% in ln(1000) x 50 ns = 345.4 ns.
        figures, _ = self.runs["fixed"]
        self.assertAlmostEqual(figures["settling_us"] / (0.05 * math.log(1000)), 1.0, delta=0.01)
        self.assertAlmostEqual(figures["ramp_ua"], 0.7, delta=0.001)
        self.assertAlmostEqual(figures["vota_v"], 0.25, delta=0.001)

    def test_earliest_start_against_hand(self):
        # The ramp is short by tau x exp(-t/tau) of START t after EN rise, inside half an LSB
        # of 734 ns from t = tau ln(tau / 0.717 ns) = 212 ns. Four halvings of 150 to 700 ns
        # land on the first trial above it, within 34.4 ns.
        figures, _ = self.runs["fixed"]
        hand = 0.05 * math.log(50 / (0.5 * 734.3 / 512))
        self.assertGreater(figures["earliest_start_us"], hand)
        self.assertLess(figures["earliest_start_us"], hand + 0.55 / 16)

    def test_arming_kept_through_power_down(self):
        # With the ramp left armed by the cut case, its ramp starts at the SMP fall, 100 ns
        # before START, and only the second conversion is valid. The other cases finish their
        # conversions before EN falls and pass, as in review finding 10.
        figures, _ = self.runs["armed"]
        fixed, _ = self.runs["fixed"]
        self.assertAlmostEqual(figures["power_up_edge_us"], fixed["power_up_edge_us"], places=4)
        self.assertAlmostEqual(figures["finished_edge_us"], fixed["finished_edge_us"], places=4)
        self.assertAlmostEqual(figures["cut_edge_us"], fixed["cut_edge_us"] + 1.85, delta=0.01)
        self.assertLess(figures["cut_0_lsb"], -50)
        self.assertGreater(figures["enable_to_edge_us"], 2.0)


class StandInPowerdownTest(unittest.TestCase):
    def test_sleep_current_against_hand(self):
        # With EN low the stand-in draws only its 40 nA leak.
        with tempfile.TemporaryDirectory() as folder:
            printed = run_deck(standin_deck((ROOT / "benches" / "powerdown.sp").read_text()), folder, "powerdown")
            figures = powerdown.powerdown(folder)
        self.assertAlmostEqual(printed["off_na"], 40.0, delta=0.01)
        self.assertGreaterEqual(figures["logic_nodes"], 4)


if __name__ == "__main__":
    unittest.main()

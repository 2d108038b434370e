import cmath
import json
import math
import tempfile
import unittest
from pathlib import Path

from pulden.corners import Corner
from pulden.devices import DeviceError, Rppd
from pulden.bench.common import MeasureError, read_columns, read_figures, settling_time
from pulden.bench.ref_settle import check_mn1, deck_mn1, output_floor, phase_margin, predicted_settling
from pulden.vtc import isrc, ref

CORNER = Corner("tt_0", "tt", 1.2, 0.0)


class FakeTables:
    """Tables with a fixed NMOS Vgs, gm/I of weak inversion and a flat switch resistance."""

    def __init__(self, vgs=0.2, ron=200.0, rppd=1.0, corners=("tt_0",)):
        self.vgs = vgs
        self.on_resistance = ron
        self.rppd = rppd
        self.corners = corners

    def nmos_vgs(self, corner, current, w, l):
        return self.vgs

    def nmos_gm(self, corner, current, w, l):
        return current / (1.3 * 0.0235)

    def ron(self, kind, corner, w, l, vg, vs):
        return self.on_resistance / w

    def rppd_value(self, corner):
        return self.rppd * Rppd(w=0.5, l=50.0).resistance()

    def pmos_pair(self, corner, density, vd):
        return {"vsg": 0.45, "gm": density / (1.3 * 0.0235), "gds": 0.0, "vdsat": 0.1}


def first_order(tau, start=50e-9, stop=2e-6, step=1e-9, final=1.0):
    times = [index * step for index in range(round(stop / step) + 1)]
    values = [0.0 if t < start else final * (1 - math.exp(-(t - start) / tau)) for t in times]
    return times, values


class SizingTest(unittest.TestCase):
    def setUp(self):
        self.pair = isrc.size_isrc(cs=0.8535e-12)
        self.devices = ref.size_ref(self.pair, FakeTables())

    def test_divider_legs(self):
        # 1.2 V / (3 x 3 uA) = 133.3 kohm a leg, as two sections, whatever the pair
        self.assertLess(abs(self.devices.leg_resistance / 133.33e3 - 1), 2e-3)
        self.assertAlmostEqual(self.devices.divider_current * 1e6, 3.0, delta=0.01)
        self.assertEqual(self.devices.section.b % 2, 1)
        other = ref.size_ref(isrc.size_isrc(cs=2e-12), FakeTables())
        self.assertEqual(other.section, self.devices.section)

    def test_mirror_ratio(self):
        self.assertEqual(self.devices.mirror_ratio, 1.0)
        cell = ref.schematic(self.devices)
        outputs = [cell.instance(f"MPO{index}").nets[:2] for index in range(1, 5)]
        self.assertEqual(outputs, [("N3", "N1"), ("PB", "N2"), ("N3", "N1"), ("PB", "N2")])

    def test_tail_resistor(self):
        # (0.8 V - 0.2 V) / 1.6 uA = 375 kohm
        self.assertLess(abs(self.devices.tail.resistance() / 375e3 - 1), 1e-3)
        slower = ref.size_ref(self.pair, FakeTables(corners=("tt_0", "ss_0"), rppd=1.1))
        self.assertLess(abs(slower.tail.resistance() / (375e3 / 1.1) - 1), 1e-3)

    def test_divider_switch(self):
        # Ron / (6 Rleg) at most 1e-3: 200 ohm um / w <= 1e-3 x 6 x 133.3 kohm gives w >= 0.25, so the first step
        self.assertEqual(self.devices.divider_switch.w, 1.0)
        # At 1 um the limit is 1e-3 x 6 x Rleg x the corner's rppd scale; 1% either side picks 1.0 or 1.5 um
        limit = 1e-3 * 6 * self.devices.leg_resistance * ref.rppd_scale(FakeTables(), "tt_0")
        self.assertEqual(ref.size_ref(self.pair, FakeTables(ron=0.99 * limit)).divider_switch.w, 1.0)
        self.assertEqual(ref.size_ref(self.pair, FakeTables(ron=1.01 * limit)).divider_switch.w, 1.5)
        with self.assertRaisesRegex(DeviceError, "divider switch"):
            ref.size_ref(self.pair, FakeTables(ron=2e6))

    def test_every_trial_pair(self):
        for cs in (0.5e-12, 1.0e-12, 2.0e-12):
            with self.subTest(cs=cs):
                ref.size_ref(isrc.size_isrc(cs=cs), FakeTables(ron=1000.0))

    def test_bad_input(self):
        for name, value in (("tail_current", 0), ("divider_current", -1e-6), ("vdd", float("nan")),
                            ("tail_current", True)):
            with self.subTest(name=name, value=value):
                with self.assertRaisesRegex(DeviceError, name):
                    ref.size_ref(self.pair, FakeTables(), **{name: value})


class SchematicTest(unittest.TestCase):
    def test_ports_and_dummies(self):
        devices = ref.size_ref(isrc.size_isrc(cs=0.8535e-12), FakeTables())
        cell = ref.schematic(devices)
        self.assertEqual(cell.ports, ("VDD", "VSS", "EN", "PB", "SREF"))
        for name in ("MND1", "MND2", "RD1", "RD2"):
            self.assertEqual(set(cell.instance(name).nets), {"VSS"})
        for name in ("MPD1", "MPD2"):
            self.assertEqual(set(cell.instance(name).nets), {"VDD"})
        gates = [cell.instance(name).net("g") for name in ("MNA1", "MNA2", "MNB1", "MNB2")]
        self.assertEqual(gates, ["SREF", "SREF", "TAP", "TAP"])
        # With EN low the gate line is pulled to VDD
        self.assertEqual(cell.instance("MPU3").nets, ("PB", "EN", "VDD", "VDD"))


class SettlingTest(unittest.TestCase):
    def test_first_order_step(self):
        # 0.1% after ln(1000) = 6.91 time constants
        times, values = first_order(50e-9)
        self.assertAlmostEqual(settling_time(times, values, 1.0, 50e-9) / 50e-9, math.log(1000), delta=0.01)

    def test_falling_step(self):
        times, values = first_order(40e-9, final=-2.0)
        self.assertAlmostEqual(settling_time(times, values, -2.0, 50e-9) / 40e-9, math.log(1000), delta=0.01)

    def test_just_outside_at_the_end(self):
        times, values = first_order(50e-9, stop=340e-9)
        values[-1] = 1.0 - 1.01e-3
        with self.assertRaisesRegex(MeasureError, "ends"):
            settling_time(times, values, 1.0, 50e-9)

    def test_last_excursion_counts(self):
        times, values = first_order(20e-9)
        values[1500] = 1.0011
        self.assertAlmostEqual(settling_time(times, values, 1.0, 50e-9), 1.4500e-6, delta=2e-9)

    def test_never_left(self):
        times = [0.0, 1e-9, 2e-9]
        with self.assertRaisesRegex(MeasureError, "never leaves"):
            settling_time(times, [1.0, 1.0, 1.0], 1.0, 0.0)

    def test_garbled(self):
        with self.assertRaisesRegex(MeasureError, "finite"):
            settling_time([0.0, 1.0], [0.0, float("nan")], 1.0, 0.0)
        with self.assertRaisesRegex(MeasureError, "increase"):
            settling_time([0.0, 0.0], [0.0, 1.0], 1.0, 0.0)
        with self.assertRaisesRegex(MeasureError, "final"):
            settling_time([0.0, 1.0], [0.0, 1.0], 0.0, 0.0)


def two_pole(frequencies, gain, first, second):
    return [gain / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in frequencies]


class PhaseMarginTest(unittest.TestCase):
    frequencies = [10 ** (3 + index / 50) for index in range(301)]

    def test_two_poles(self):
        # Gain 1000, poles at 1 kHz and 1 MHz: |T| = 1 near 786 kHz, margin 180 - atan(f/1k) - atan(f/1M)
        loop = two_pole(self.frequencies, 1000, 1e3, 1e6)
        unity, margin = phase_margin(self.frequencies, loop)
        low, high = 1e5, 1e7
        for _ in range(60):
            middle = math.sqrt(low * high)
            if (1 + (middle / 1e3) ** 2) * (1 + (middle / 1e6) ** 2) < 1e6:
                low = middle
            else:
                high = middle
        self.assertAlmostEqual(unity / low, 1, delta=0.01)
        self.assertAlmostEqual(margin, 180 - math.degrees(math.atan(low / 1e3) + math.atan(low / 1e6)), delta=0.3)

    def test_order_of_poles(self):
        first = phase_margin(self.frequencies, two_pole(self.frequencies, 1000, 1e3, 1e6))
        swapped = phase_margin(self.frequencies, two_pole(self.frequencies, 1000, 1e6, 1e3))
        self.assertAlmostEqual(first[1], swapped[1], places=6)

    def test_positive_feedback(self):
        loop = [-value for value in two_pole(self.frequencies, 1000, 1e3, 1e6)]
        with self.assertRaisesRegex(MeasureError, "not negative"):
            phase_margin(self.frequencies, loop)

    def test_no_crossing(self):
        with self.assertRaisesRegex(MeasureError, "stays above"):
            phase_margin(self.frequencies, two_pole(self.frequencies, 1e9, 1e3, 1e9))

    def test_no_gain(self):
        with self.assertRaisesRegex(MeasureError, "no gain"):
            phase_margin(self.frequencies, two_pole(self.frequencies, 0.99, 1e3, 1e6))

    def test_third_pole_lowers_margin(self):
        loop = [value / (1 + 1j * f / 2e6) for value, f in zip(two_pole(self.frequencies, 1000, 1e3, 1e6),
                                                                   self.frequencies)]
        unity, margin = phase_margin(self.frequencies, loop)
        self.assertAlmostEqual(margin, 180 + math.degrees(cmath.phase(
            1000 / ((1 + 1j * unity / 1e3) * (1 + 1j * unity / 1e6) * (1 + 1j * unity / 2e6)))), delta=0.3)


class FloorTest(unittest.TestCase):
    shifts = [index * 0.01 for index in range(11)]
    outputs = [0.4 - shift for shift in shifts]

    def test_just_past_the_band(self):
        sref = [0.8] * 7 + [0.8 + 1.001e-3, 0.81, 0.82, 0.83]
        self.assertAlmostEqual(output_floor(self.shifts, sref, self.outputs), 0.34)

    def test_both_directions(self):
        falling = [0.8] * 5 + [0.8 - 1.2e-3] + [0.79] * 5
        rising = [0.8] * 5 + [0.8 + 1.2e-3] + [0.81] * 5
        self.assertAlmostEqual(output_floor(self.shifts, falling, self.outputs), 0.36)
        self.assertAlmostEqual(output_floor(self.shifts, rising, self.outputs), 0.36)

    def test_inside_the_band(self):
        sref = [0.8] * 10 + [0.8 + 0.999e-3]
        with self.assertRaisesRegex(MeasureError, "below it"):
            output_floor(self.shifts, sref, self.outputs)

    def test_sweep_must_start_at_zero(self):
        with self.assertRaisesRegex(MeasureError, "starts"):
            output_floor([0.01, 0.02], [0.8, 0.8], [0.4, 0.39])


class FilesTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def test_columns(self):
        (self.path / "good.dat").write_text(" 1.0 2.0\n 2.0 3.0\n")
        self.assertEqual(read_columns(self.path / "good.dat", 2), [[1.0, 2.0], [2.0, 3.0]])
        (self.path / "short.dat").write_text(" 1.0 2.0\n 2.0\n")
        with self.assertRaisesRegex(MeasureError, "1 fields"):
            read_columns(self.path / "short.dat", 2)
        (self.path / "text.dat").write_text(" 1.0 2.0\n 2.0 x\n")
        with self.assertRaisesRegex(MeasureError, "not numeric"):
            read_columns(self.path / "text.dat", 2)
        with self.assertRaisesRegex(MeasureError, "cannot read"):
            read_columns(self.path / "missing.dat", 2)

    def test_figures(self):
        (self.path / "op.dat").write_text("* title\nvota_v = 2.5e-01\nramp_a = 6e-07\n")
        self.assertEqual(read_figures(self.path / "op.dat", ("vota_v",))["ramp_a"], 6e-07)
        with self.assertRaisesRegex(MeasureError, "lacks r_ohm"):
            read_figures(self.path / "op.dat", ("r_ohm",))
        (self.path / "bad.dat").write_text("vota_v 0.25\n")
        with self.assertRaisesRegex(MeasureError, "no 'name = value'"):
            read_figures(self.path / "bad.dat", ())

    def test_prediction(self):
        (self.path / "p.json").write_text(json.dumps({"corners": {"tt_0": {"ref_settling_s": 4e-7}}}))
        self.assertEqual(predicted_settling("tt_0", self.path / "p.json"), 4e-7)
        with self.assertRaisesRegex(MeasureError, "no corner"):
            predicted_settling("nokit_0", self.path / "p.json")
        (self.path / "q.json").write_text(json.dumps({"corners": {"tt_0": {"ramp_s": 7e-7}}}))
        with self.assertRaisesRegex(MeasureError, "ref_settling_s"):
            predicted_settling("tt_0", self.path / "q.json")


class BenchMn1Test(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)
        (self.path / "p.json").write_text(json.dumps({"devices": {"mn1": {"w": "4.3u", "l": "2u"}}}))

    def tearDown(self):
        self.folder.cleanup()

    def deck(self, line):
        (self.path / "run.sp").write_text(f"* bench\nFCOPY 0 vota VDRAMP 1\n{line}\n.end\n")
        return self.path / "run.sp"

    def test_the_bench_matches(self):
        # The committed netlist of vtc_core is held equal to the build by the sign-off.
        self.assertEqual(deck_mn1(Path("benches/ref_settle.sp")), deck_mn1(Path("views/vtc_core.spice")))
        check_mn1(self.deck("XMN1 vota vota 0 0 sg13_lv_nmos w=4.3u l=2u ng=1 m=1"), self.path / "p.json")

    def test_just_past(self):
        for line in ("XMN1 vota vota 0 0 sg13_lv_nmos w=4.302u l=2u", "XMN1 vota vota 0 0 sg13_lv_nmos w=4.3u l=1.998u"):
            with self.subTest(line=line):
                with self.assertRaisesRegex(MeasureError, "sizing gives 4.3/2 um"):
                    check_mn1(self.deck(line), self.path / "p.json")

    def test_both_orders(self):
        # A smaller bench device and a larger sizing fail alike
        with self.assertRaisesRegex(MeasureError, "3.3/2 um but the sizing gives 4.3/2"):
            check_mn1(self.deck("XMN1 vota vota 0 0 sg13_lv_nmos w=3.3u l=2u"), self.path / "p.json")
        (self.path / "p.json").write_text(json.dumps({"devices": {"mn1": {"w": "3.3u", "l": "2u"}}}))
        with self.assertRaisesRegex(MeasureError, "4.3/2 um but the sizing gives 3.3/2"):
            check_mn1(self.deck("XMN1 vota vota 0 0 sg13_lv_nmos w=4.3u l=2u"), self.path / "p.json")

    def test_garbled(self):
        with self.assertRaisesRegex(MeasureError, "0 XMN1 lines"):
            check_mn1(self.deck("XMN2 vota vota 0 0 sg13_lv_nmos w=4.3u l=2u"), self.path / "p.json")
        with self.assertRaisesRegex(MeasureError, "no length"):
            check_mn1(self.deck("XMN1 vota vota 0 0 sg13_lv_nmos w=wide l=2u"), self.path / "p.json")
        with self.assertRaisesRegex(MeasureError, "lacks w or l"):
            check_mn1(self.deck("XMN1 vota vota 0 0 sg13_lv_nmos l=2u"), self.path / "p.json")
        (self.path / "p.json").write_text(json.dumps({"devices": {}}))
        with self.assertRaisesRegex(MeasureError, "devices.mn1"):
            check_mn1(self.deck("XMN1 vota vota 0 0 sg13_lv_nmos w=4.3u l=2u"), self.path / "p.json")
        with self.assertRaisesRegex(MeasureError, "cannot read"):
            check_mn1(self.path / "missing.sp", self.path / "p.json")


class PredictionTest(unittest.TestCase):
    def setUp(self):
        self.pair = isrc.size_isrc(cs=0.8535e-12)
        self.devices = ref.size_ref(self.pair, FakeTables())

    def test_slew_formula(self):
        # 0.439 pF from 1.2 V to 0.8 - 0.35 V at the boosted tail (1.0 V / 375 kohm), then over 0.4 V
        # less 2 n kT/q / follower while the tail falls linearly to 0.6 V / 375 kohm
        parts = ref.settling_parts(self.devices, FakeTables(), CORNER)
        capacitance = 2.4e-15 * 160 + 55e-15
        linear = 2 * 1.3 * 1.380649e-23 * 273.15 / 1.602176634e-19
        tail = self.devices.tail.resistance()
        boosted, steady = 1.0 / tail, 0.6 / tail
        unit = self.pair.unit_resistance
        current = 0.4 / unit
        gm_pair = current / (1.3 * 0.0235)
        follower = gm_pair * unit / (1 + gm_pair * unit)
        hand = capacitance * ((0.8 - 0.35) / boosted
                              + (0.4 - linear / follower) * math.log(boosted / steady) / (boosted - steady))
        self.assertAlmostEqual(parts["slew_s"] / hand, 1, delta=0.01)
        self.assertAlmostEqual(parts["gate_line_v"], 0.35)

    def test_start_formula(self):
        # 15.4 fF/um2 over 12 um2 of side A at 0.45 V and 8 um2 of mirror gates at 0.2 V, both at 1.0 V / 375 kohm
        parts = ref.settling_parts(self.devices, FakeTables(), CORNER)
        boosted = 1.0 / self.devices.tail.resistance()
        hand = 15.4e-15 * (12 * 0.45 + 8 * 0.2) / boosted
        self.assertAlmostEqual(parts["start_s"] / hand, 1, delta=1e-3)

    def test_loop_poles(self):
        # At 53 degrees the crossing is sin(53) of the integrator, the higher pole tan(53) of the crossing,
        # and the decay rate is half the higher pole
        parts = ref.settling_parts(self.devices, FakeTables(), CORNER)
        self.assertAlmostEqual(parts["second_pole_hz"] / parts["unity_hz"], math.tan(math.radians(53)), places=6)
        overshoot = parts["overshoot_v"]
        follower_error = parts["loop_s"] * math.pi * parts["second_pole_hz"]
        self.assertGreater(overshoot, 0)
        self.assertAlmostEqual(math.exp(follower_error) * 1e-3 * 0.4, overshoot * self._follower(), delta=1e-6)

    def _follower(self):
        unit = self.pair.unit_resistance
        gm_pair = 0.4 / unit / (1.3 * 0.0235)
        return gm_pair * unit / (1 + gm_pair * unit)

    def test_parts_add_up(self):
        parts = ref.settling_parts(self.devices, FakeTables(), CORNER)
        self.assertAlmostEqual(parts["settling_s"],
                               max(parts["divider_s"], parts["start_s"] + parts["slew_s"]) + parts["loop_s"])
        self.assertLess(parts["divider_s"], 40e-9)

    def test_lower_margin_settles_later(self):
        wide = ref.predict_settling(self.devices, FakeTables(), CORNER, phase_margin=70)
        narrow = ref.predict_settling(self.devices, FakeTables(), CORNER, phase_margin=45)
        self.assertGreater(narrow, wide)


if __name__ == "__main__":
    unittest.main()

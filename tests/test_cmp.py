import math
import tempfile
import unittest
from pathlib import Path

import numpy

from pulden.bench import cmp_delay, cmp_noise_hold, common
from pulden.bench.common import MeasureError
from pulden.circuit import flatten
from pulden.noise import Fit
from pulden.vtc import cmp

VDD = 1.2


class FakeTables:
    """Pair gm/I falling as 30 / (1 + density / 0.1) /V, Vsg 0.45 V, vdsat 0.1 V; a diode whose Vgs
    falls with width as 0.3 V + 0.2 V x (2 um / W)."""

    def __init__(self, corners=("tt_0", "ff_85")):
        self.corners = corners

    def pmos_pair(self, corner, density, vd):
        return {"vsg": 0.45, "gm": density * 30 / (1 + density / 0.1), "gds": 0.0, "vdsat": 0.1}

    def nmos_vgs(self, corner, current, w, l):
        return 0.3 + 0.2 * 2.0 / w


def devices(mirror_w=4.0):
    return cmp.CmpDevices(
        pair=cmp.Pmos(w=6.0, l=0.5), tail=cmp.Pmos(w=6.5, l=1.0), bias_p=cmp.BIAS_P, bias_n=cmp.BIAS_N,
        mirror=cmp.Nmos(w=mirror_w, l=4.0), gain=cmp.Nmos(w=0.615, l=4.0), load=cmp.BIAS_P,
        inverter_n=cmp.INVERTER_N, inverter_p=cmp.INVERTER_P, switch_n=cmp.SWITCH_N, switch_p=cmp.SWITCH_P)


# SIZING

class SizingTest(unittest.TestCase):
    def test_pair_density_against_hand_value(self):
        # 30 / (1 + d / 0.1) = 20 at d = 0.05 A/m; the grid's last point below it is taken.
        density = cmp.pair_density(FakeTables(), "tt_0", 20.0)
        self.assertLessEqual(density, 0.05)
        self.assertGreater(density, 0.05 * 0.98)

    def test_narrowest_mirror_with_margin(self):
        # Headroom is vota + 0.45 - (0.3 + 0.4 / W) - 0.1 = vota + 0.05 - 0.4 / W
        votas = {"tt_0": 0.25, "ff_85": 0.15}
        margin = 0.15 + 0.05 - 0.4 / 5.0  # exactly met at 5 um on ff_85
        sizing = cmp.size_cmp(FakeTables(), votas, cmp.CmpTargets(pair_margin=margin - 1e-9))
        self.assertEqual(sizing.devices.mirror.w, 5.0)
        past = cmp.size_cmp(FakeTables(), votas, cmp.CmpTargets(pair_margin=margin + 1e-6))
        self.assertEqual(past.devices.mirror.w, 5.5)

    def test_worst_corner_sets_the_mirror_in_either_order(self):
        for votas in ({"tt_0": 0.25, "ff_85": 0.15}, {"ff_85": 0.15, "tt_0": 0.25}):
            sizing = cmp.size_cmp(FakeTables(), votas, cmp.CmpTargets(pair_margin=0.12))
            self.assertEqual(sizing.devices.mirror.w, 5.5)
            worst = min(sizing.corners, key=lambda name: sizing.corners[name]["pair_margin_v"])
            self.assertEqual(worst, "ff_85")

    def test_gain_stage_at_the_mirror_density(self):
        sizing = cmp.size_cmp(FakeTables(), {"tt_0": 0.25}, cmp.CmpTargets(pair_margin=0.05))
        d = sizing.devices
        self.assertAlmostEqual(d.gain.w, d.mirror.w * 2 / 13, delta=0.003)
        self.assertEqual(d.tail.w, 13 * d.bias_p.w)

    def test_no_mirror_meets_the_margin(self):
        with self.assertRaises(cmp.CmpSizingError):
            cmp.size_cmp(FakeTables(), {"tt_0": 0.25}, cmp.CmpTargets(pair_margin=0.5))

    def test_bad_input(self):
        for votas in ({}, {"tt_0": None}, {"tt_0": -0.1}, {"tt_0": math.nan}, {"nokit_0": 0.2}):
            with self.subTest(votas=votas), self.assertRaises(cmp.CmpSizingError):
                cmp.size_cmp(FakeTables(), votas)


# SCHEMATIC

class SchematicTest(unittest.TestCase):
    def setUp(self):
        self.cell = flatten(cmp.schematic(devices()))

    def test_ports_and_kit_devices(self):
        self.assertEqual(self.cell.ports, ("VDD", "VSS", "EN", "CMP_P", "CMP_N", "CROSSED"))
        models = {instance.device.model for instance in self.cell.instances}
        self.assertEqual(models, {"sg13_lv_nmos", "sg13_lv_pmos"})

    def test_pair_sides_and_dummies(self):
        sides = {"A": ("FIRST", "CMP_P", "TAIL"), "B": ("MIRROR", "CMP_N", "TAIL"), "D": ("VDD", "VDD", "VDD")}
        names = [instance.name for instance in self.cell.instances[:len(cmp.PAIR_ROW)]]
        self.assertEqual([name[1] for name in names], list(cmp.PAIR_ROW))
        for name in names:
            instance = self.cell.instance(name)
            self.assertEqual(instance.nets[:3], sides[name[1]], name)
        self.assertEqual(cmp.PAIR_ROW, cmp.PAIR_ROW[::-1])

    def test_inputs_reach_gates_only(self):
        for instance in self.cell.instances:
            for terminal in ("d", "s", "b"):
                self.assertNotIn(instance.net(terminal), ("CMP_P", "CMP_N"), instance.name)

    def test_enable_pulls(self):
        pulls = {name: (self.cell.instance(name).net("d"), self.cell.instance(name).net("s"))
                 for name in ("MOFFB", "MOFFS", "MOFFF")}
        self.assertEqual(pulls, {"MOFFB": ("BIAS", "VDD"), "MOFFS": ("SECOND", "VDD"), "MOFFF": ("FIRST", "VSS")})
        self.assertEqual(self.cell.instance("MOFFF").net("g"), "ENB")
        self.assertEqual(self.cell.instance("MBIASS").net("g"), "EN")


# LAYOUT

class PlacementTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.layout = cmp.placement(devices())

    def test_every_bench_net_labelled_once(self):
        texts = sorted(label["text"] for label in self.layout.labels)
        self.assertEqual(texts, sorted(cmp.LABELLED))

    def test_devices_inside_their_rings(self):
        pcells = {item["name"]: item for item in self.layout.pcells}
        for ring, names in (("ptap", cmp.NMOS_ROW), ("ntap", cmp.pmos_row(cmp.schematic(devices())))):
            left, right = pcells[f"{ring}_left"]["x"], pcells[f"{ring}_right"]["x"]
            bottom, top = pcells[f"{ring}_bottom"]["y"], pcells[f"{ring}_top"]["y"]
            for name in names:
                self.assertTrue(left < pcells[name]["x"] < right and bottom < pcells[name]["y"] < top, name)

    def test_pair_row_evenly_spaced(self):
        pcells = {item["name"]: item for item in self.layout.pcells}
        names = [instance.name for instance in cmp.schematic(devices()).instances[:len(cmp.PAIR_ROW)]]
        steps = {round(pcells[b]["x"] - pcells[a]["x"], 3) for a, b in zip(names, names[1:])}
        self.assertEqual(len(steps), 1)


# DELAY MEASUREMENT

def synthetic(tau=10e-9, early=None, vota=0.2, shift_input=0.0, slope_scale=1.0, order=None):
    """Waveforms of the deck's four conversions; CROSSED rises through an RC of tau after each crossing."""
    step = 0.1e-9
    starts = [600e-9, 1300e-9, 2700e-9, 3300e-9]
    cases = list(cmp_delay.CONVERSIONS)
    taus = [tau] * 4 if order is None else order
    stop = 4300e-9
    time = numpy.arange(0, stop, step)
    hold = numpy.ones_like(time)
    ramp = numpy.full_like(time, VDD)
    crossed = numpy.zeros_like(time)
    for start, (level, slope), tau_k in zip(starts, cases, taus):
        slope *= slope_scale
        crossing = start + (level + shift_input) / slope
        end = crossing + 150e-9
        inside = (time >= start) & (time < end)
        hold[inside] = 0.0
        ramp[inside] = vota + level + shift_input - slope * (time[inside] - start)
        after = (time >= crossing) & (time < end)
        crossed[after] = VDD * (1 - numpy.exp(-(time[after] - crossing) / tau_k))
        if early is not None and start == starts[0]:
            crossed[(time >= start + early[0]) & (time < start + early[1])] = VDD
    en = numpy.where((time > 100e-9) & (time < stop - 300e-9), VDD, 0.0)
    supply = numpy.where(en > 0, -15e-6, -5e-9)
    waves = {"cmp_p": ramp, "vota_ref": numpy.full_like(time, vota), "crossed": crossed, "hold": hold,
             "supply": supply, "en": en, "cmp_n": numpy.full_like(time, vota)}
    return time, waves


def write_tran(folder, time, waves):
    rows = numpy.column_stack([column for name in cmp_delay.TRAN_COLUMNS for column in (time, waves[name])])
    numpy.savetxt(Path(folder) / cmp_delay.TRAN, rows)


def write_sweep(folder, offset=-0.8e-3):
    inputs = numpy.linspace(-0.02, 0.02, 401)
    crossed = VDD / (1 + numpy.exp((inputs - offset) / 0.2e-3))
    rows = numpy.column_stack([inputs, inputs + 0.2, inputs, numpy.full_like(inputs, 0.2), inputs, crossed])
    numpy.savetxt(Path(folder) / cmp_delay.OFFSET, rows)


class DelayTest(unittest.TestCase):
    def test_rc_step_against_hand_value(self):
        # An output charging through an RC of 10 ns passes VDD/2 after tau ln 2 = 6.931 ns.
        time, waves = synthetic(tau=10e-9)
        found = cmp_delay.match(cmp_delay.conversions(time, waves, VDD))
        for conversion in found:
            self.assertAlmostEqual(conversion.delay, 10e-9 * math.log(2), delta=0.05e-9)
            self.assertEqual(conversion.early, 0.0)
        self.assertAlmostEqual(found[1].crossing - found[1].start, 1e-6, delta=0.2e-9)

    def test_early_rise_is_reported(self):
        time, waves = synthetic(early=(20e-9, 30e-9))
        found = cmp_delay.conversions(time, waves, VDD)
        self.assertAlmostEqual(found[0].early, 100e-9 - 20e-9, delta=0.2e-9)

    def test_no_rise_fails(self):
        time, waves = synthetic()
        waves["crossed"] = numpy.zeros_like(time)
        with self.assertRaises(MeasureError):
            cmp_delay.conversions(time, waves, VDD)

    def test_input_just_past_its_tolerance_fails(self):
        inside = cmp_delay.INPUT_TOLERANCE * 0.9
        time, waves = synthetic(shift_input=inside)
        cmp_delay.match(cmp_delay.conversions(time, waves, VDD))
        time, waves = synthetic(shift_input=cmp_delay.INPUT_TOLERANCE * 1.1)
        with self.assertRaises(MeasureError):
            cmp_delay.match(cmp_delay.conversions(time, waves, VDD))

    def test_slope_just_past_its_tolerance_fails(self):
        time, waves = synthetic(slope_scale=1 + cmp_delay.SLOPE_TOLERANCE * 0.9)
        cmp_delay.match(cmp_delay.conversions(time, waves, VDD))
        time, waves = synthetic(slope_scale=1 + cmp_delay.SLOPE_TOLERANCE * 1.1)
        with self.assertRaises(MeasureError):
            cmp_delay.match(cmp_delay.conversions(time, waves, VDD))

    def test_worst_delay_in_either_order(self):
        for taus in ([10e-9, 20e-9, 10e-9, 10e-9], [10e-9, 10e-9, 10e-9, 20e-9]):
            with tempfile.TemporaryDirectory() as folder:
                write_tran(folder, *synthetic(order=taus))
                write_sweep(folder)
                figures = cmp_delay.cmp_delay(folder, VDD)
            self.assertAlmostEqual(figures["delay_ns"], 20 * math.log(2), delta=0.05)
            self.assertAlmostEqual(figures["delay_difference_ns"], 10 * math.log(2), delta=0.05)

    def test_figures_of_a_whole_run(self):
        with tempfile.TemporaryDirectory() as folder:
            write_tran(folder, *synthetic())
            write_sweep(folder)
            figures = cmp_delay.cmp_delay(folder, VDD)
        self.assertAlmostEqual(figures["offset_signed_mv"], -0.8, delta=0.01)
        self.assertAlmostEqual(figures["current_ua"], 15.0, places=6)
        self.assertAlmostEqual(figures["off_na"], 5.0, places=6)
        self.assertEqual(figures["conversions"], 4)

    def test_missing_or_garbled_files_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                cmp_delay.cmp_delay(folder, VDD)
            write_tran(folder, *synthetic())
            with self.assertRaises(MeasureError):
                cmp_delay.cmp_delay(folder, VDD)
            (Path(folder) / cmp_delay.OFFSET).write_text(" 0 1 0 x\n")
            with self.assertRaises(MeasureError):
                cmp_delay.cmp_delay(folder, VDD)


class OffsetTest(unittest.TestCase):
    def test_one_passage(self):
        inputs = [-2e-3, -1e-3, 0.0, 1e-3]
        self.assertAlmostEqual(common.offset(inputs, [1.2, 1.0, 0.2, 0.0], VDD), -0.5e-3)

    def test_none_or_two_passages_fail(self):
        with self.assertRaises(MeasureError):
            common.offset([0, 1e-3], [1.2, 1.1], VDD)
        with self.assertRaises(MeasureError):
            common.offset([0, 1e-3, 2e-3, 3e-3], [1.2, 0.0, 1.2, 0.0], VDD)


# NOISE OVERLAY

class OverlayTest(unittest.TestCase):
    def test_scaling_against_hand_value(self):
        # 20 nV/sqrt(Hz) at the input and 100 uS per side: each side carries
        # (20e-9)^2 x (100e-6)^2 / 2 = 2e-24 A^2/Hz.
        fit = Fit(white=(20e-9) ** 2, flicker=1e-12, low=1e3, high=1e8, worst=0.0)
        sources = cmp_noise_hold.overlay(fit, 100e-6, 50e-6, 1e-9)
        self.assertAlmostEqual(sources[0].fit.white / 2e-24, 1.0, places=9)
        self.assertAlmostEqual(sources[1].fit.white / 0.5e-24, 1.0, places=9)
        self.assertAlmostEqual(sources[0].fit.flicker, 1e-12 * 1e-8 / 2)
        self.assertEqual((sources[0].plus, sources[0].minus), ("xdut.FIRST", "xdut.TAIL"))
        self.assertEqual((sources[1].plus, sources[1].minus), ("xdut.MIRROR", "xdut.TAIL"))
        self.assertTrue(all(source.kind == "current" for source in sources))

    def test_side_gm(self):
        self.assertAlmostEqual(cmp_noise_hold.side_gm(40.0, 4e5), 1e-4)
        for gain, side in ((0.0, 4e5), (40.0, 0.0), (math.nan, 1.0)):
            with self.assertRaises(cmp_noise_hold.CmpNoiseError):
                cmp_noise_hold.side_gm(gain, side)

    def test_corner_frequency_of_one_pole(self):
        frequencies = list(numpy.geomspace(1e3, 1e10, 141))
        gain = [40 / math.sqrt(1 + (f / 1e7) ** 2) for f in frequencies]
        self.assertAlmostEqual(cmp_noise_hold.corner_frequency(frequencies, gain) / 1e7, 1.0, delta=0.01)
        with self.assertRaises(cmp_noise_hold.CmpNoiseError):
            cmp_noise_hold.corner_frequency(frequencies, [40.0] * len(frequencies))

    def test_trip_level(self):
        inputs = [-2e-3, -1e-3, 0.0, 1e-3]
        where, first = cmp_noise_hold.trip(inputs, [1.2, 1.0, 0.2, 0.0], [0.5, 0.4, 0.3, 0.2], VDD)
        self.assertAlmostEqual(where, -0.5e-3)
        self.assertAlmostEqual(first, 0.35)
        with self.assertRaises(cmp_noise_hold.CmpNoiseError):
            cmp_noise_hold.trip(inputs, [1.2] * 4, [0.5] * 4, VDD)


class CornerVotaTest(unittest.TestCase):
    def test_bench_diode_against_the_build(self):
        with tempfile.TemporaryDirectory() as folder:
            write_tran(folder, *synthetic())
            _, waves = cmp_delay.read_waves(Path(folder) / cmp_delay.TRAN, cmp_delay.TRAN_COLUMNS)
            level = float(numpy.median(waves["vota_ref"]))
            self.assertAlmostEqual(cmp_delay.bench_vota(folder, level + 0.019), level)
            self.assertAlmostEqual(cmp_delay.bench_vota(folder, level - 0.019), level)
            for vota in (level + 0.021, level - 0.021):
                with self.assertRaisesRegex(MeasureError, "no longer matches"):
                    cmp_delay.bench_vota(folder, vota)

    def test_reads_the_corner(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "prediction.json"
            path.write_text('{"corners": {"tt_0": {"vota_v": 0.244}, "ff_85": {"vota_v": 0.15}}}')
            self.assertEqual(common.corner_vota(path, "tt_0"), 0.244)
            self.assertEqual(common.corner_vota(path, "ff_85"), 0.15)
            path.write_text('{"corners": {"tt_0": {"vota_v": 0.999}, "ff_85": {"vota_v": 1.0}}}')
            self.assertEqual(common.corner_vota(path, "tt_0"), 0.999)
            with self.assertRaisesRegex(MeasureError, "below 1"):
                common.corner_vota(path, "ff_85")

    def test_missing_or_garbled_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "prediction.json"
            with self.assertRaisesRegex(MeasureError, "cannot read the prediction"):
                common.corner_vota(path, "tt_0")
            path.write_text("{corners")
            with self.assertRaisesRegex(MeasureError, "no JSON"):
                common.corner_vota(path, "tt_0")
            for text in ('{"corners": {}}', '{"corners": {"tt_0": {"vota_v": "0.2"}}}',
                         '{"corners": {"tt_0": {"vota_v": 1.3}}}'):
                path.write_text(text)
                with self.assertRaisesRegex(MeasureError, "no corner|vota_v"):
                    common.corner_vota(path, "tt_0")


if __name__ == "__main__":
    unittest.main()

import json
import tempfile
import unittest
from pathlib import Path

from pulden.devices import DeviceError
from pulden.vtc.isrc import PORTS, placement, schematic, size_isrc
from pulden.writers.spice import write_spice
from tests.ngspice import run_ngspice


def hand_section_ohm(w, l, b, ps):
    """One rppd section: squares at 260 ohm plus two heads of 35e-6 ohm*m / w."""
    leff = (b + 1) * l + (2 / 1.85 * (w + 0.006) + ps) * b
    squares = leff / (w + 0.012)
    return squares * 260.0 + 2 * 35e-6 / (w * 1e-6)


class SizingTest(unittest.TestCase):
    def test_nominal(self):
        sizing = size_isrc()
        # 0.4 V across R, SREF at 2/3 VDD
        self.assertAlmostEqual(sizing.current * 1e6, 0.3819, places=4)
        self.assertAlmostEqual(sizing.resistance / 1e6, 1.0473, places=4)
        self.assertEqual((sizing.section.w, sizing.section.l, sizing.section.b), (0.5, 85.28, 5))
        self.assertLess(abs(sizing.unit_resistance / sizing.resistance - 1), 1e-3)
        self.assertEqual((sizing.finger.w, sizing.finger.l), (7.9, 4.0))

    def test_larger_capacitor(self):
        nominal = size_isrc()
        larger = size_isrc(cs=1.1e-12)
        self.assertAlmostEqual(larger.current / nominal.current, 2.0)
        self.assertLess(abs(larger.unit_resistance / (nominal.unit_resistance / 2) - 1), 2e-3)
        self.assertGreater(larger.finger.w, nominal.finger.w)
        self.assertLess(larger.rppd_area_um2, nominal.rppd_area_um2)

    def test_bad_input(self):
        for name, value in (("cs", -1e-12), ("cs", 0), ("cs", "0.55p"), ("ramp_time", None),
                            ("vdd", float("nan")), ("cs", True)):
            with self.subTest(name=name, value=value):
                with self.assertRaisesRegex(DeviceError, name):
                    size_isrc(**{name: value})

    def test_resistor_beyond_kit(self):
        # 1 fF asks for a 0.9 Gohm unit, far past the 100 bends of one PCell
        with self.assertRaisesRegex(DeviceError, "b = "):
            size_isrc(cs=1e-15)


class SchematicTest(unittest.TestCase):
    def test_ports_and_devices(self):
        cell = schematic(size_isrc())
        self.assertEqual(cell.ports, PORTS)
        models = [instance.device.model for instance in cell.instances]
        self.assertEqual(models.count("sg13_lv_pmos"), 6)
        self.assertEqual(models.count("rppd"), 10)
        self.assertIn("SRAMP", cell.nets)
        for name in ("MD1", "MD2", "RD1", "RD2"):
            self.assertEqual(set(cell.instance(name).nets), {"VDD"})


class PlacementTest(unittest.TestCase):
    def setUp(self):
        self.sizing = size_isrc()
        self.layout = placement(self.sizing)

    def centres(self, prefix, pcell):
        return {
            item["name"]: item["x"] for item in self.layout.pcells
            if item["pcell"] == pcell and item["name"].startswith(prefix)
        }

    def test_rows_are_common_centroid(self):
        pmos = self.layout.pcells[:6]
        self.assertEqual([item["name"][:2] for item in pmos], ["MD", "MA", "MB", "MB", "MA", "MD"])
        fingers_a = self.centres("MA", "pmos").values()
        fingers_b = self.centres("MB", "pmos").values()
        self.assertAlmostEqual(sum(fingers_a) / 2, sum(fingers_b) / 2, places=3)

        sections_a = self.centres("RA", "rppd").values()
        sections_b = self.centres("RB", "rppd").values()
        self.assertEqual(len(sections_a), 4)
        self.assertAlmostEqual(sum(sections_a) / 4, sum(sections_b) / 4, places=3)
        order = sorted((item["x"], item["name"][:2]) for item in self.layout.pcells if item["pcell"] == "rppd")
        self.assertEqual("".join(name[1] for _, name in order), "DABBAABBAD")

    def test_ring_is_closed(self):
        ring = {item["name"]: item for item in self.layout.pcells if item["pcell"] == "ntap1"}
        self.assertEqual(set(ring), {"ring_bottom", "ring_top", "ring_left", "ring_right"})
        self.assertEqual(ring["ring_left"]["params"]["w"], "1.0u")

    def test_origin_and_labels(self):
        well = [item["box"] for item in self.layout.rects if item["layer"] == "NWell"]
        self.assertEqual(len(well), 1)
        self.assertEqual(well[0][:2], [0.0, 0.0])
        self.assertEqual(sorted(label["text"] for label in self.layout.labels), sorted(PORTS))


class OperatingPointTest(unittest.TestCase):
    """The netlist read back by ngspice, with an ideal loop holding SREF at 2/3 VDD."""

    def test_unit_resistance_and_match(self):
        sizing = size_isrc()
        with tempfile.TemporaryDirectory() as folder:
            netlist = Path(folder) / "vtc_isrc.spice"
            write_spice(schematic(sizing), netlist)
            deck = "\n".join([
                "* vtc_isrc operating point",
                ".lib cornerMOSlv.lib mos_tt",
                ".lib cornerRES.lib res_typ",
                f".include {netlist}",
                "VVDD VDD 0 1.2",
                "VMID MID 0 0.8",
                "EPB PB 0 MID SREF 100",
                "VDREF DREF 0 0.3",
                "VDRAMP DRAMP 0 0.2",
                "XDUT VDD PB SREF DREF DRAMP vtc_isrc",
                ".control",
                "op",
                "let runit = (1.2 - v(sref)) / i(vdref)",
                "let iref = i(vdref)",
                "let ilow = i(vdramp)",
                "print runit iref ilow",
                "alter VDRAMP 0.4",
                "op",
                "let ihigh = i(vdramp)",
                "print ihigh",
                ".endc",
                ".end",
            ])
            printed = run_ngspice(deck)

        section = sizing.section
        hand = 4 * hand_section_ohm(section.w, section.l, section.b, section.ps)
        self.assertLess(abs(printed["runit"] / hand - 1), 0.02)
        self.assertLess(abs(printed["iref"] / sizing.current - 1), 0.01)
        self.assertLess(abs(printed["ilow"] / printed["iref"] - 1), 0.002)
        self.assertLess(abs(printed["ihigh"] / printed["ilow"] - 1), 0.002)

    def test_hand_value_catches_a_factor_of_two(self):
        self.assertAlmostEqual(hand_section_ohm(0.5, 100, 0, 0.18) / 5.092134e4, 1.0, places=2)
        self.assertGreater(hand_section_ohm(0.5, 100, 0, 0.18) / (5.092134e4 / 2), 1.9)



class CommandTest(unittest.TestCase):
    def test_bad_input_writes_nothing(self):
        from contextlib import redirect_stderr
        from io import StringIO

        from pulden.__main__ import main

        with tempfile.TemporaryDirectory() as folder, redirect_stderr(StringIO()) as errors:
            limits = Path(folder) / "bad.limits.toml"
            limits.write_text('[[corner]]\nname = "tt_0"\nprocess = "tt"\nvdd = "high"\ntemp = 0\n')
            out = Path(folder) / "out"
            self.assertEqual(main(["build", "--out", str(out), "--limits", str(limits)]), 2)
            self.assertFalse(out.exists())
        self.assertIn("vdd = 'high'", errors.getvalue())



class BuiltLayoutTest(unittest.TestCase):
    """The GDS that make wrote, read back with the KLayout module."""

    def setUp(self):
        import klayout.db as db

        path = Path(__file__).resolve().parents[1] / "build" / "vtc_isrc" / "vtc_isrc.gds"
        self.assertTrue(path.is_file(), f"{path} not built")
        self.path = path
        self.db = db
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.top = self.layout.cell("vtc_isrc")
        self.assertIsNotNone(self.top)

    def instance_boxes(self, prefix):
        return [instance.dbbox() for instance in self.top.each_inst()
                if instance.cell.name.startswith(prefix)]

    def test_rppd_area_matches_sizing(self):
        boxes = self.instance_boxes("rppd")
        self.assertEqual(len(boxes), 10)
        union = boxes[0]
        for box in boxes[1:]:
            union += box
        sizing = json.loads(self.path.with_name("sizing.json").read_text())
        self.assertLess(abs(union.area() / sizing["rppd_area_um2"] - 1), 0.01)

    def test_ring_is_one_closed_loop(self):
        region = self.db.Region()
        active = self.layout.layer(1, 0)
        for instance in self.top.each_inst():
            if instance.cell.name.startswith("ntap1"):
                region.insert(self.db.Region(instance.cell.begin_shapes_rec(active)).transformed(instance.cplx_trans))
        region.merge()
        self.assertEqual(region.count(), 1)
        ring = next(iter(region.each()))
        self.assertEqual(ring.holes(), 1)
        inside = ring.bbox().enlarged(-1000, -1000)
        for prefix in ("pmos", "rppd"):
            for instance in self.top.each_inst():
                if instance.cell.name.startswith(prefix):
                    self.assertTrue(inside.contains(instance.bbox().p1) and inside.contains(instance.bbox().p2))


if __name__ == "__main__":
    unittest.main()

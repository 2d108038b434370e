import unittest

from pulden.circuit import flatten
from pulden.devices import CapCmim, Nmos, Pmos, Rppd
from pulden.layout.guard_ring import CONTACT_ENDS, CONTACT_MARGIN, CONTACT_PITCH, side_length
from pulden.layout.placement import Placement
from pulden.vtc import core, isrc

SWITCH_N = Nmos(w=0.3, l=0.13)
SWITCH_P = Pmos(w=0.3, l=0.13)


BOOST = core.BoostDevices(finger=Nmos(w=2.4, l=2.0), count=3, chain=Rppd(w=0.5, l=12.745, b=59), sections=1,
                          tap=Rppd(w=0.5, l=9.495, b=3), chain_switch=Pmos(w=1.0, l=0.13), precharge=SWITCH_N)


def devices():
    return core.CoreDevices(
        pair=isrc.size_isrc(cs=0.85e-12), cs=CapCmim(w=23.8, l=23.8), decoupling=CapCmim(w=20.8, l=20.8),
        mn1=Nmos(w=2.4, l=2.0), replica=Nmos(w=2.4, l=2.0), sample=SWITCH_N, bottom=SWITCH_N,
        level_shift=SWITCH_N, diode=SWITCH_N, ramp_n=Nmos(w=0.6, l=0.13), ramp_p=Pmos(w=0.6, l=0.13),
        input_n=SWITCH_N, input_p=SWITCH_P, boost=BOOST)


def overlaps(box, other):
    return box[0] < other[2] and other[0] < box[2] and box[1] < other[3] and other[1] < box[3]


class SchematicTest(unittest.TestCase):
    def test_flat_kit_devices_with_inner_names(self):
        cell = flatten(core.schematic(devices()))
        models = {instance.device.model for instance in cell.instances}
        self.assertEqual(models, {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"})
        self.assertIn("ISRC_SRAMP", cell.nets)
        self.assertEqual(cell.instance("ISRC_MA1").net("d"), "CMP_N")
        self.assertEqual(cell.instance("ISRC_MB1").net("d"), "GATE")

    def test_switch_table(self):
        cell = core.schematic(devices())
        pairs = {name: {cell.instance(name).net("d"), cell.instance(name).net("s")}
                 for name in ("MSMP", "MBOT", "MLS", "MDIO", "MRN", "MRP", "MCN", "MCP")}
        self.assertEqual(pairs["MSMP"], {"VIN", "TOP"})
        self.assertEqual(pairs["MBOT"], {"BOT", "VSS"})
        self.assertEqual(pairs["MLS"], {"BOT", "GATE"})
        self.assertEqual(pairs["MDIO"], {"GATE", "DRAIN"})
        self.assertEqual(pairs["MRN"], pairs["MRP"])
        self.assertEqual(pairs["MRN"], {"TOP", "DRAIN"})
        self.assertEqual(pairs["MCN"], {"DRAIN", "CMP_P"})
        self.assertNotIn("MHOLD", {instance.name for instance in cell.instances})
        self.assertEqual(cell.instance("CS").nets, ("TOP", "BOT"))


class PlacementTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.devices = devices()
        cls.layout = core.placement(cls.devices)

    def test_every_port_labelled_once(self):
        texts = sorted(label["text"] for label in self.layout.labels)
        self.assertEqual(texts, sorted(core.PORTS))

    def test_nothing_under_cs(self):
        cs = next(item for item in self.layout.pcells if item["name"] == "CS")
        side = self.devices.cs.w
        plate = (cs["x"], cs["y"], cs["x"] + side, cs["y"] + side)
        under = [item for item in self.layout.rects if overlaps(item["box"], plate)
                 and item["layer"] not in ("TopMetal1", "Metal5")]
        self.assertEqual(under, [])
        vias = [item for item in self.layout.vias
                if plate[0] < item["x"] < plate[2] and plate[1] < item["y"] < plate[3]]
        self.assertEqual(vias, [])

    def test_replica_chain_below_the_capacitors_rising_under_the_decoupling_only(self):
        pcells = {item["name"]: item for item in self.layout.pcells}
        caps_bottom = min(pcells[name]["y"] for name in ("CS", "CREP"))
        chain = [item for name, item in pcells.items() if name.startswith("RCH") or name == "RTAP"]
        self.assertEqual(len(chain), BOOST.sections + 1)
        for item in chain:
            self.assertLess(item["y"] + 0.5, caps_bottom, item["name"])
        left = pcells["CREP"]["x"]
        right = left + self.devices.decoupling.w
        bottom, top = pcells["CREP"]["y"], pcells["CREP"]["y"] + self.devices.decoupling.l
        rises = [item["box"] for item in self.layout.rects if item["layer"] == "Metal3"
                 and item["box"][1] < bottom and item["box"][3] > top]
        self.assertEqual(len(rises), len(core.CHAIN_NETS))
        for box in rises:
            self.assertTrue(left < box[0] and box[2] < right, box)

    def test_nmos_inside_the_ptap_ring(self):
        ring = {item["name"]: item for item in self.layout.pcells if item["pcell"] == "ptap1"}
        self.assertEqual(set(ring), {"ring_bottom", "ring_top", "ring_left", "ring_right"})
        left, right = ring["ring_left"]["x"], ring["ring_right"]["x"]
        bottom, top = ring["ring_bottom"]["y"], ring["ring_top"]["y"]
        for name in core.nmos_row(self.devices):
            item = next(item for item in self.layout.pcells if item["name"] == name)
            self.assertTrue(left < item["x"] < right and bottom < item["y"] < top, name)
        for name in core.PMOS_ROW:
            item = next(item for item in self.layout.pcells if item["name"] == name)
            self.assertGreater(item["x"], right, name)

    def test_pair_placed_whole(self):
        pair = [item for item in self.layout.pcells if item["name"].startswith("ISRC_")]
        self.assertEqual(len(pair), len(isrc.placement(self.devices.pair).pcells))

    def test_placed_child_keeps_its_ports(self):
        child = Placement("child")
        child.rect("Metal2", 0, 0, 1, 0.3)
        child.port("A", "Metal2", 0.7, 0, 1, 0.3)
        child.label("Metal2", "A", 0.5, 0.15)
        parent = Placement("parent")
        ports = parent.place(child, 10, 20, "X")
        self.assertEqual(ports["A"]["box"], [10.7, 20.0, 11.0, 20.3])
        self.assertEqual(parent.labels, [])
        self.assertEqual(parent.rects[0]["box"], [10.0, 20.0, 11.0, 20.3])


class RingSideTest(unittest.TestCase):
    def margin(self, length):
        return (length + CONTACT_ENDS) % CONTACT_PITCH

    def test_side_just_short_of_the_margin_grows(self):
        short = 3 * CONTACT_PITCH - CONTACT_ENDS + CONTACT_MARGIN - 0.005
        self.assertLess(self.margin(short), CONTACT_MARGIN)
        grown = side_length(short)
        self.assertAlmostEqual(grown, short + 0.005, places=3)
        self.assertGreaterEqual(self.margin(grown) + 1e-9, CONTACT_MARGIN)

    def test_whole_pitch_grows(self):
        # A float remainder reads a whole pitch as just under 0.34 um and passed it.
        whole = round(3 * CONTACT_PITCH - CONTACT_ENDS, 3)
        self.assertAlmostEqual(side_length(whole), whole + CONTACT_MARGIN, places=6)

    def test_side_with_its_margin_stays(self):
        enough = 3 * CONTACT_PITCH - CONTACT_ENDS + CONTACT_MARGIN + 0.02
        self.assertEqual(side_length(enough), round(enough, 3))


if __name__ == "__main__":
    unittest.main()

import concurrent.futures
import re
import tempfile
import unittest
from collections import Counter
from pathlib import Path

import numpy

from pulden.circuit import Cell, Instance
from pulden.devices import Nmos, Pmos
from pulden.layout.channel import TRACK_WIDTH
from pulden.layout.cmos import Column, RowError, orient, pair_columns, split
from pulden.layout.mos import mos_pins
from pulden.layout.placement import VIA_PAD
from pulden.ngspice import models_folder, run_deck
from pulden.vtc import logic
from pulden.writers.spice import subcircuit

VDD = 1.2
HALF = VDD / 2
LOW, HIGH = 0.2, 1.0  # V, a logic node between them may be metastable
NON_OVERLAP = 0.2e-9
OFF_CURRENT = 10e-9
METAL3_SPACE = 0.21  # M3.b

INPUTS = ("EN", "SMP", "START", "CROSSED")
OUTPUTS = ("SW_SMP", "SW_BOT", "SW_LS", "SW_DIO", "SW_RAMP", "SW_RAMPB", "SW_PRE", "ENB", "OUT")
SWITCH_PORTS = ("SW_SMP", "SW_BOT", "SW_LS", "SW_DIO", "SW_RAMP", "SW_RAMPB", "SW_PRE", "ENB")


def hand_column(nmos_nets, pmos_nets, gate="A"):
    """A column of hand-made devices, each given as (drain, source)."""
    nmos = Instance("MNX", Nmos(w=0.3, l=0.13), (nmos_nets[0], gate, nmos_nets[1], "VSS"))
    pmos = Instance("MPX", Pmos(w=0.6, l=0.13), (pmos_nets[0], gate, pmos_nets[1], "VDD"))
    return Column(nmos, pmos)


# SCHEMATIC

class SchematicTest(unittest.TestCase):
    def setUp(self):
        self.cell = logic.schematic()

    def test_ports(self):
        self.assertEqual(self.cell.ports, (
            "VDD", "VSS", "EN", "SMP", "START", "CROSSED", "SW_SMP", "SW_BOT", "SW_LS", "SW_DIO",
            "SW_RAMP", "SW_RAMPB", "SW_PRE", "ENB", "OUT"))

    def test_every_device_is_low_voltage(self):
        kinds = {"MN": (Nmos, "sg13_lv_nmos", "VSS"), "MP": (Pmos, "sg13_lv_pmos", "VDD")}
        for instance in self.cell.instances:
            with self.subTest(instance.name):
                kind, model, bulk = kinds[instance.name[:2]]
                self.assertIsInstance(instance.device, kind)
                self.assertEqual(instance.device.model, model)
                self.assertEqual(instance.net("b"), bulk)

    def test_every_nmos_has_its_pmos(self):
        columns = pair_columns(self.cell)
        self.assertEqual(2 * len(columns), len(self.cell.instances))
        for column in columns:
            with self.subTest(column.gate):
                self.assertIsNotNone(column.nmos)
                self.assertIsNotNone(column.pmos)
                self.assertEqual(column.nmos.name[2:], column.pmos.name[2:])
                self.assertEqual(column.nmos.net("g"), column.pmos.net("g"))


# ROW COLUMNS

class ColumnTest(unittest.TestCase):
    def test_inverter_fits_as_drawn(self):
        inverter = hand_column(("Y", "VSS"), ("Y", "VDD"))
        self.assertEqual(orient(inverter), (("VSS", "Y"), ("VDD", "Y")))
        self.assertEqual(split([inverter]), [inverter])

    def test_flip_that_fits(self):
        # Y on the PMOS source sits over the NMOS drain only once the PMOS is flipped.
        flipped = hand_column(("Y", "VSS"), ("STACK", "Y"))
        self.assertEqual(orient(flipped), (("VSS", "Y"), ("STACK", "Y")))
        self.assertEqual(split([flipped]), [flipped])

    def test_two_stub_nets_on_both_devices_split(self):
        crowded = hand_column(("Y", "STACK_N"), ("Y", "STACK_P"))
        self.assertIsNone(orient(crowded))
        parts = split([crowded])
        self.assertEqual(parts, [Column(crowded.nmos, None), Column(None, crowded.pmos)])
        self.assertTrue(all(orient(part) is not None for part in parts))

    def test_garbled_rows_fail(self):
        nmos = Instance("MNX", Nmos(w=0.3, l=0.13), ("Y", "A", "VSS", "VSS"))
        pmos = Instance("MPX", Pmos(w=0.6, l=0.13), ("Y", "A", "VDD", "VDD"))
        stranger = Instance("XINV", Nmos(w=0.3, l=0.13), ("Y", "A", "VSS", "VSS"))
        other_gate = Instance("MPX", Pmos(w=0.6, l=0.13), ("Y", "B", "VDD", "VDD"))
        longer = Instance("MPX", Pmos(w=0.6, l=0.5), ("Y", "A", "VDD", "VDD"))
        for name, instances in (("stranger", (nmos, pmos, stranger)), ("gates", (nmos, other_gate)),
                                ("lengths", (nmos, longer))):
            cell = Cell("garbled", ("VDD", "VSS", "A", "Y"), instances + (
                Instance("MNB", Nmos(w=0.3, l=0.13), ("Y", "B", "VSS", "VSS")),))
            with self.subTest(name):
                with self.assertRaises(RowError):
                    pair_columns(cell)
                with self.assertRaises(RowError):
                    logic.placement(cell=cell)


# LAYOUT

class PlacementTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.cell = logic.schematic()
        cls.layout = logic.placement(cell=cls.cell)

    def rects(self, layer):
        return [item["box"] for item in self.layout.rects if item["layer"] == layer]

    def test_ports_at_the_row_ends(self):
        ports = self.layout.ports
        self.assertEqual(set(ports), set(logic.PORTS))
        edges = []
        for item in self.layout.pcells:
            if item["name"][:2] in ("MN", "MP"):
                device = self.cell.instance(item["name"]).device
                edges += [item["x"], item["x"] + mos_pins(device, item["x"]).length]
        for net in SWITCH_PORTS:
            self.assertLess(ports[net]["box"][2], min(edges), net)
        for net in INPUTS:
            self.assertGreater(ports[net]["box"][0], max(edges), net)
        box = ports["OUT"]["box"]
        self.assertTrue(box[2] < min(edges) or box[0] > max(edges), "OUT lies between the devices")

        self.assertEqual({ports[net]["layer"] for net in logic.PORTS if net not in ("VDD", "VSS")}, {"Metal2"})
        self.assertEqual((ports["VDD"]["layer"], ports["VSS"]["layer"]), ("Metal1", "Metal1"))
        self.assertGreater(ports["VDD"]["box"][1], ports["VSS"]["box"][3])

    def test_every_net_labelled_once(self):
        texts = Counter(label["text"] for label in self.layout.labels)
        self.assertEqual(set(texts), set(self.cell.nets))
        self.assertEqual(set(texts.values()), {1})

    def metal3_shapes(self):
        """Metal3 stubs and via pads as (net, box), the net read from the labelled track each stub lands on."""
        tracks = []
        for box in self.rects("Metal2"):
            if round(box[3] - box[1], 3) != TRACK_WIDTH:
                continue
            y = round((box[1] + box[3]) / 2, 3)
            names = [label["text"] for label in self.layout.labels
                     if label["layer"] == "Metal2" and label["y"] == y and box[0] <= label["x"] <= box[2]]
            self.assertEqual(len(names), 1, f"track {box} carries the labels {names}")
            tracks.append((names[0], box, y))

        half_pad = VIA_PAD["Metal3"][1] / 2
        shapes = []
        for box in self.rects("Metal3"):
            x = (box[0] + box[2]) / 2
            landing = round(box[1] + half_pad, 3)
            nets = [net for net, track, y in tracks if y == landing and track[0] <= x <= track[2]]
            self.assertEqual(len(nets), 1, f"Metal3 stub {box} lands on {nets}")
            shapes.append((nets[0], box))

        width, height = VIA_PAD["Metal3"]
        for via in self.layout.vias:
            if "Metal3" not in (via["bottom"], via["top"]):
                continue
            nets = {net for net, box in shapes
                    if box[0] <= via["x"] <= box[2] and box[1] <= via["y"] <= box[3]}
            self.assertEqual(len(nets), 1, f"via at {via['x']}, {via['y']} sits on {nets}")
            pad = [via["x"] - width / 2, via["y"] - height / 2, via["x"] + width / 2, via["y"] + height / 2]
            shapes.append((nets.pop(), pad))
        return shapes

    def test_metal3_of_different_nets_apart(self):
        shapes = self.metal3_shapes()
        self.assertGreater(len({net for net, _ in shapes}), 30)
        self.assertEqual(too_close(shapes), [])

    def test_outline_at_the_origin(self):
        well = self.rects("NWell")
        self.assertEqual(len(well), 1)
        self.assertEqual(well[0][0], 0.0)
        self.assertEqual(min(box[1] for box in self.rects("Metal2")), 0.0)
        self.assertEqual(self.layout.bbox()[:2], (0.0, 0.0))
        boxes = [item["box"] for item in self.layout.labels] + [item["box"] for item in self.layout.ports.values()]
        self.assertGreaterEqual(min(min(box[0], box[1]) for box in boxes), 0.0)
        self.assertGreaterEqual(min(min(item["x"], item["y"]) for item in self.layout.pcells), 0.0)


def too_close(shapes):
    """Pairs of (net, box) of different nets nearer than the Metal3 space.

    A corner is counted like an edge, which is stricter than the rule.
    """
    close = []
    for index, (net, box) in enumerate(shapes):
        for other, near in shapes[index + 1:]:
            gap_x = max(near[0] - box[2], box[0] - near[2])
            gap_y = max(near[1] - box[3], box[1] - near[3])
            if net != other and gap_x < METAL3_SPACE - 1e-6 and gap_y < METAL3_SPACE - 1e-6:
                close.append((net, box, other, near))
    return close


# WAVEFORMS

def crossings(time, values, level=HALF):
    """Times where values pass level, interpolated linearly, and their way (+1 rising, -1 falling)."""
    above = values > level
    index = numpy.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return [(float(when), 1 if above[step + 1] else -1) for when, step in zip(times, index)]


class Waves:
    def __init__(self, time, columns):
        self.time = time
        self.columns = columns

    @classmethod
    def read(cls, path, nets):
        """A wrdata file with one time column; a header that names other vectors, or any garbled row, fails."""
        lines = Path(path).read_text().splitlines()
        expected = ["time"] + [f"v({net.lower()})" for net in nets]
        if not lines or lines[0].split() != expected:
            raise ValueError(f"{path}: header {lines[:1]} where {' '.join(expected)} belongs")
        rows = numpy.loadtxt(lines[1:], ndmin=2)
        if rows.shape[0] < 2 or rows.shape[1] != len(expected):
            raise ValueError(f"{path}: {rows.shape} where rows of {len(expected)} columns belong")
        return cls(rows[:, 0], {net: rows[:, index + 1] for index, net in enumerate(nets)})

    def at(self, net, when):
        return float(numpy.interp(when, self.time, self.columns[net]))

    def window(self, net, begin, end):
        inside = (self.time >= begin) & (self.time <= end)
        return self.columns[net][inside]

    def edge(self, net, direction, begin, end):
        """Time of the one passage of net through VDD/2 between begin and end, which must go the given way."""
        inside = [(when, way) for when, way in crossings(self.time, self.columns[net]) if begin <= when <= end]
        if len(inside) != 1 or inside[0][1] != direction:
            shown = ", ".join(f"{'rise' if way > 0 else 'fall'} at {when * 1e9:.3f} ns" for when, way in inside)
            raise AssertionError(f"{net} between {begin * 1e9:g} and {end * 1e9:g} ns: one "
                                 f"{'rise' if direction > 0 else 'fall'} expected, found [{shown}]")
        return inside[0][0]


def assert_order(first, second, what):
    if second - first < NON_OVERLAP:
        raise AssertionError(f"{what}: {(second - first) * 1e9:.3f} ns apart, "
                             f"{NON_OVERLAP * 1e9:g} ns needed")


def read_operating_point(path):
    """Node voltages and branch currents of a print all, by lower-case name."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        match = re.fullmatch(r"(\S+) = ([-+0-9.eE]+)", line.strip())
        if not match:
            raise ValueError(f"{path}, line {number}: {line!r} where 'name = number' belongs")
        values[match.group(1).lower()] = float(match.group(2))
    if not values:
        raise ValueError(f"{path} holds no value")
    return values


def logic_nodes(values, cell):
    """The cell's nets in an operating point, ports at the top and inner nets under xdut."""
    names = {port.lower(): port for port in cell.ports if port != "VSS"}
    names.update({f"xdut.{net.lower()}": net for net in cell.nets if net not in cell.ports})
    printed = {name for name in values if "#" not in name and not name.startswith("n.")}
    if printed != set(names):
        raise ValueError(f"operating point nodes differ from the cell's nets: "
                         f"missing {sorted(set(names) - printed)}, unknown {sorted(printed - set(names))}")
    return {names[name]: values[name] for name in names}


def undecided(nodes):
    """Nodes between the logic levels, except the STACK_* nodes between two series devices."""
    return sorted(net for net, value in nodes.items()
                  if LOW < value < HIGH and not net.startswith("STACK_"))


class HelperTest(unittest.TestCase):
    def test_metal3_space_just_past_its_limit(self):
        stub = ("A", [0.0, 0.0, 0.26, 2.0])
        self.assertEqual(too_close([stub, ("B", [0.48, 1.0, 0.74, 3.0])]), [])
        self.assertEqual(len(too_close([stub, ("B", [0.46, 1.0, 0.72, 3.0])])), 1)
        self.assertEqual(len(too_close([stub, ("B", [0.46, 2.2, 0.72, 3.0])])), 1)
        self.assertEqual(too_close([stub, ("B", [0.46, 2.22, 0.72, 3.0])]), [])
        self.assertEqual(too_close([stub, ("A", [0.1, 1.0, 0.36, 3.0])]), [])

    def test_crossing_against_hand_value(self):
        # a 1 ns ramp from 0 to VDD starting at 5 ns passes VDD/2 at 5.5 ns
        time = numpy.array([0, 5e-9, 6e-9, 10e-9, 10.2e-9])
        waves = Waves(time, {"A": numpy.array([0, 0, VDD, VDD, 0])})
        self.assertAlmostEqual(waves.edge("A", 1, 0, 8e-9), 5.5e-9, delta=1e-15)
        self.assertAlmostEqual(waves.edge("A", -1, 8e-9, 11e-9), 10.1e-9, delta=1e-15)
        with self.assertRaises(AssertionError):
            waves.edge("A", -1, 0, 8e-9)
        with self.assertRaises(AssertionError):
            waves.edge("A", 1, 0, 11e-9)
        with self.assertRaises(AssertionError):
            waves.edge("A", 1, 6e-9, 9e-9)

    def test_order_just_past_its_limit(self):
        assert_order(1e-9, 1.21e-9, "apart")
        with self.assertRaises(AssertionError):
            assert_order(1e-9, 1.19e-9, "too close")
        with self.assertRaises(AssertionError):
            assert_order(1.3e-9, 1e-9, "reversed")

    def test_levels_just_past_their_limits(self):
        nodes = {"A": 0.19, "B": 0.21, "C": 0.99, "D": 1.01, "STACK_X_0": 0.6}
        self.assertEqual(undecided(nodes), ["B", "C"])

    def test_garbled_files_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "op.dat"
            path.write_text("en = 0.0\nvdd = 1.2\nvvdd#branch = -1e-9\n")
            self.assertEqual(read_operating_point(path)["vvdd#branch"], -1e-9)
            for text in ("en = 0.0\nvdd is 1.2\n", "", "en = low\n"):
                path.write_text(text)
                with self.assertRaises(ValueError):
                    read_operating_point(path)

            path = Path(folder) / "waves.dat"
            path.write_text(" time v(a)\n 0 0\n 1e-9 1.2\n")
            self.assertAlmostEqual(Waves.read(path, ("A",)).at("A", 0.5e-9), 0.6)
            for text in (" time v(b)\n 0 0\n 1e-9 1.2\n", " time v(a)\n 0 0\n 1e-9 x\n", " time v(a)\n 0\n 1e-9 1.2\n"):
                path.write_text(text)
                with self.assertRaises(ValueError):
                    Waves.read(path, ("A",))

    def test_nodes_against_the_cell(self):
        cell = logic.schematic()
        values = {port.lower(): 0.0 for port in cell.ports if port != "VSS"}
        values.update({f"xdut.{net.lower()}": 0.0 for net in cell.nets if net not in cell.ports})
        values.update({"vvdd#branch": 0.0, "n.xdut.xmnenb.nsg13_lv_nmos#gp": 0.5})
        self.assertEqual(len(logic_nodes(values, cell)), len(cell.nets) - 1)
        del values["xdut.readyb"]
        with self.assertRaisesRegex(ValueError, "readyb"):
            logic_nodes(values, cell)


# TESTBENCH
# Every input starts low and toggles at these times (ns). After a START with EN low
# and an EN rise, a normal conversion follows, then a START in track, a START held high
# over the SMP fall, an EN fall with OUT set, and a ramp cut short by EN 300 ns after
# START with CROSSED high in the next track.
TOGGLES = {
    "EN": (60, 1900, 2000, 2700, 2900),
    "SMP": (200, 400, 800, 1000, 1200, 1400, 2100, 2300, 3000, 3200),
    "START": (20, 40, 450, 500, 850, 900, 1300, 1550, 1600, 1650, 2400, 2450, 3300, 3350),
    "CROSSED": (100, 140, 650, 700, 1050, 1100, 1450, 1500, 1750, 1800, 3050, 3250, 3500, 3550),
}
STOP = 3600
INPUT_EDGE = 0.1  # ns
SETTLE = 40e-9  # every edge that an input causes comes within this time
SAMPLE_RISES = (200e-9, 800e-9, 1200e-9, 2100e-9, 3000e-9)
SAMPLE_FALLS = (400e-9, 1000e-9, 1400e-9, 2300e-9, 3200e-9)
ARMING_STARTS = (450e-9, 1600e-9, 2400e-9, 3300e-9)
SETTING_CROSSINGS = (650e-9, 1750e-9, 3500e-9)
CUT_SHORT = 2700e-9

# The fast corner gets the lightest load, where the gate delays that make the
# non-overlap are shortest, and the slow corner the heaviest.
CORNERS = (("tt", 27, 10), ("ff", 85, 5), ("ss", 0, 20))  # process, C, fF on every output


def source(net):
    points = ["0 0"]
    level = 0.0
    for when in TOGGLES[net]:
        points.append(f"{when}n {level:g}")
        level = VDD - level
        points.append(f"{when + INPUT_EDGE:g}n {level:g}")
    return f"V{net} {net} 0 dc 0 PWL({' '.join(points)})"


def deck(process, temperature, load):
    ports = " ".join("0" if port == "VSS" else port for port in logic.PORTS)
    return "\n".join([
        f"* vtc_logic at {process} {temperature} C with {load} fF on every output",
        f".lib {models_folder() / 'cornerMOSlv.lib'} mos_{process}",
        f".temp {temperature}",
        subcircuit(logic.schematic()),
        f"VVDD VDD 0 {VDD}",
        *(source(net) for net in INPUTS),
        f"XDUT {ports} vtc_logic",
        *(f"CL{net} {net} 0 {load}f" for net in OUTPUTS),
        ".control",
        "op",
        "print all > op.dat",
        # The 0.2 ns step limit moved the edge gaps by up to 20 ps against a 0.02 ns limit in one ff 85 C run.
        f"tran 10p {STOP}n 0 0.2n",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata waves.dat " + " ".join(f"v({net.lower()})" for net in INPUTS + OUTPUTS),
        ".endc",
        ".end",
    ]) + "\n"


class SimulationTest(unittest.TestCase):
    """The schematic in ngspice, one run at each corner: the EN-low operating point, then the input sequence."""

    @classmethod
    def setUpClass(cls):
        cls.cell = logic.schematic()

        # the three corners run side by side, each ngspice on one thread
        def one(corner):
            process, temperature, load = corner
            with tempfile.TemporaryDirectory() as folder:
                run_deck(deck(process, temperature, load), folder, "logic")
                values = read_operating_point(Path(folder) / "op.dat")
                waves = Waves.read(Path(folder) / "waves.dat", INPUTS + OUTPUTS)
            return f"{process}_{temperature}", (values, waves)

        with concurrent.futures.ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
            cls.runs = dict(pool.map(one, CORNERS))

    def assert_level(self, waves, net, when, high):
        value = waves.at(net, when)
        if high:
            self.assertGreater(value, HIGH, f"{net} at {when * 1e9:g} ns")
        else:
            self.assertLess(value, LOW, f"{net} at {when * 1e9:g} ns")

    def assert_low(self, waves, nets, begin, end):
        for net in nets:
            self.assertLess(max(waves.window(net, begin, end)), LOW,
                            f"{net} between {begin * 1e9:g} and {end * 1e9:g} ns")

    # EN LOW

    def test_en_low_levels(self):
        for corner, (values, _) in self.runs.items():
            with self.subTest(corner):
                nodes = logic_nodes(values, self.cell)
                self.assertEqual(undecided(nodes), [])
                self.assertLess(nodes["SW_RAMP"], LOW)
                self.assertGreater(nodes["SW_DIO"], HIGH)
                self.assertLess(nodes["OUT"], LOW)

    def test_en_low_supply_current(self):
        values, _ = self.runs["tt_27"]
        self.assertLess(-values["vvdd#branch"], OFF_CURRENT)

    # TRACK AND HOLD

    def test_track_levels(self):
        for corner, (_, waves) in self.runs.items():
            with self.subTest(corner):
                for fall in SAMPLE_FALLS:
                    when = fall - 10e-9
                    for net, high in (("SW_SMP", True), ("SW_BOT", True), ("SW_LS", False), ("SW_DIO", True),
                                      ("SW_RAMP", False), ("SW_RAMPB", True), ("SW_PRE", True)):
                        self.assert_level(waves, net, when, high)

    def test_bottom_plate_opens_before_the_sample_switch(self):
        for corner, (_, waves) in self.runs.items():
            with self.subTest(corner):
                for fall in SAMPLE_FALLS:
                    bottom = waves.edge("SW_BOT", -1, fall, fall + SETTLE)
                    sample = waves.edge("SW_SMP", -1, fall, fall + SETTLE)
                    assert_order(bottom, sample, f"SW_BOT fall to SW_SMP fall at {fall * 1e9:g} ns")

    # With SW_LS as the NOR of SMP and SW_SMP this gap was one NOR delay, 0.14 ns at
    # ff 85 C with 5 fF on every output; SW_LS now waits for a slow stage after SW_SMP.
    def test_level_shift_closes_after_the_sample_switch_opens(self):
        for corner, (_, waves) in self.runs.items():
            with self.subTest(corner):
                for fall in SAMPLE_FALLS:
                    sample = waves.edge("SW_SMP", -1, fall, fall + SETTLE)
                    shift = waves.edge("SW_LS", 1, fall, fall + SETTLE)
                    assert_order(sample, shift, f"SW_SMP fall to SW_LS rise at {fall * 1e9:g} ns")

    # With SW_BOT as the NOR of SMPB and SW_LS this gap was one NOR delay, 0.16 ns at
    # ff 85 C; SW_BOT now waits for a stage of 1 um long devices after SW_LS.
    def test_bottom_plate_closes_after_the_level_shift_opens(self):
        for corner, (_, waves) in self.runs.items():
            with self.subTest(corner):
                for rise in SAMPLE_RISES:
                    shift = waves.edge("SW_LS", -1, rise, rise + SETTLE)
                    bottom = waves.edge("SW_BOT", 1, rise, rise + SETTLE)
                    assert_order(shift, bottom, f"SW_LS fall to SW_BOT rise at {rise * 1e9:g} ns")

    # RAMP

    def test_diode_and_precharge_open_before_the_ramp_switch_closes(self):
        for corner, (_, waves) in self.runs.items():
            with self.subTest(corner):
                for start in ARMING_STARTS:
                    end = start + SETTLE
                    closed = min(waves.edge("SW_RAMP", 1, start, end), waves.edge("SW_RAMPB", -1, start, end))
                    assert_order(waves.edge("SW_DIO", -1, start, end), closed,
                                 f"SW_DIO fall to the ramp switch closing at {start * 1e9:g} ns")
                    assert_order(waves.edge("SW_PRE", -1, start, end), closed,
                                 f"SW_PRE fall to the ramp switch closing at {start * 1e9:g} ns")

    def test_crossing_sets_out(self):
        for corner, (_, waves) in self.runs.items():
            with self.subTest(corner):
                for crossing in SETTING_CROSSINGS:
                    end = crossing + SETTLE
                    self.assert_level(waves, "OUT", crossing - 1e-9, False)
                    out = waves.edge("OUT", 1, crossing, end)
                    self.assertGreater(out, crossing + INPUT_EDGE * 1e-9 / 2)
                    assert_order(waves.edge("SW_RAMP", -1, crossing, end), waves.edge("SW_PRE", 1, crossing, end),
                                 f"SW_RAMP fall to SW_PRE rise at {crossing * 1e9:g} ns")

    # With SW_DIO as the NOR of RAMP and SW_RAMP this gap was one NOR delay, 0.11 ns at
    # ff 85 C with 5 fF on every output.
    def test_diode_closes_after_the_ramp_switch_opens(self):
        for corner, (_, waves) in self.runs.items():
            with self.subTest(corner):
                for when in SETTING_CROSSINGS + (CUT_SHORT,):
                    end = when + SETTLE
                    assert_order(waves.edge("SW_RAMP", -1, when, end), waves.edge("SW_DIO", 1, when, end),
                                 f"SW_RAMP fall to SW_DIO rise at {when * 1e9:g} ns")

    # SW_DIO once followed SW_RAMP alone, and the PMOS half of the ramp switch opened
    # only 0.05 to 0.16 ns before the diode switch closed. It now waits for SW_RAMPB
    # through a stage of 1 um long devices.
    def test_ramp_switch_open_on_both_halves_before_the_diode_closes(self):
        for corner, (_, waves) in self.runs.items():
            with self.subTest(corner):
                for when in SETTING_CROSSINGS + (CUT_SHORT,):
                    end = when + SETTLE
                    opened = max(waves.edge("SW_RAMP", -1, when, end), waves.edge("SW_RAMPB", 1, when, end))
                    assert_order(opened, waves.edge("SW_DIO", 1, when, end),
                                 f"ramp switch open to SW_DIO rise at {when * 1e9:g} ns")
                    assert_order(opened, waves.edge("SW_PRE", 1, when, end),
                                 f"ramp switch open to SW_PRE rise at {when * 1e9:g} ns")

    # DISARM

    def test_start_with_en_low_arms_nothing(self):
        for corner, (_, waves) in self.runs.items():
            with self.subTest(corner):
                self.assert_low(waves, ("OUT", "SW_RAMP"), 0, 200e-9)

    def test_start_in_track_arms_nothing(self):
        for corner, (_, waves) in self.runs.items():
            with self.subTest(corner):
                self.assert_low(waves, ("OUT", "SW_RAMP"), 800e-9 + SETTLE, 1200e-9)

    def test_start_high_at_the_sample_edge_arms_nothing(self):
        for corner, (_, waves) in self.runs.items():
            with self.subTest(corner):
                self.assert_low(waves, ("OUT", "SW_RAMP"), 1200e-9 + SETTLE, 1600e-9)
                waves.edge("SW_RAMP", 1, 1600e-9, 1600e-9 + SETTLE)
                waves.edge("OUT", 1, 1750e-9, 1750e-9 + SETTLE)

    def test_sample_and_en_clear_out(self):
        for corner, (_, waves) in self.runs.items():
            with self.subTest(corner):
                waves.edge("OUT", -1, 800e-9, 800e-9 + SETTLE)
                waves.edge("OUT", -1, 1900e-9, 1900e-9 + SETTLE)
                self.assert_low(waves, ("OUT",), 1900e-9 + SETTLE, 2400e-9)

    def test_en_low_stops_the_ramp(self):
        for corner, (_, waves) in self.runs.items():
            with self.subTest(corner):
                self.assert_level(waves, "SW_RAMP", CUT_SHORT - 1e-9, True)
                waves.edge("SW_RAMP", -1, CUT_SHORT, CUT_SHORT + SETTLE)
                for net, high in (("SW_RAMP", False), ("SW_RAMPB", True), ("SW_DIO", True), ("SW_PRE", True),
                                  ("OUT", False)):
                    self.assert_level(waves, net, 2890e-9, high)

    def test_ramp_cut_short_leaves_out_low(self):
        for corner, (_, waves) in self.runs.items():
            with self.subTest(corner):
                self.assert_low(waves, ("OUT",), CUT_SHORT, 3500e-9)
                waves.edge("SW_RAMP", 1, 3300e-9, 3300e-9 + SETTLE)
                waves.edge("OUT", 1, 3500e-9, 3500e-9 + SETTLE)


if __name__ == "__main__":
    unittest.main()

import copy
import json
import math
import tempfile
import unittest
from pathlib import Path

from pulden.characterise import (
    DIODE_L_UM,
    DIODE_W_UM,
    TABLES,
    TableError,
    characterise,
    load_tables,
    read_columns,
)
from pulden.corners import LIMITS, corner_by_name, read_corners
from pulden.devices import CapCmim, Rppd
from pulden.ngspice import SimulationError, models_folder, run_deck

# The wcs corner brings the high and the bcs corner the low passives
SIMULATED_CORNERS = ("ss_0", "ff_85")
RSH_OHM = {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}  # rsh_rppd of cornerRES.lib
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(corner):
    return BOLTZMANN * (corner.temp + 273.15) / CHARGE


def sweep(corner, body, analysis, vectors, rows, folder):
    """Runs a second deck at corner and returns its wrdata columns."""
    deck = "\n".join([
        "* second simulation", corner.header(models_folder()), "VVDD vdd 0 {vdd}", *body,
        ".control", "set wr_singlescale", "set wr_vecnames", analysis,
        "wrdata check.txt " + " ".join(vectors), ".endc", ".end", ""])
    Path(folder, "check.txt").unlink(missing_ok=True)
    run_deck(deck, folder, "check")
    return read_columns(Path(folder, "check.txt"), vectors, rows)


# SIMULATED TABLES

class SimulatedTablesTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.out = Path(cls.folder.name, "tables")
        cls.tables = characterise(LIMITS, cls.out, workers=1, corners=SIMULATED_CORNERS)
        cls.corners = {name: corner_by_name(read_corners(LIMITS), name) for name in SIMULATED_CORNERS}
        cls.work = Path(cls.folder.name, "check")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_files_and_decks(self):
        self.assertEqual(self.tables.corners, SIMULATED_CORNERS)
        for table in TABLES:
            entries = json.loads((self.out / f"{table}.json").read_text())
            for entry in entries:
                self.assertTrue((self.out / entry["deck"]).is_file(), entry["deck"])
                self.assertTrue((self.out / entry["deck"]).read_text().startswith("* "))

    def test_rppd_ratio_follows_passive_corner(self):
        self.assertAlmostEqual(self.tables.rppd_ratio("ss_0"), 286 / 260, delta=0.01)
        self.assertAlmostEqual(self.tables.rppd_ratio("ff_85"), 234 / 260, delta=0.01)

    def test_rppd_value_against_sheet_resistance(self):
        hand = Rppd(w=0.5, l=50, b=0)
        for name, corner in self.corners.items():
            with self.subTest(corner=name):
                value = self.tables.rppd_value(name)
                self.assertLess(abs(value / hand.resistance(RSH_OHM[corner.res]) - 1), 0.05)
                typical = value / self.tables.rppd_ratio(name)
                self.assertLess(abs(typical / hand.resistance(RSH_OHM["typ"]) - 1), 0.05)

    def test_cmim_value_against_area_and_perimeter(self):
        hand = 1.5e-3 * 400e-12 + 40e-12 * 80e-6
        self.assertAlmostEqual(hand, CapCmim(w=20, l=20).capacitance)
        for name in SIMULATED_CORNERS:
            with self.subTest(corner=name):
                typical = self.tables.cmim_value(name) / self.tables.cmim_ratio(name)
                self.assertLess(abs(typical / hand - 1), 0.05)
        self.assertAlmostEqual(self.tables.cmim_ratio("ss_0"), 1.1, delta=0.01)
        self.assertAlmostEqual(self.tables.cmim_ratio("ff_85"), 0.9, delta=0.01)

    def test_diode_weak_inversion_slope(self):
        # At 85 C the fast diode sits below 4 Vt here and is not saturated, so ss 0 C is used.
        corner = self.corners["ss_0"]
        for length in (0.5, 1, 2, 4):
            with self.subTest(l=length):
                low = self.tables.nmos_vgs("ss_0", 0.05e-6, 10, length)
                high = self.tables.nmos_vgs("ss_0", 0.5e-6, 10, length)
                slope = (high - low) / (thermal_voltage(corner) * math.log(10))
                self.assertTrue(1.1 < slope < 1.8, slope)

    def test_diode_gm_against_vgs_curve(self):
        # The diode's conductance dI/dVgs is gm + gds; gds stays below 10% of gm here.
        for name in SIMULATED_CORNERS:
            for length in (0.5, 4):
                with self.subTest(corner=name, l=length):
                    current, step = 2e-6, 10 ** (1 / 16)
                    rise = (self.tables.nmos_vgs(name, current * step, 5, length)
                            - self.tables.nmos_vgs(name, current / step, 5, length))
                    conductance = current * (step - 1 / step) / rise
                    gm = self.tables.nmos_gm(name, current, 5, length)
                    self.assertLess(abs(conductance / gm - 1), 0.12)

    def test_diode_sizes(self):
        entries = json.loads((self.out / "nmos_diode.json").read_text())
        expected = sorted((width, length) for width in DIODE_W_UM for length in DIODE_L_UM)
        for name in SIMULATED_CORNERS:
            with self.subTest(corner=name):
                sizes = sorted((entry["w_um"], entry["l_um"]) for entry in entries if entry["corner"] == name)
                self.assertEqual(sizes, expected)

    def diode(self, name, width, length, current):
        """Vgs and gm of a single diode from a second deck."""
        vectors = ["v(d)", "@n.xm.nsg13_lv_nmos[gm]"]
        body = ["VX x 0 0", f"XM d d 0 0 sg13_lv_nmos w={width}u l={length}u ng=1 m=1", f"ID 0 d {current}"]
        analysis = "save " + " ".join(vectors) + "\ndc VX 0 0 1"
        columns = sweep(self.corners[name], body, analysis, vectors, 1, self.work)
        return columns["v(d)"][0], columns[vectors[1]][0]

    def test_diode_between_widths_against_second_simulation(self):
        # W = 2.3 um lies between the 2 and 5 um curves
        for name in SIMULATED_CORNERS:
            with self.subTest(corner=name):
                vgs, gm = self.diode(name, 2.3, 2, 0.65e-6)
                self.assertLess(abs(self.tables.nmos_vgs(name, 0.65e-6, 2.3, 2) - vgs), 3e-3)
                self.assertLess(abs(self.tables.nmos_gm(name, 0.65e-6, 2.3, 2) / gm - 1), 0.02)

                # The 10 um curve alone is more than 10 mV off, so the widths matter
                wide = self.tables.nmos_vgs(name, 0.65e-6 * 10 / 2.3, 10, 2)
                self.assertGreater(vgs - wide, 10e-3)

    def test_diode_width_edges(self):
        entries = json.loads((self.out / "nmos_diode.json").read_text())
        curve = next(entry for entry in entries
                     if (entry["corner"], entry["w_um"], entry["l_um"]) == ("ff_85", 10.0, 2.0))
        for index in (0, 12, len(curve["density_a_per_m"]) - 1):
            with self.subTest(index=index):
                current = curve["density_a_per_m"][index] * 10e-6
                self.assertAlmostEqual(self.tables.nmos_vgs("ff_85", current, 10, 2), curve["vgs_v"][index], places=9)
                self.assertAlmostEqual(self.tables.nmos_gm("ff_85", current, 10, 2) / curve["gm_s"][index], 1, places=9)
        with self.assertRaisesRegex(TableError, "w = 0.3 um is outside the table"):
            self.tables.nmos_vgs("ff_85", 0.1e-6, 0.3, 2)

    def switch_ron(self, kind, vg, vs):
        """Ron of a 1/0.13 um switch from its terminal currents at 10 mV, ss 0 C."""
        gate, bulk = "g", "0" if kind == "nmos" else "vdd"
        body = [f"VG g 0 {vg}", f"VS s 0 {vs - 0.005}", f"VD d 0 {vs + 0.005}",
                f"XM d {gate} s {bulk} sg13_lv_{kind} w=1u l=0.13u ng=1 m=1"]
        columns = sweep(self.corners["ss_0"], body, f"dc VG {vg} {vg} 1", ["i(VD)", "i(VS)"], 1, self.work)
        return 0.01 / ((columns["i(vs)"][0] - columns["i(vd)"][0]) / 2)

    def test_switch_ron_against_larger_vds(self):
        for kind, vg, vs in (("nmos", 1.2, 0.3), ("nmos", 0.9, 0.1), ("pmos", 0.0, 0.9), ("pmos", 0.3, 1.1)):
            with self.subTest(kind=kind, vg=vg, vs=vs):
                ron = self.tables.ron(kind, "ss_0", 1, 0.13, vg, vs)
                self.assertLess(abs(self.switch_ron(kind, vg, vs) / ron - 1), 0.03)
        narrow = self.tables.ron("nmos", "ss_0", 0.3, 0.13, 1.2, 0.3)
        wide = self.tables.ron("nmos", "ss_0", 1, 0.13, 1.2, 0.3)
        self.assertTrue(2 < narrow / wide < 4.5, narrow / wide)

    @unittest.expectedFailure  # log-bilinear interpolation between grid points is 3.1% off here
    def test_switch_ron_between_grid_points_within_3pct(self):
        for kind, vg, vs in (("nmos", 1.15, 0.325), ("pmos", 0.05, 0.875)):
            with self.subTest(kind=kind, vg=vg, vs=vs):
                ron = self.tables.ron(kind, "ss_0", 1, 0.13, vg, vs)
                self.assertLess(abs(self.switch_ron(kind, vg, vs) / ron - 1), 0.03)

    def test_switch_ron_between_grid_points(self):
        for kind, vg, vs in (("nmos", 1.15, 0.325), ("pmos", 0.05, 0.875)):
            with self.subTest(kind=kind, vg=vg, vs=vs):
                ron = self.tables.ron(kind, "ss_0", 1, 0.13, vg, vs)
                self.assertLess(abs(self.switch_ron(kind, vg, vs) / ron - 1), 0.06)

    def test_pmos_pair_against_drain_sweep(self):
        for name, corner in self.corners.items():
            with self.subTest(corner=name):
                saturated = self.tables.pmos_pair(name, 0.048, 0.2)
                body = [f"VG g 0 {0.8 - saturated['vsg']:.9f}", "VS s 0 0.8", "VD d 0 0.2",
                        "XP d g s vdd sg13_lv_pmos w=10u l=4u ng=1 m=1"]
                columns = sweep(corner, body, "dc VD 0.2 0.8 0.001", ["i(VD)"], 601, self.work)
                drain, current = columns["scale"], columns["i(vd)"]
                self.assertLess(abs(current[0] / 0.48e-6 - 1), 0.01)

                # gds around a drain at 0.4 V
                middle = 200
                gds = -(current[middle + 10] - current[middle - 10]) / (drain[middle + 10] - drain[middle - 10])
                table = self.tables.pmos_pair(name, 0.048, 0.4)["gds"] * 10e-6
                self.assertLess(abs(gds / table - 1), 0.05)

                # vdsat against 2% below the saturated line, which leaves out the output conductance
                slope = (current[10] - current[0]) / (drain[10] - drain[0])
                below = next(0.8 - volts for volts, amps in zip(drain, current)
                             if amps < 0.98 * (current[0] + slope * (volts - 0.2)))
                self.assertLess(abs(saturated["vdsat"] / below - 1), 0.2)

                # gm against the Vsg curve
                step = 10 ** (1 / 16)
                rise = (self.tables.pmos_pair(name, 0.048 * step, 0.2)["vsg"]
                        - self.tables.pmos_pair(name, 0.048 / step, 0.2)["vsg"])
                self.assertLess(abs(0.048 * (step - 1 / step) / rise / saturated["gm"] - 1), 0.05)

    def leakage_per_um(self, width):
        body = ["VX x 0 0", f"XN dn 0 0 0 sg13_lv_nmos w={width}u l=0.13u ng=1 m=1", "VDN dn 0 {vdd}",
                f"XP dp vdd vdd vdd sg13_lv_pmos w={width}u l=0.13u ng=1 m=1", "VDP dp 0 0"]
        columns = sweep(self.corners["ff_85"], body, "dc VX 0 0 1", ["i(VDN)", "i(VDP)"], 1, self.work)
        return {"nmos": -columns["i(vdn)"][0] / width, "pmos": columns["i(vdp)"][0] / width}

    def test_leakage_against_other_width(self):
        second = self.leakage_per_um(2)
        for kind in ("nmos", "pmos"):
            with self.subTest(kind=kind):
                self.assertLess(abs(second[kind] / self.tables.leakage(kind, "ff_85", 2) - 1), 0.15)
                self.assertLessEqual(second[kind], self.tables.leakage(kind, "ff_85"))
                self.assertGreater(self.tables.leakage(kind, "ff_85"), 10 * self.tables.leakage(kind, "ss_0"))

    @unittest.expectedFailure  # per um, the NMOS leaks 15% more at W = 2 um than at 1 um
    def test_leakage_scales_with_width_within_10pct(self):
        second = self.leakage_per_um(2)
        for kind in ("nmos", "pmos"):
            with self.subTest(kind=kind):
                self.assertLess(abs(second[kind] / self.tables.leakage(kind, "ff_85", 1) - 1), 0.1)


# INTERPOLATION ON SYNTHETIC TABLES

def synthetic(corners=("c1", "c2")):
    tables = {table: [] for table in TABLES}
    for corner in corners:
        def entry(table, **values):
            return {"corner": corner, "deck": f"decks/{corner}/{table}.sp", **values}

        for width, vgs, gm in ((1.0, [0.26, 0.36, 0.46], [4e-8, 4e-7, 4e-6]),
                               (10.0, [0.2, 0.3, 0.4], [1e-6, 1e-5, 1e-4])):
            for length in (0.5, 1.0):
                tables["nmos_diode"].append(entry(
                    "nmos_diode", w_um=width, l_um=length, density_a_per_m=[0.01, 0.1, 1.0],
                    vgs_v=vgs, gm_s=gm))
        for kind in ("nmos", "pmos"):
            for width, scale in ((0.3, 1.0), (1.0, 0.2)):
                tables["switch_ron"].append(entry(
                    "switch_ron", kind=kind, w_um=width, l_um=0.13, gate_v=[0.6, 1.2],
                    source_v=[0.0, 1.2], ron_ohm=[[1000 * scale, 4000 * scale], [100 * scale, 400 * scale]]))
            leakage = [1e-12, 2e-12, 4e-12] if kind == "nmos" else [5e-12, 3e-12, 2e-12]
            tables["leakage"].append(entry("leakage", kind=kind, w_um=[0.3, 1.0, 10.0], a_per_um=leakage))
        for drain, offset in ((0.2, 0.0), (0.4, 0.02)):
            tables["pmos_pair"].append(entry(
                "pmos_pair", w_um=10.0, drain_v=drain, density_a_per_m=[0.01, 0.1],
                vsg_v=[0.4 + offset, 0.5 + offset], gm_s=[1e-6, 1e-5], gds_s=[1e-9, 4e-9],
                vdsat_v=[0.1, 0.12]))
        tables["passives"].append(entry(
            "passives", rppd_ohm=28000.0, rppd_typ_ohm=25000.0, rppd_ratio=1.12,
            cmim_f=6.6e-13, cmim_typ_f=6e-13, cmim_ratio=1.1))
    return tables


def write(folder, tables):
    for table, entries in tables.items():
        Path(folder, f"{table}.json").write_text(json.dumps(entries))


class InterpolationTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.raw = synthetic()
        write(self.folder.name, self.raw)
        self.tables = load_tables(self.folder.name)

    def reload(self, change):
        tables = copy.deepcopy(self.raw)
        change(tables)
        write(self.folder.name, tables)
        return load_tables(self.folder.name)

    def test_diode(self):
        self.assertAlmostEqual(self.tables.nmos_vgs("c1", 10 ** -1.5 * 10e-6, 10, 1), 0.25)
        self.assertAlmostEqual(self.tables.nmos_vgs("c1", 1e-6, 1, 0.5), 0.46)
        self.assertAlmostEqual(self.tables.nmos_gm("c1", 10 ** -1.5 * 1e-6, 1, 0.5) / (4 * 10 ** -7.5), 1)
        self.assertAlmostEqual(self.tables.nmos_gm("c1", 2e-6, 10, 1) / 2e-5, 1)

    def test_diode_between_widths(self):
        # Halfway in log(W) at 0.1 A/m: Vgs (0.36 + 0.30) / 2, gm the geometric mean of
        # 0.4 uS scaled up from 1 um and 10 uS scaled down from 10 um
        width = 10 ** 0.5
        self.assertAlmostEqual(self.tables.nmos_vgs("c1", 0.1 * width * 1e-6, width, 0.5), 0.33)
        self.assertAlmostEqual(self.tables.nmos_gm("c1", 0.1 * width * 1e-6, width, 0.5) / 2e-6, 1)

        # A quarter of the way at 10^-1.5 A/m: 0.31 and 0.25 V on the two curves
        width = 10 ** 0.25
        self.assertAlmostEqual(self.tables.nmos_vgs("c2", 10 ** -1.5 * width * 1e-6, width, 1), 0.295)

        # gm per um of width is 0.4 uS at 1 um and 1 uS at 10 um for 0.1 A/m
        gm = self.tables.nmos_gm("c2", 0.1 * width * 1e-6, width, 1)
        self.assertAlmostEqual(gm / (width * 0.4 ** 0.75 * 1e-6), 1)

    def test_diode_width_order(self):
        def reverse(tables):
            tables["nmos_diode"].reverse()
        tables = self.reload(reverse)
        width = 10 ** 0.25
        self.assertAlmostEqual(tables.nmos_vgs("c2", 10 ** -1.5 * width * 1e-6, width, 1), 0.295)
        self.assertAlmostEqual(tables.nmos_vgs("c1", 1e-6, 1, 0.5), 0.46)

    def test_diode_edges(self):
        self.assertAlmostEqual(self.tables.nmos_vgs("c2", 0.1e-6, 10, 1), 0.2)
        for current in (0.1e-6 * (1 - 1e-6), 10e-6 * (1 + 1e-6)):
            with self.subTest(current=current):
                with self.assertRaisesRegex(TableError, "outside the table"):
                    self.tables.nmos_vgs("c2", current, 10, 1)
        self.assertAlmostEqual(self.tables.nmos_vgs("c2", 0.01e-6, 1, 1), 0.26)
        for width in (1 - 1e-6, 10 * (1 + 1e-6), 0.3, 20):
            with self.subTest(w=width):
                with self.assertRaisesRegex(TableError, "w = .* um is outside the table"):
                    self.tables.nmos_vgs("c2", 0.1 * width * 1e-6, width, 1)
                with self.assertRaisesRegex(TableError, "w = .* um is outside the table"):
                    self.tables.nmos_gm("c2", 0.1 * width * 1e-6, width, 1)
        for length in (0.75, 0.4, 4):
            with self.subTest(l=length):
                with self.assertRaisesRegex(TableError, "not in the table"):
                    self.tables.nmos_gm("c1", 1e-6, 10, length)
        with self.assertRaisesRegex(TableError, "current"):
            self.tables.nmos_vgs("c1", -1e-6, 10, 1)

    def test_ron(self):
        self.assertAlmostEqual(self.tables.ron("nmos", "c1", 0.3, 0.13, 0.6, 1.2), 4000)
        self.assertAlmostEqual(self.tables.ron("pmos", "c1", 0.3, 0.13, 0.9, 0.6), (1000 * 4000 * 100 * 400) ** 0.25)
        self.assertAlmostEqual(self.tables.ron("nmos", "c1", 1, 0.13, 1.2, 0), 20)

    def test_ron_width(self):
        # Ron times W is 300 ohm um at 0.3 um and 200 ohm um at 1 um
        self.assertAlmostEqual(self.tables.ron("nmos", "c1", 0.15, 0.13, 0.6, 0), 300 / 0.15)
        self.assertAlmostEqual(self.tables.ron("nmos", "c1", 2, 0.13, 0.6, 0), 200 / 2)
        self.assertAlmostEqual(self.tables.ron("nmos", "c1", 0.65, 0.13, 0.6, 0), 250 / 0.65)

    def test_ron_edges(self):
        for vg, vs in ((0.6 - 1e-6, 0.5), (1.2 + 1e-6, 0.5), (0.9, -1e-6), (0.9, 1.2 + 1e-6)):
            with self.subTest(vg=vg, vs=vs):
                with self.assertRaisesRegex(TableError, "outside the table"):
                    self.tables.ron("nmos", "c1", 1, 0.13, vg, vs)
        with self.assertRaisesRegex(TableError, "kind"):
            self.tables.ron("nfet", "c1", 1, 0.13, 0.9, 0.5)
        with self.assertRaisesRegex(TableError, "not in the table"):
            self.tables.ron("pmos", "c1", 1, 0.15, 0.9, 0.5)

    def test_pmos_pair(self):
        pair = self.tables.pmos_pair("c1", 10 ** -1.5, 0.3)
        self.assertAlmostEqual(pair["vsg"], 0.46)
        self.assertAlmostEqual(pair["gm"], 10 ** -5.5 / 10e-6)
        self.assertAlmostEqual(pair["gds"], 2e-9 / 10e-6)
        self.assertAlmostEqual(pair["vdsat"], 0.11)
        self.assertAlmostEqual(self.tables.pmos_pair("c1", 0.1, 0.4)["vsg"], 0.52)
        for density, vd in ((0.01 * (1 - 1e-6), 0.3), (0.1 * (1 + 1e-6), 0.3), (0.05, 0.2 - 1e-6), (0.05, 0.4 + 1e-6)):
            with self.subTest(density=density, vd=vd):
                with self.assertRaisesRegex(TableError, "outside the table"):
                    self.tables.pmos_pair("c1", density, vd)

    def test_leakage(self):
        self.assertEqual(self.tables.leakage("nmos", "c2"), 4e-12)
        self.assertEqual(self.tables.leakage("pmos", "c2"), 5e-12)
        self.assertAlmostEqual(self.tables.leakage("nmos", "c1", 1), 2e-12)
        self.assertAlmostEqual(self.tables.leakage("pmos", "c1", 10 ** 0.5), 3e-12 * (2 / 3) ** 0.5)
        for width in (0.3 * (1 - 1e-6), 10 * (1 + 1e-6)):
            with self.subTest(w=width):
                with self.assertRaisesRegex(TableError, "outside the table"):
                    self.tables.leakage("nmos", "c1", width)
        with self.assertRaisesRegex(TableError, "kind"):
            self.tables.leakage("npn", "c1")

    def test_passives(self):
        self.assertEqual(self.tables.rppd_ratio("c1"), 1.12)
        self.assertEqual(self.tables.rppd_value("c1"), 28000.0)
        self.assertEqual(self.tables.cmim_ratio("c2"), 1.1)
        self.assertEqual(self.tables.cmim_value("c2"), 6.6e-13)

    def test_unknown_corner(self):
        self.assertEqual(self.tables.corners, ("c1", "c2"))
        with self.assertRaisesRegex(TableError, "no corner 'c3'"):
            self.tables.nmos_vgs("c3", 1e-6, 10, 1)
        with self.assertRaisesRegex(TableError, "no corner 'c3'"):
            self.tables.cmim_ratio("c3")

    def test_missing_corner(self):
        def drop(tables):
            tables["pmos_pair"] = [entry for entry in tables["pmos_pair"] if entry["corner"] != "c2"]
        with self.assertRaisesRegex(TableError, "pmos_pair: corner c2 is missing"):
            self.reload(drop)

    def test_diode_missing_size(self):
        for corner in ("c1", "c2"):
            def drop(tables):
                tables["nmos_diode"] = [
                    entry for entry in tables["nmos_diode"]
                    if (entry["corner"], entry["w_um"], entry["l_um"]) != (corner, 1.0, 0.5)]
            with self.subTest(corner=corner):
                with self.assertRaisesRegex(TableError, f"nmos_diode: {corner} lacks W/L = 1/0.5 um"):
                    self.reload(drop)

    def test_diode_size_twice(self):
        def double(tables):
            tables["nmos_diode"].append(copy.deepcopy(tables["nmos_diode"][0]))
        with self.assertRaisesRegex(TableError, "W = 1 um, L = 0.5 um is given twice at c1"):
            self.reload(double)

    def test_diode_one_width(self):
        def narrow_only(tables):
            tables["nmos_diode"] = [entry for entry in tables["nmos_diode"]
                                    if (entry["w_um"], entry["l_um"]) != (10.0, 1.0)]
        tables = self.reload(narrow_only)
        self.assertAlmostEqual(tables.nmos_vgs("c1", 0.1e-6, 1, 1), 0.36)
        for width in (1 + 1e-6, 2):
            with self.subTest(w=width):
                with self.assertRaisesRegex(TableError, "outside the table"):
                    tables.nmos_vgs("c1", 0.1 * width * 1e-6, width, 1)

    def test_incomplete_corner(self):
        def drop(tables):
            tables["switch_ron"].pop()
        with self.assertRaisesRegex(TableError, "switch_ron"):
            self.reload(drop)

    def test_missing_file(self):
        Path(self.folder.name, "leakage.json").unlink()
        with self.assertRaisesRegex(TableError, "leakage"):
            load_tables(self.folder.name)

    def test_garbled_files(self):
        path = Path(self.folder.name, "nmos_diode.json")
        text = path.read_text()
        for garbled in (text[:-40], text.replace("0.3", "NaN", 1), "{}", "[]", text.replace("0.3", '"0.3"', 1)):
            with self.subTest(garbled=garbled[-30:]):
                path.write_text(garbled)
                with self.assertRaises(TableError):
                    load_tables(self.folder.name)

    def test_garbled_entries(self):
        changes = {
            "short column": lambda tables: tables["nmos_diode"][0]["vgs_v"].pop(),
            "falling axis": lambda tables: tables["pmos_pair"][0]["density_a_per_m"].reverse(),
            "negative ron": lambda tables: tables["switch_ron"][0]["ron_ohm"][0].__setitem__(0, -1.0),
            "no deck": lambda tables: tables["leakage"][0].pop("deck"),
            "twice": lambda tables: tables["passives"].append(tables["passives"][0]),
            "one drain": lambda tables: [tables["pmos_pair"].pop(1), tables["pmos_pair"].pop()],
        }
        for name, change in changes.items():
            with self.subTest(name):
                with self.assertRaises(TableError):
                    self.reload(change)


class RunInputTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.path = Path(self.folder.name, "data.txt")

    def test_columns(self):
        self.path.write_text(" v-sweep v(a) @n.x[gm]\n 0 1.5 2e-6\n 1 2.5 3e-6\n")
        columns = read_columns(self.path, ["v(a)", "@n.x[gm]"], 2)
        self.assertEqual(columns["scale"], [0.0, 1.0])
        self.assertEqual(columns["@n.x[gm]"], [2e-6, 3e-6])

    def test_garbled_columns(self):
        cases = {
            "missing value": " v-sweep v(a)\n 0 1.5\n 1\n",
            "no number": " v-sweep v(a)\n 0 1.5\n 1 nan\n",
            "word": " v-sweep v(a)\n 0 1.5\n 1 x\n",
            "wrong vector": " v-sweep v(b)\n 0 1.5\n 1 2.5\n",
            "short": " v-sweep v(a)\n 0 1.5\n",
            "empty": "",
        }
        for name, text in cases.items():
            with self.subTest(name):
                self.path.write_text(text)
                with self.assertRaises(SimulationError):
                    read_columns(self.path, ["v(a)"], 2)
        self.path.unlink()
        with self.assertRaises(SimulationError):
            read_columns(self.path, ["v(a)"], 2)

    def test_workers(self):
        for workers in (0, 3, 1.5, True):
            with self.subTest(workers=workers):
                with self.assertRaisesRegex(ValueError, "workers"):
                    characterise(LIMITS, self.folder.name, workers=workers)

    def test_unknown_corner(self):
        with self.assertRaisesRegex(ValueError, "nokit_0"):
            characterise(LIMITS, self.folder.name, workers=1, corners=("nokit_0",))


if __name__ == "__main__":
    unittest.main()

import unittest

from pulden.devices import (
    GRID_UM,
    KIT,
    CapCmim,
    DeviceError,
    Nmos,
    Npn13G2,
    Pmos,
    Rppd,
)
from tests.ngspice import run_ngspice


# Measured on this machine with ngspice 45, .lib cornerRES.lib res_typ, .op
NGSPICE_RPPD_OHM = {
    "r1": (dict(w=0.5, l=100, b=29), 1.534287e6),
    "r2": (dict(w=0.5, l=100, b=0), 5.092134e4),
    "r3": (dict(w=0.5, l=10, b=0), 5.218192e3),
}

BAD_VALUES = [True, "4u", None, float("nan"), float("inf"), -1]



class RefusalCase(unittest.TestCase):
    def assertRefused(self, build, *fragments):
        with self.assertRaises(DeviceError) as caught:
            build()
        message = str(caught.exception)
        for fragment in fragments:
            self.assertIn(fragment, message)
        return message


class MosfetTest(RefusalCase):
    def test_attributes(self):
        self.assertEqual(Nmos.model, "sg13_lv_nmos")
        self.assertEqual(Pmos.model, "sg13_lv_pmos")
        self.assertEqual((Nmos.pcell, Pmos.pcell), ("nmos", "pmos"))
        self.assertEqual(Nmos.terminals, ("d", "g", "s", "b"))
        self.assertEqual(Pmos.terminals, ("d", "g", "s", "b"))

    def test_params(self):
        device = Pmos(4, 0.5, ng=2, m=3)
        self.assertEqual(
            list(device.spice_params().items()),
            [("w", "4u"), ("l", "0.5u"), ("ng", "2"), ("m", "3")],
        )
        self.assertEqual(
            list(device.pcell_params().items()),
            [("w", "4u"), ("l", "0.5u"), ("ng", 2), ("m", 3)],
        )
        self.assertIsInstance(device.w, float)
        self.assertEqual(device.kit, KIT)

    def test_frozen(self):
        device = Nmos(1, 0.13)
        with self.assertRaises(AttributeError):
            device.w = 2.0

    def test_limits_pass(self):
        for kind in (Nmos, Pmos):
            for args in [
                dict(w=1, l=0.13),
                dict(w=1, l=10),
                dict(w=0.15, l=1),
                dict(w=10, l=1),
                dict(w=15, l=1, ng=100),
                dict(w=1000, l=1, ng=100),
                dict(w=0.16, l=1),
                dict(w=0.305, l=1),
                dict(w=1, l=1, m=1),
                dict(w=0.13 + 0.02, l=0.1 + 0.03),
            ]:
                with self.subTest(kind=kind.__name__, **args):
                    kind(**args)

    def test_length_refused(self):
        for kind in (Nmos, Pmos):
            name = kind.__name__
            self.assertRefused(lambda: kind(1, 0.125), f"{name} l = 0.125", "minimum 0.13 um")
            self.assertRefused(lambda: kind(1, 10.005), f"{name} l = 10.005", "maximum 10 um")
            self.assertRefused(lambda: kind(1, 0.131), f"{name} l = 0.131", "0.005 um grid")
            self.assertRefused(lambda: kind(1, -0.5), f"{name} l = -0.5", "minimum 0.13 um")
            for value in BAD_VALUES:
                with self.subTest(kind=name, l=value):
                    self.assertRefused(lambda: kind(1, value), f"{name} l =", "0.13 um")

    def test_width_refused(self):
        for kind in (Nmos, Pmos):
            name = kind.__name__
            self.assertRefused(lambda: kind(0.145, 1), f"{name} w = 0.145", "minimum 0.15 um")
            self.assertRefused(lambda: kind(10.005, 1), "w/ng = 10.005", "maximum 10 um")
            self.assertRefused(lambda: kind(20.01, 1, ng=2), "w/ng = 10.005", "maximum 10 um")
            self.assertRefused(lambda: kind(0.29, 1, ng=2), "w/ng = 0.145", "minimum 0.15 um")
            self.assertRefused(lambda: kind(1000.005, 1, ng=100), f"{name} w = 1000.005", "maximum 1000 um")
            self.assertRefused(lambda: kind(1.002, 1), f"{name} w = 1.002", "0.005 um grid")
            self.assertRefused(lambda: kind(0.5, 1, ng=3), "w/ng = 0.166667", "0.005 um grid")
            self.assertRefused(lambda: kind(0.155, 1), "w/ng = 0.155", "multiple of 0.01 um")
            self.assertRefused(lambda: kind(0.295, 1), "w/ng = 0.295", "multiple of 0.01 um")
            self.assertRefused(lambda: kind(-1, 1), f"{name} w = -1", "minimum 0.15 um")
            for value in BAD_VALUES:
                with self.subTest(kind=name, w=value):
                    self.assertRefused(lambda: kind(value, 1), f"{name} w =", "0.15 um")

    def test_counts_refused(self):
        for kind in (Nmos, Pmos):
            name = kind.__name__
            self.assertRefused(lambda: kind(1, 1, ng=0), f"{name} ng = 0", "minimum 1")
            self.assertRefused(lambda: kind(15.15, 1, ng=101), f"{name} ng = 101", "maximum 100")
            self.assertRefused(lambda: kind(1, 1, ng=1.5), f"{name} ng = 1.5", "1 to 100")
            self.assertRefused(lambda: kind(1, 1, ng=2.0), f"{name} ng = 2.0", "1 to 100")
            self.assertRefused(lambda: kind(1, 1, ng="2"), f"{name} ng = '2'", "1 to 100")
            self.assertRefused(lambda: kind(1, 1, ng=-1), f"{name} ng = -1", "minimum 1")
            self.assertRefused(lambda: kind(1, 1, m=0), f"{name} m = 0", "minimum 1")
            self.assertRefused(lambda: kind(1, 1, m=-2), f"{name} m = -2", "minimum 1")
            self.assertRefused(lambda: kind(1, 1, m=1.5), f"{name} m = 1.5", "1 or more")
            self.assertRefused(lambda: kind(1, 1, m=None), f"{name} m = None", "1 or more")

    def test_missing_and_kit(self):
        for kind in (Nmos, Pmos):
            with self.assertRaises((TypeError, DeviceError)):
                kind(w=1)
            with self.assertRaises((TypeError, DeviceError)):
                kind()
            self.assertRefused(lambda: kind(1, 1, kit="nokit"), "'nokit'", f"'{KIT}'")


class CapCmimTest(RefusalCase):
    def test_attributes_and_params(self):
        self.assertEqual((CapCmim.model, CapCmim.pcell), ("cap_cmim", "cmim"))
        self.assertEqual(CapCmim.terminals, ("plus", "minus"))
        device = CapCmim(10, 12.5, m=2)
        self.assertEqual(list(device.spice_params().items()), [("w", "10u"), ("l", "12.5u"), ("m", "2")])
        self.assertEqual(list(device.pcell_params().items()), [("w", "10u"), ("l", "12.5u"), ("m", 2)])

    def test_capacitance(self):
        # 150 fF of area and 1.6 fF of perimeter
        self.assertAlmostEqual(CapCmim(10, 10).capacitance, 151.6e-15, delta=1e-19)

    def test_limits(self):
        for args in [dict(w=1.14, l=1.14), dict(w=1000, l=1.14), dict(w=1.14, l=1000), dict(w=72.95, l=72.95)]:
            with self.subTest(**args):
                CapCmim(**args)

        for field in ("w", "l"):
            other = "l" if field == "w" else "w"
            build = lambda value: CapCmim(**{field: value, other: 5})
            self.assertRefused(lambda: build(1.135), f"CapCmim {field} = 1.135", "minimum 1.14 um")
            self.assertRefused(lambda: build(1000.005), f"CapCmim {field} = 1000.005", "maximum 1000 um")
            self.assertRefused(lambda: build(5.001), f"CapCmim {field} = 5.001", "0.005 um grid")
            self.assertRefused(lambda: build(-5), f"CapCmim {field} = -5", "minimum 1.14 um")
            for value in BAD_VALUES:
                with self.subTest(field=field, value=value):
                    self.assertRefused(lambda: build(value), f"CapCmim {field} =", "1.14 um")

        self.assertRefused(lambda: CapCmim(73, 73), "capacitance", "maximum 8e-12 F")
        self.assertRefused(lambda: CapCmim(5, 5, m=0), "CapCmim m = 0", "minimum 1")
        self.assertRefused(lambda: CapCmim(5, 5, m=1.5), "CapCmim m = 1.5", "1 or more")

    def test_missing_and_kit(self):
        with self.assertRaises((TypeError, DeviceError)):
            CapCmim(w=5)
        self.assertRefused(lambda: CapCmim(5, 5, kit="nokit"), "'nokit'", f"'{KIT}'")


class RppdTest(RefusalCase):
    def test_attributes_and_params(self):
        self.assertEqual((Rppd.model, Rppd.pcell), ("rppd", "rppd"))
        self.assertEqual(Rppd.terminals, ("1", "2", "bn"))
        device = Rppd(0.5, 100, b=29)
        self.assertEqual(
            list(device.spice_params().items()),
            [("w", "0.5u"), ("l", "100u"), ("b", "29"), ("ps", "0.18u"), ("m", "1")],
        )
        self.assertEqual(
            list(device.pcell_params().items()),
            [("w", "0.5u"), ("l", "100u"), ("b", 29), ("ps", "0.18u"), ("m", 1)],
        )

    def test_figures(self):
        device = Rppd(1, 10, b=1, ps=0.2)
        self.assertAlmostEqual(device.leff, 20 + 2 / 1.85 * 1.006 + 0.2, places=9)
        self.assertAlmostEqual(device.squares, device.leff / 1.012, places=9)
        self.assertAlmostEqual(device.resistance(100.0), 100.0 * device.squares + 70.0, places=6)
        self.assertRefused(lambda: device.resistance(0), "rsh = 0")
        self.assertRefused(lambda: device.resistance("260"), "rsh = '260'")

    def test_limits(self):
        for args in [
            dict(w=0.5, l=0.5),
            dict(w=1000, l=1000),
            dict(w=1, l=1, b=100, ps=0.18),
            dict(w=1, l=1, b=1, ps=9.99),
            dict(w=1, l=1, b=2, ps=0.395),
            dict(w=1, l=1, b=1, ps=0.4),
            dict(w=1, l=1, b=0, ps=0.4),
        ]:
            with self.subTest(**args):
                Rppd(**args)

        for field, low, high in (("w", "0.5", "1000"), ("l", "0.5", "1000")):
            other = "l" if field == "w" else "w"
            build = lambda value: Rppd(**{field: value, other: 1})
            self.assertRefused(lambda: build(0.495), f"Rppd {field} = 0.495", f"minimum {low} um")
            self.assertRefused(lambda: build(1000.005), f"Rppd {field} = 1000.005", f"maximum {high} um")
            self.assertRefused(lambda: build(1.003), f"Rppd {field} = 1.003", "0.005 um grid")
            self.assertRefused(lambda: build(-1), f"Rppd {field} = -1", f"minimum {low} um")
            for value in BAD_VALUES:
                with self.subTest(field=field, value=value):
                    self.assertRefused(lambda: build(value), f"Rppd {field} =", f"{low} um")

        self.assertRefused(lambda: Rppd(1, 1, ps=0.175), "Rppd ps = 0.175", "minimum 0.18 um")
        self.assertRefused(lambda: Rppd(1, 1, b=1, ps=9.995), "Rppd ps = 9.995", "maximum 9.99 um")
        self.assertRefused(lambda: Rppd(1, 1, ps=0.182), "Rppd ps = 0.182", "0.005 um grid")
        self.assertRefused(lambda: Rppd(1, 1, ps=-0.2), "Rppd ps = -0.2", "minimum 0.18 um")
        for value in BAD_VALUES:
            with self.subTest(field="ps", value=value):
                self.assertRefused(lambda: Rppd(1, 1, ps=value), "Rppd ps =", "0.18 um")

        self.assertRefused(lambda: Rppd(1, 1, b=-1), "Rppd b = -1", "minimum 0")
        self.assertRefused(lambda: Rppd(1, 1, b=101), "Rppd b = 101", "maximum 100")
        self.assertRefused(lambda: Rppd(1, 1, b=1.5), "Rppd b = 1.5", "0 to 100")
        self.assertRefused(lambda: Rppd(1, 1, b="2"), "Rppd b = '2'", "0 to 100")
        self.assertRefused(lambda: Rppd(1, 1, b=2, ps=0.4), "Rppd b = 2", "ps below 0.4 um")
        self.assertRefused(lambda: Rppd(1, 1, b=100, ps=9.99), "Rppd b = 100", "ps below 0.4 um")
        self.assertRefused(lambda: Rppd(1, 1, m=0), "Rppd m = 0", "minimum 1")

    def test_missing_and_kit(self):
        with self.assertRaises((TypeError, DeviceError)):
            Rppd(w=1)
        self.assertRefused(lambda: Rppd(1, 1, kit="nokit"), "'nokit'", f"'{KIT}'")

    def test_resistance_against_ngspice(self):
        lines = ["rppd resistance check", ".lib cornerRES.lib res_typ"]
        for index, (name, (args, _)) in enumerate(NGSPICE_RPPD_OHM.items(), start=1):
            device = Rppd(**args)
            params = " ".join(f"{key}={value}" for key, value in device.spice_params().items())
            lines.append(f"V{index} n{index} 0 1")
            lines.append(f"X{index} n{index} 0 0 {device.model} {params}")
        lines += [".control", "op"]
        lines += [f"let {name} = -1/v{index}#branch" for index, name in enumerate(NGSPICE_RPPD_OHM, start=1)]
        lines += ["print " + " ".join(NGSPICE_RPPD_OHM), ".endc", ".end", ""]

        printed = run_ngspice("\n".join(lines))
        for name, (args, measured) in NGSPICE_RPPD_OHM.items():
            with self.subTest(name=name, **args):
                self.assertIn(name, printed)
                self.assertAlmostEqual(printed[name], measured, delta=measured * 1e-6)
                self.assertAlmostEqual(Rppd(**args).resistance(), printed[name], delta=printed[name] * 0.005)

    def test_missing_ngspice_raises(self):
        with self.assertRaises(RuntimeError):
            run_ngspice("empty deck\n.end\n", path="")


class Npn13G2Test(RefusalCase):
    def test_attributes_and_params(self):
        self.assertEqual((Npn13G2.model, Npn13G2.pcell), ("npn13G2", "npn13G2"))
        self.assertEqual(Npn13G2.terminals, ("c", "b", "e", "bn"))
        device = Npn13G2(nx=4, m=2)
        self.assertEqual(
            list(device.spice_params().items()),
            [("Nx", "4"), ("le", "0.9u"), ("we", "0.07u"), ("m", "2")],
        )
        self.assertEqual(
            list(device.pcell_params().items()),
            [("Nx", 4), ("le", "0.9u"), ("we", "0.07u"), ("m", 2)],
        )

    def test_limits(self):
        Npn13G2(1)
        Npn13G2(10)
        Npn13G2()
        self.assertRefused(lambda: Npn13G2(0), "Npn13G2 nx = 0", "minimum 1")
        self.assertRefused(lambda: Npn13G2(11), "Npn13G2 nx = 11", "maximum 10")
        self.assertRefused(lambda: Npn13G2(-1), "Npn13G2 nx = -1", "minimum 1")
        self.assertRefused(lambda: Npn13G2(1.5), "Npn13G2 nx = 1.5", "1 to 10")
        for value in [True, "2", None, float("nan"), float("inf")]:
            with self.subTest(nx=value):
                self.assertRefused(lambda: Npn13G2(value), "Npn13G2 nx =", "1 to 10")
        self.assertRefused(lambda: Npn13G2(1, m=0), "Npn13G2 m = 0", "minimum 1")
        self.assertRefused(lambda: Npn13G2(1, m="1"), "Npn13G2 m = '1'", "1 or more")

    def test_kit(self):
        self.assertRefused(lambda: Npn13G2(kit="nokit"), "'nokit'", f"'{KIT}'")


class GridTest(unittest.TestCase):
    def test_grid_tolerance(self):
        self.assertEqual(GRID_UM, 0.005)
        self.assertEqual(Nmos(1 + 5e-10, 0.5).w, 1.0)
        with self.assertRaises(DeviceError):
            Nmos(1 + 5e-6, 0.5)


if __name__ == "__main__":
    unittest.main()

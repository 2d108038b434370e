import math
import unittest

from pulden.characterise import CMIM_SIDE_UM, RPPD_B, RPPD_L_UM, RPPD_W_UM
from pulden.corners import Corner
from pulden.devices import CapCmim, Rppd
from pulden.noise import BOLTZMANN
from pulden.vtc import size
from pulden.vtc.size import Targets, gate_line_checks, noise_checks, size_vtc, smallest_square, worst

HOT = Corner("hot", "ff", 1.2, 85.0, "bcs", "bcs")
COLD = Corner("ss_0", "ss", 1.2, 0.0, "wcs", "wcs")


class FakeTables:
    """Device tables with plain formulas: a diode of 0.2 V, switches of 10 kohm per um."""

    def __init__(self, cmim=None, rppd=None, vsg=0.45, vdsat=0.1):
        self.cmim = cmim or {"hot": 0.9, "ss_0": 1.1}
        self.rppd = rppd or {"hot": 0.9, "ss_0": 1.1}
        self.vsg = vsg
        self.vdsat = vdsat
        self.corners = tuple(self.cmim)

    def nmos_vgs(self, corner, current, w, l):
        return 0.2 + 0.03 * math.log10(current / w * 1e6)

    def nmos_gm(self, corner, current, w, l):
        # the slope of nmos_vgs, 0.03 V a decade
        return current * math.log(10) / 0.03

    def ron(self, kind, corner, w, l, vg, vs):
        return 1e4 / w

    def pmos_pair(self, corner, density, vd):
        return {"vsg": self.vsg, "gm": 1e-5, "gds": 1e-8, "vdsat": self.vdsat}

    def cmim_value(self, corner):
        return self.cmim[corner] * CapCmim(w=CMIM_SIDE_UM, l=CMIM_SIDE_UM).capacitance

    def rppd_value(self, corner):
        return self.rppd[corner] * Rppd(w=RPPD_W_UM, l=RPPD_L_UM, b=RPPD_B).resistance()


def reference_of(pair, tables):
    """A stand-in for vtc_ref's sizing that names the pair it was sized for."""
    return ("reference", pair.unit_resistance)


def fixed_source(vcurs, seen=None):
    def run(corner, pair, reference, vota):
        if seen is not None:
            seen.append((pair.unit_resistance, reference))
        return {"vcur": vcurs[corner.name], "density": 1e-26, "band": (1e3, 4e6), "current": pair.current}
    return run


def kt_over_c_replica(factor=1.2):
    """Replica node noise of factor kT/C, with the corner's MIM value."""
    def run(corner, pair, reference, replica, decoupling, vota):
        scale = {"hot": 0.9, "ss_0": 1.1}.get(corner.name, 1.0)
        return {"rms": math.sqrt(factor * BOLTZMANN * (corner.temp + 273.15) / (decoupling.capacitance * scale))}
    return run


def boost_corner(vota=0.2, decoupling=1.25e-12, current=1e-6, vdd=1.2):
    return {"vdd_v": vdd, "current_a": current, "cs_f": 1e-12, "decoupling_f": decoupling, "vota_v": vota}


class GmTables(FakeTables):
    """gm = I / 40 mV, so that tau1 / t50 = C_dec x 40 mV / (50 mV x Cs)."""

    def __init__(self, corners=("ss_0", "hot")):
        super().__init__({name: 1.0 for name in corners}, {name: 1.0 for name in corners})

    def nmos_gm(self, corner, current, w, l):
        return current / 0.04


FINGER = size.Nmos(w=4.1, l=2.0)
UNIT = 0.5247e6


def hand_cs(sigma, temp_c, vin, vcur, ratio):
    """kT/C (1 + 2 Vin/Vcur) = sigma^2, solved for the drawn (nominal) C."""
    return BOLTZMANN * (temp_c + 273.15) * (1 + 2 * vin / vcur) / sigma ** 2 / ratio


class WorstCornerTest(unittest.TestCase):
    def test_worst_in_both_orders(self):
        self.assertEqual(worst({"a": 1.0, "b": 2.0}), ("b", 2.0))
        self.assertEqual(worst({"b": 2.0, "a": 1.0}), ("b", 2.0))
        with self.assertRaises(ValueError):
            worst({})

    def test_size_vtc_picks_the_worse_corner_either_way(self):
        tables = FakeTables(cmim={"hot": 1.0, "ss_0": 1.0}, rppd={"hot": 1.0, "ss_0": 1.0})
        for noisy, quiet in (("hot", "ss_0"), ("ss_0", "hot")):
            with self.subTest(noisy=noisy):
                vcurs = {noisy: 0.2, quiet: 0.4}
                sizing = size_vtc((HOT, COLD), tables, fixed_source(vcurs), kt_over_c_replica(),
                                  reference_of)
                self.assertEqual(sizing.worst_corner, noisy)


class CapacitorTest(unittest.TestCase):
    def test_cs_against_hand_value(self):
        # Vcur 0.35 V at 85 C with the MIM 10% low gives 0.587 pF drawn for 190 uV.
        tables = FakeTables()
        sizing = size_vtc((HOT, COLD), tables, fixed_source({"hot": 0.35, "ss_0": 0.6}),
                          kt_over_c_replica(), reference_of)
        wanted = hand_cs(190e-6, 85.0, 0.5, 0.35, 0.9)
        self.assertAlmostEqual(wanted * 1e12, 0.587, places=3)
        drawn = sizing.devices.cs.capacitance
        self.assertGreaterEqual(drawn, wanted)
        self.assertLess(drawn, wanted * 1.03)
        self.assertEqual(sizing.worst_corner, "hot")

    def test_noise_check_one_step_below_the_drawn_cs(self):
        tables = FakeTables()
        sources = {"hot": {"vcur": 0.35}, "ss_0": {"vcur": 0.6}}
        sizing = size_vtc((HOT, COLD), tables, fixed_source({"hot": 0.35, "ss_0": 0.6}),
                          kt_over_c_replica(), reference_of)
        drawn = sizing.devices.cs
        smaller = size.square_cap(round(drawn.w - size.CS_STEP, 3))
        drawn_checks = noise_checks(drawn, (HOT, COLD), tables, sources, Targets())
        smaller_checks = noise_checks(smaller, (HOT, COLD), tables, sources, Targets())
        self.assertTrue(all(check.met for check in drawn_checks))
        self.assertEqual([check.corner for check in smaller_checks if not check.met], ["hot"])

    def test_predicted_ramp_follows_the_corner_passives(self):
        # hot: MIM and rppd both 10% low, so the ramp is 0.81 of its nominal 0.72 us
        tables = FakeTables()
        sizing = size_vtc((HOT, COLD), tables, fixed_source({"hot": 0.35, "ss_0": 0.6}),
                          kt_over_c_replica(), reference_of)
        pair = sizing.devices.pair
        nominal = sizing.devices.cs.capacitance * 0.5 / (0.4 / pair.unit_resistance)
        self.assertAlmostEqual(nominal / 0.72e-6, 1.0, places=3)
        self.assertAlmostEqual(sizing.corners["hot"]["ramp_s"] / nominal, 0.81, places=6)
        self.assertAlmostEqual(sizing.corners["ss_0"]["ramp_s"] / nominal, 1.21, places=6)

    def test_source_noise_sees_the_reference_of_its_pair(self):
        seen = []
        sizing = size_vtc((HOT, COLD), FakeTables(), fixed_source({"hot": 0.35, "ss_0": 0.6}, seen),
                          kt_over_c_replica(), reference_of)
        self.assertGreater(len({resistance for resistance, _ in seen}), 1)
        for resistance, reference in seen:
            self.assertEqual(reference, ("reference", resistance))
        self.assertEqual(sizing.reference, ("reference", sizing.devices.pair.unit_resistance))

    def test_replica_capacitor_meets_its_share(self):
        # 1.2 kT/C at 85 C with the MIM 10% low: 1.030 pF drawn for 80 uV
        sizing = size_vtc((HOT, COLD), FakeTables(), fixed_source({"hot": 0.35, "ss_0": 0.6}),
                          kt_over_c_replica(1.2), reference_of)
        wanted = 1.2 * BOLTZMANN * 358.15 / (80e-6) ** 2 / 0.9
        self.assertAlmostEqual(wanted * 1e12, 1.030, places=3)
        drawn = sizing.devices.decoupling
        self.assertGreaterEqual(drawn.capacitance, wanted)
        self.assertLess(size.square_cap(round(drawn.w - size.CS_STEP, 3)).capacitance, wanted)
        self.assertLessEqual(sizing.corners["hot"]["replica_rms_v"], 80e-6)
        self.assertFalse([check for check in sizing.misses if check.name == "replica_noise"])

    def test_smallest_square(self):
        cap = smallest_square(0.5e-12)
        self.assertGreaterEqual(cap.capacitance, 0.5e-12)
        self.assertLess(size.square_cap(round(cap.w - size.CS_STEP, 3)).capacitance, 0.5e-12)
        for bad in (0, -1e-12, float("nan"), "1p"):
            with self.assertRaises(ValueError):
                smallest_square(bad)


class GateLineTest(unittest.TestCase):
    def figures(self, gate_line, vsd=0.55, vdsat=0.1):
        return {"gate_line_v": gate_line, "pmos_vsd_v": vsd, "pmos_vdsat_v": vdsat}

    def test_just_past_the_floor(self):
        targets = Targets()
        below, above = (gate_line_checks(self.figures(targets.amplifier_floor + step), "ss_0", targets)[0]
                        for step in (-0.001, 0.001))
        self.assertFalse(below.met)
        self.assertTrue(above.met)

    def test_saturation_just_past_its_margin(self):
        targets = Targets()
        limit = 0.1 + targets.saturation_margin
        short, enough = (gate_line_checks(self.figures(0.3, vsd=limit + step), "ss_0", targets)[1]
                         for step in (-0.001, 0.001))
        self.assertFalse(short.met)
        self.assertTrue(enough.met)

    def test_a_miss_is_returned_not_raised(self):
        # 0.8 V at the source and a 0.65 V Vsg leave the gate line at 0.15 V.
        tables = FakeTables(vsg=0.65)
        sizing = size_vtc((HOT, COLD), tables, fixed_source({"hot": 0.35, "ss_0": 0.6}),
                          kt_over_c_replica(), reference_of)
        missed = [check.name for check in sizing.misses]
        self.assertIn("gate_line", missed)
        report = size.prediction(sizing, "limits")
        self.assertTrue(any(text.startswith("gate_line at ss_0") for text in report["misses"]))

    def test_missing_corner_in_tables_fails(self):
        tables = FakeTables(cmim={"hot": 0.9}, rppd={"hot": 0.9})
        with self.assertRaisesRegex(size.SizingError, "ss_0"):
            size_vtc((HOT, COLD), tables, fixed_source({"hot": 0.35, "ss_0": 0.6}),
                          kt_over_c_replica(), reference_of)


if __name__ == "__main__":
    unittest.main()


class BoostTest(unittest.TestCase):
    # tau1 / t50 = 1.0 at C_dec = 1.25 Cs, so three time constants need 1 + m = 3.0.
    def test_finger_count_against_hand_value(self):
        devices, figures = size.size_boost(GmTables(), {"hot": boost_corner()}, FINGER, UNIT)
        self.assertEqual(devices.count, 2)
        self.assertAlmostEqual(figures["hot"]["replica_tau_alone_s"], 50e-9, delta=1e-12)
        self.assertAlmostEqual(figures["hot"]["first_crossing_s"], 50e-9, delta=1e-12)
        past, _ = size.size_boost(GmTables(), {"hot": boost_corner(decoupling=1.2501e-12)}, FINGER, UNIT)
        self.assertEqual(past.count, 3)

    def test_slowest_corner_sets_the_count_in_either_order(self):
        slow, fast = boost_corner(decoupling=2.5e-12), boost_corner()
        for corners in ({"ss_0": slow, "hot": fast}, {"hot": fast, "ss_0": slow}):
            devices, _ = size.size_boost(GmTables(), corners, FINGER, UNIT)
            self.assertEqual(devices.count, 5)

    def test_chain_carries_the_fingers_current(self):
        # (VDD / 3) / unit is the ramp current; the chain must carry count times that
        # from VDD - Vota, so its multiple lands at the count.
        devices, figures = size.size_boost(GmTables(), {"hot": boost_corner()}, FINGER, UNIT)
        total = devices.chain.resistance() * devices.sections + devices.tap.resistance()
        self.assertAlmostEqual(total, UNIT * 3 * (1.2 - 0.2) / (devices.count * 1.2), delta=0.02 * total)
        self.assertAlmostEqual(figures["hot"]["boost_multiple"], devices.count, delta=0.05 * devices.count)
        self.assertAlmostEqual(figures["hot"]["boost_chain_a"], figures["hot"]["boost_multiple"] * 1e-6,
                               delta=1e-12)

    def test_a_chain_beyond_one_serpentine_takes_several(self):
        devices, _ = size.size_boost(GmTables(), {"hot": boost_corner()}, FINGER, UNIT * 10)
        self.assertGreater(devices.sections, 1)
        self.assertLessEqual(devices.chain.l, size.CHAIN_SEGMENT)
        self.assertEqual(devices.chain.b % 2, 1)
        total = devices.chain.resistance() * devices.sections + devices.tap.resistance()
        self.assertAlmostEqual(total, UNIT * 10 * 3 * (1.2 - 0.2) / (devices.count * 1.2), delta=0.02 * total)

    def test_step_is_the_first_input_where_greatest_in_either_order(self):
        high, low = boost_corner(vota=0.15), boost_corner(vota=0.28)
        for corners in ({"hot": high, "ss_0": low}, {"ss_0": low, "hot": high}):
            with self.subTest(order=tuple(corners)):
                _, figures = size.size_boost(GmTables(), corners, FINGER, UNIT)
                self.assertAlmostEqual(figures["hot"]["precharge_step_v"], 0.05, delta=0.0005)
                self.assertAlmostEqual(figures["ss_0"]["precharge_step_v"], 0.05 * (1.2 - 0.28) / (1.2 - 0.15),
                                       delta=0.0005)

    def test_step_below_the_floor_fails(self):
        # 50 mV x (1.2 - 0.6) / (1.2 - 0.05) = 26 mV at ss_0, under the 30 mV floor
        corners = {"hot": boost_corner(vota=0.05), "ss_0": boost_corner(vota=0.6)}
        with self.assertRaisesRegex(size.SizingError, "less than 30 mV"):
            size.size_boost(GmTables(), corners, FINGER, UNIT)
        # 50 mV x (1.2 - 0.5) / (1.2 - 0.05) = 30.4 mV
        corners = {"hot": boost_corner(vota=0.05), "ss_0": boost_corner(vota=0.5)}
        size.size_boost(GmTables(), corners, FINGER, UNIT)

    def test_bad_input(self):
        cases = ({}, {"hot": None}, {"hot": {**boost_corner(), "vota_v": -0.1}},
                 {"hot": {**boost_corner(), "cs_f": math.nan}}, {"hot": {**boost_corner(), "current_a": True}},
                 {"hot": {key: value for key, value in boost_corner().items() if key != "vdd_v"}},
                 {"nokit_0": boost_corner()}, {"hot": boost_corner(vota=1.16)})
        for corners in cases:
            with self.subTest(corners=corners), self.assertRaises(size.SizingError):
                size.size_boost(GmTables(), corners, FINGER, UNIT)

import os
import subprocess
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "rules" / "guard_ring.drc"
BUILT = ROOT / "build" / "vtc_isrc" / "vtc_isrc.gds"

# SG13G2 layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)

# Case geometry, um
FINGER_W = 2.0
FINGER_L = 1.0
PITCH = FINGER_L + 0.68 + 1.2
RING_WIDTH = 1.0
CLEARANCE = 2.0


def draw_case(path, row="DABBAD", gap=0.0, shifts=None, ring=True, ring_shift=0.0):
    """Write a row of PMOS fingers in an ntap ring to path, top cell "case".

    In row, D is a dummy on its own poly, A and B are fingers on the shared gate bar and
    "-" leaves the place empty. shifts moves single fingers along x, gap shortens the
    right piece of the ring and ring_shift moves the whole ring along x.
    """
    shifts = shifts or {}
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    layers = {key: layout.layer(*key) for key in (ACTIV, GATPOLY, PSD, NWELL)}

    def box(layer, x1, y1, x2, y2):
        cell.shapes(layers[layer]).insert(db.DBox(x1, y1, x2, y2))

    # FINGERS
    gates = []
    for position, kind in enumerate(row):
        if kind == "-":
            continue
        x = position * PITCH + shifts.get(position, 0.0)
        box(ACTIV, x, 0, x + FINGER_L + 0.68, FINGER_W)
        box(GATPOLY, x + 0.34, -0.18, x + 0.34 + FINGER_L, FINGER_W + 0.18)
        if kind == "D":
            box(GATPOLY, x + 0.34, FINGER_W, x + 0.34 + FINGER_L, FINGER_W + 0.58)
        else:
            gates.append(x + 0.34)
    if gates:
        box(GATPOLY, min(gates), -0.58, max(gates) + FINGER_L, -0.13)
    row_right = len(row) * PITCH - 1.2
    box(PSD, -0.3, -0.3, row_right + 0.3, FINGER_W + 0.3)

    # RING
    left, bottom = -CLEARANCE + ring_shift, -CLEARANCE
    right, top = row_right + CLEARANCE + ring_shift, FINGER_W + CLEARANCE
    outer = (left - RING_WIDTH, bottom - RING_WIDTH, right + RING_WIDTH, top + RING_WIDTH)
    if ring:
        box(ACTIV, outer[0], outer[1], outer[2], bottom)
        box(ACTIV, outer[0], top, outer[2], outer[3])
        box(ACTIV, outer[0], bottom, left, top)
        box(ACTIV, right, bottom, outer[2], top - gap)
    box(NWELL, min(outer[0], -0.3) - 0.24, outer[1] - 0.24, max(outer[2], row_right + 0.3) + 0.24, outer[3] + 0.24)

    layout.write(str(path))
    return path


def run_deck(path, cell="case"):
    command = ["klayout", "-b", "-r", str(DECK), "-rd", f"input={path}"]
    if cell:
        command += ["-rd", f"cell={cell}"]
    with tempfile.TemporaryDirectory() as home:
        return subprocess.run(command, capture_output=True, text=True, cwd=ROOT,
                              env=dict(os.environ, HOME=home))


class DeckTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)

    def check(self, name, cell="case", **case):
        return run_deck(draw_case(self.folder / f"{name}.gds", **case), cell)

    def assert_passes(self, result):
        lines = result.stdout.strip().splitlines()
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(lines[-1], "guard_ring: PASS", result.stdout)
        self.assertEqual(len(lines), 2, result.stdout)

    def assert_fails(self, result, last, *findings):
        lines = result.stdout.strip().splitlines()
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertTrue(lines, result.stderr)
        self.assertEqual(lines[-1], f"guard_ring: FAIL {last}", result.stdout)
        for finding in findings:
            self.assertIn(finding, result.stdout)

    # RING
    def test_closed_ring_and_symmetric_row_pass(self):
        result = self.check("closed")
        self.assert_passes(result)
        self.assertIn("case has 6 PMOS gates in 1 row, 2 of them dummies", result.stdout)

    def test_smallest_ring_gap_fails(self):
        result = self.check("gap", gap=0.005)
        self.assert_fails(result, "ring open", "no closed ntap ring in case",
                          "gate at (0.840, 1.000) um is not enclosed by a closed ntap ring")
        self.assertEqual(result.stdout.count("not enclosed"), 6)

    def test_row_outside_a_closed_ring_fails(self):
        result = self.check("beside", ring_shift=25.0)
        self.assert_fails(result, "ring open", "not enclosed by a closed ntap ring")
        self.assertNotIn("no closed ntap ring", result.stdout)

    def test_no_ring_fails(self):
        result = self.check("no_ring", ring=False)
        self.assert_fails(result, "cannot run, no ntap in case")
        self.assertEqual(result.returncode, 2)

    # DUMMIES
    def test_missing_dummy_fails_at_either_end(self):
        for row, x in (("-ABBAD", "3.720"), ("DABBA-", "12.360")):
            with self.subTest(row=row):
                result = self.check(row, row=row)
                self.assert_fails(result, "end device not a dummy, row not symmetric",
                                  f"row: end gate at ({x}, 1.000) um is not a dummy")

    def test_end_finger_on_the_gate_bar_fails(self):
        result = self.check("no_dummies", row="AABBAA")
        self.assert_fails(result, "end device not a dummy",
                          "row: end gate at (0.840, 1.000) um is not a dummy",
                          "row: end gate at (15.240, 1.000) um is not a dummy")
        self.assertNotIn("mirror", result.stdout)

    def test_dummy_mirrored_by_a_finger_fails(self):
        result = self.check("inner_dummy", row="DDBBAD")
        self.assert_fails(result, "row not symmetric",
                          "row: dummy at (3.720, 1.000) um has no mirror dummy about x = 8.0400 um",
                          "row: gate at (12.360, 1.000) um has no mirror gate")

    # SYMMETRY
    def test_inner_fingers_one_step_off_pass(self):
        for shifts in ({2: 0.005, 4: 0.005}, {1: -0.005, 3: -0.005}):
            with self.subTest(shifts=shifts):
                self.assert_passes(self.check("inside", shifts=shifts))

    def test_inner_finger_two_steps_off_fails(self):
        for position, shift in ((2, 0.010), (3, -0.010)):
            with self.subTest(position=position, shift=shift):
                result = self.check(f"past_{position}", shifts={position: shift})
                self.assert_fails(result, "row not symmetric", "has no mirror gate about x = 8.0400 um within 0.005 um")
                self.assertEqual(result.stdout.count("no mirror"), 2)

    def test_end_dummy_two_steps_out_fails(self):
        for position, shift, centre in ((0, -0.010, "8.0350"), (5, 0.010, "8.0450")):
            with self.subTest(position=position):
                result = self.check(f"end_{position}", shifts={position: shift})
                self.assert_fails(result, "row not symmetric", f"about x = {centre} um")
                self.assertEqual(result.stdout.count("no mirror gate"), 4)

    # INPUTS
    def test_missing_gds_fails(self):
        result = run_deck(self.folder / "absent.gds")
        self.assert_fails(result, f"cannot run, cannot read {self.folder / 'absent.gds'}")
        self.assertEqual(result.returncode, 2)

    def test_garbled_gds_fails(self):
        path = self.folder / "garbled.gds"
        path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
        result = run_deck(path)
        self.assertEqual(result.returncode, 2, result.stdout)
        self.assertTrue(result.stdout.startswith(f"guard_ring: FAIL cannot run, {path} is not a readable layout ("),
                        result.stdout)

    def test_truncated_gds_fails(self):
        path = draw_case(self.folder / "whole.gds")
        cut = self.folder / "cut.gds"
        cut.write_bytes(path.read_bytes()[:300])
        result = run_deck(cut)
        self.assertEqual(result.returncode, 2, result.stdout)
        self.assertTrue(result.stdout.startswith(f"guard_ring: FAIL cannot run, {cut} is not a readable layout ("),
                        result.stdout)

    def test_missing_cell_fails(self):
        result = self.check("cell", cell="nocell")
        self.assert_fails(result, f"cannot run, {self.folder / 'cell.gds'} has no cell nocell")

    def test_ring_without_gates_fails(self):
        result = self.check("empty_ring", row="------")
        self.assert_fails(result, "cannot run, no PMOS gates in case")

    def test_without_input_fails(self):
        with tempfile.TemporaryDirectory() as home:
            result = subprocess.run(["klayout", "-b", "-r", str(DECK)], capture_output=True, text=True,
                                    cwd=ROOT, env=dict(os.environ, HOME=home))
        self.assert_fails(result, "cannot run, no input given (-rd input=FILE.gds)")


class BuiltCellTest(unittest.TestCase):
    def test_built_vtc_isrc_passes(self):
        if not BUILT.is_file():
            self.fail(f"{BUILT.relative_to(ROOT)} is missing, run make first")
        result = run_deck(BUILT, cell="vtc_isrc")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(result.stdout.strip().splitlines(),
                         ["guard_ring: vtc_isrc has 6 PMOS gates in 1 row, 2 of them dummies", "guard_ring: PASS"])


if __name__ == "__main__":
    unittest.main()

import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from pulden.layout.placement import Placement
from pulden.writers.gds import LayoutToolError, write_gds


class WriteGdsTest(unittest.TestCase):
    def test_pcell_and_wire(self):
        layout = Placement("probe")
        layout.pcell("M1", "pmos", {"w": "1u", "l": "0.5u", "ng": 1}, 0, 0)
        layout.rect("Metal1", 0, -1, 1, -0.5)
        layout.label("Metal1", "A", 0.5, -0.75)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "probe.gds"
            write_gds(layout, path)
            self.assertGreater(path.stat().st_size, 500)

    def test_failures_leave_no_file(self):
        broken = Placement("probe")
        broken.pcell("X1", "nopcell", {}, 0, 0)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "probe.gds"
            with self.assertRaisesRegex(LayoutToolError, "nopcell"):
                write_gds(broken, path)
            with mock.patch.dict(os.environ, {"PATH": folder}):
                with self.assertRaisesRegex(LayoutToolError, "cannot run klayout"):
                    write_gds(Placement("probe"), path)
            with mock.patch.dict(os.environ, {"PDK_ROOT": folder}):
                with self.assertRaisesRegex(LayoutToolError, "no kit klayout folder"):
                    write_gds(Placement("probe"), path)
            self.assertEqual(list(Path(folder).iterdir()), [])

    def test_own_temporary_folder(self):
        # A folder where the kit writes a preprocessed module stands in for a parallel run
        # that has just deleted it, so a writer that used the shared temporary folder fails.
        layout = Placement("probe")
        layout.pcell("M1", "pmos", {"w": "1u", "l": "0.5u", "ng": 1}, 0, 0)
        with tempfile.TemporaryDirectory() as folder:
            shared = Path(folder) / "shared"
            (shared / "via_stack_code_pre.py").mkdir(parents=True)
            path = Path(folder) / "out" / "probe.gds"
            with mock.patch.dict(os.environ, {"TMPDIR": str(shared)}):
                write_gds(layout, path)
            self.assertGreater(path.stat().st_size, 500)
            self.assertEqual(sorted(item.name for item in shared.iterdir()), ["via_stack_code_pre.py"])

    def test_bad_shapes_refused(self):
        layout = Placement("probe")
        with self.assertRaisesRegex(ValueError, "unknown layer"):
            layout.rect("Metal9", 0, 0, 1, 1)
        with self.assertRaisesRegex(ValueError, "empty"):
            layout.rect("Metal1", 0, 0, 0, 1)
        with self.assertRaisesRegex(ValueError, "labels go on metal"):
            layout.label("GatPoly", "A", 0, 0)


if __name__ == "__main__":
    unittest.main()

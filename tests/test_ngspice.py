import os
import stat
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from pulden.bench.common import HoldError, read_waveform
from pulden.ngspice import SimulationError, run_deck

DIVIDER = """* divider
V1 a 0 1.2
R1 a b 1k
R2 b 0 2k
.control
op
let half = v(b)
print half
.endc
.end
"""


def fake_ngspice(folder, text, code):
    """An ngspice on a PATH of its own that prints text and exits with code."""
    path = Path(folder) / "ngspice"
    path.write_text(f"#!/bin/sh\ncat <<'END'\n{text}\nEND\nexit {code}\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return {"PATH": f"{folder}:{os.environ.get('PATH', '')}"}


class RunDeckTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.run = Path(self.folder.name) / "run"
        self.tools = Path(self.folder.name) / "tools"
        self.tools.mkdir()

    def tearDown(self):
        self.folder.cleanup()

    def test_figures_of_a_healthy_deck(self):
        figures = run_deck(DIVIDER, self.run, "divider")
        self.assertAlmostEqual(figures["half"], 0.8, places=6)
        self.assertTrue((self.run / "divider.out").is_file())

    def test_ngspice_missing(self):
        with mock.patch.dict(os.environ, {"PATH": str(self.tools)}):
            with self.assertRaisesRegex(SimulationError, "ngspice is not on PATH"):
                run_deck(DIVIDER, self.run, "divider")

    def test_non_zero_exit(self):
        with mock.patch.dict(os.environ, fake_ngspice(self.tools, "half = 0.8", 3)):
            with self.assertRaisesRegex(SimulationError, "exit 3"):
                run_deck(DIVIDER, self.run, "divider")

    def test_error_in_output(self):
        with mock.patch.dict(os.environ, fake_ngspice(self.tools, "Error: no such vector b\nhalf = 0.8", 0)):
            with self.assertRaisesRegex(SimulationError, "no such vector"):
                run_deck(DIVIDER, self.run, "divider")

    def test_error_of_real_ngspice(self):
        deck = DIVIDER.replace("R2 b 0 2k", "M1 b b 0 0 nomodel w=1u l=1u")
        with self.assertRaisesRegex(SimulationError, "ngspice failed"):
            run_deck(deck, self.run, "divider")

    def test_missing_data_file(self):
        with self.assertRaisesRegex(HoldError, "no waveform"):
            read_waveform(self.run / "absent.tran", 1, 1e-6)


if __name__ == "__main__":
    unittest.main()

"""The output folder of a build: the kit and tools checked first, each cell's views staged, usual modes."""
import os
import shutil
import stat
import subprocess
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path
from unittest import mock

import pulden.__main__ as command
from pulden.vtc import isrc
from pulden.writers.files import OutputError, Staging, replace_atomically
from pulden.writers.lef import LefError

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build"
VIEWS = ("spice", "gds", "lef")


def snapshot(folder):
    """Each path under folder with its mode and a file's bytes; None when folder does not exist."""
    folder = Path(folder)
    if not folder.exists():
        return None
    entries = {".": ("folder", stat.S_IMODE(folder.stat().st_mode))}
    for path in sorted(folder.rglob("*")):
        key = str(path.relative_to(folder))
        mode = stat.S_IMODE(path.lstat().st_mode)
        if path.is_symlink():
            entries[key] = ("link", os.readlink(path))
        elif path.is_dir():
            entries[key] = ("folder", mode)
        else:
            entries[key] = ("file", mode, path.read_bytes())
    return entries


def umask():
    mask = os.umask(0o022)
    os.umask(mask)
    return mask


class WithUmask:
    def __init__(self, mask):
        self.mask = mask

    def __enter__(self):
        self.earlier = os.umask(self.mask)

    def __exit__(self, *_):
        os.umask(self.earlier)


def earlier_set(out):
    """A copy of the complete set that make wrote into build/, its sign-off runs left out."""
    shutil.copytree(BUILT, out, symlinks=True, ignore=shutil.ignore_patterns("signoff"))


class BuiltSetTest(unittest.TestCase):
    """The output of make in build/, which the command tests below take as the earlier set."""

    def test_every_cell_complete(self):
        for cell in command.CELLS:
            for view in VIEWS:
                self.assertTrue((BUILT / cell / f"{cell}.{view}").is_file(), f"{cell}.{view} not built")

    def test_every_signed_off_cell_is_staged(self):
        with open(ROOT / "signoff" / "vtc.toml", "rb") as stream:
            cells = [cell["name"] for cell in tomllib.load(stream)["cell"]]
        self.assertEqual(sorted(cells), sorted(command.CELLS))

    def test_no_other_folder_and_no_staged_folder_left(self):
        names = {path.name for path in BUILT.iterdir()}
        self.assertEqual(names - {"signoff"}, set(command.CELLS) | {"tables", "work"})

    def test_modes_follow_the_umask(self):
        # make and the tests run in one shell, so the umask here is the build's; .ci/run sets 022.
        mask = umask()
        for name in command.CELLS + ("tables",):
            for path in [BUILT / name, *(BUILT / name).rglob("*")]:
                want = (0o777 if path.is_dir() else 0o666) & ~mask
                self.assertEqual(stat.S_IMODE(path.stat().st_mode), want, path)


class ToolCheckTest(unittest.TestCase):
    """python3 -m pulden build with the kit or klayout missing writes nothing at all."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        root = Path(cls.folder.name)
        (root / "nokit").mkdir()
        (root / "bin").mkdir()
        ngspice = shutil.which("ngspice")
        if ngspice is None:
            raise AssertionError("ngspice is not on PATH, so the klayout case cannot be set up")
        (root / "bin" / "ngspice").symlink_to(ngspice)
        cls.environments = {
            "missing PDK_ROOT": ({key: value for key, value in os.environ.items() if key != "PDK_ROOT"},
                                 "pulden: PDK_ROOT is not set"),
            "wrong PDK_ROOT": (dict(os.environ, PDK_ROOT=str(root / "nokit")),
                               f"pulden: no kit at {root / 'nokit' / 'ihp-sg13g2'}"),
            "klayout missing": (dict(os.environ, PATH=str(root / "bin")), "pulden: klayout is not on PATH"),
        }
        cls.earlier = root / "earlier"
        earlier_set(cls.earlier)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_build(self, out, environment):
        return subprocess.run([sys.executable, "-m", "pulden", "build", "--out", str(out)], cwd=ROOT,
                              env=environment, capture_output=True, text=True)

    def check(self, prepare):
        for case, (environment, message) in self.environments.items():
            with self.subTest(case=case), tempfile.TemporaryDirectory() as folder:
                out = Path(folder) / "out"
                prepare(out)
                before = snapshot(out)
                result = self.run_build(out, environment)
                self.assertEqual(result.returncode, 1, result.stderr)
                self.assertEqual(result.stdout, "")
                self.assertTrue(result.stderr.startswith(message), result.stderr)
                self.assertEqual(snapshot(out), before)
                self.assertEqual(sorted(path.name for path in Path(folder).iterdir()),
                                 ["out"] if before is not None else [])

    def test_absent_folder_stays_absent(self):
        self.check(lambda out: None)

    def test_empty_folder_stays_empty(self):
        self.check(lambda out: out.mkdir())

    def test_earlier_set_stays_byte_for_byte(self):
        self.check(lambda out: shutil.copytree(self.earlier, out, symlinks=True))


class LastWriterTest(unittest.TestCase):
    """A failure of the LEF writer, the last of a cell, with the build's own write_views."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.out = Path(self.folder.name) / "out"
        earlier_set(self.out)
        self.before = snapshot(self.out)
        # A pair for twice the built Cs, so that every view would differ from the earlier set.
        self.pair = isrc.size_isrc(cs=1.1e-12)
        self.cell = isrc.schematic(self.pair)
        self.layout = isrc.placement(self.pair, self.cell)

    def tearDown(self):
        self.folder.cleanup()

    def test_lef_failure_after_the_netlist_and_gds_leaves_the_earlier_set(self):
        written = []

        def failing_lef(gds, cell, lef, ports, inner=()):
            written.extend(sorted(path.name for path in Path(gds).parent.iterdir()))
            raise LefError("a failing LEF writer, planted by this test")

        with mock.patch.object(command, "write_lef", failing_lef), self.assertRaises(LefError):
            with Staging(self.out) as stage:
                command.write_views(stage.folder("vtc_isrc"), self.cell, self.layout, isrc.PORTS)
        self.assertEqual(written, ["vtc_isrc.gds", "vtc_isrc.spice"])
        self.assertEqual(snapshot(self.out), self.before)

    def test_lef_error_of_the_writer_itself_leaves_the_earlier_set(self):
        with self.assertRaisesRegex(LefError, "port NOPIN has no label"):
            with Staging(self.out) as stage:
                command.write_views(stage.folder("vtc_isrc"), self.cell, self.layout, isrc.PORTS + ("NOPIN",))
        self.assertEqual(snapshot(self.out), self.before)

    def test_a_later_cell_failing_keeps_an_earlier_complete_cell_out(self):
        with self.assertRaises(LefError):
            with Staging(self.out) as stage:
                command.write_views(stage.folder("vtc_isrc"), self.cell, self.layout, isrc.PORTS)
                command.write_views(stage.folder("vtc_core"), self.cell, self.layout, isrc.PORTS + ("NOPIN",))
        self.assertEqual(snapshot(self.out), self.before)

    def test_complete_cell_replaces_the_earlier_one_with_mode_0644(self):
        with WithUmask(0o022), Staging(self.out) as stage:
            command.write_views(stage.folder("vtc_isrc"), self.cell, self.layout, isrc.PORTS)
        after = snapshot(self.out)
        changed = sorted(key for key in set(after) | set(self.before) if after.get(key) != self.before.get(key))
        self.assertEqual(changed, ["vtc_isrc/sizing.json", "vtc_isrc/vtc_isrc.gds",
                                   "vtc_isrc/vtc_isrc.lef", "vtc_isrc/vtc_isrc.spice"])
        self.assertIsNone(after.get("vtc_isrc/sizing.json"))
        self.assertEqual(after["vtc_isrc"], ("folder", 0o755))
        for view in VIEWS:
            self.assertEqual(after[f"vtc_isrc/vtc_isrc.{view}"][:2], ("file", 0o644), view)


class StagingTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.out = Path(self.folder.name) / "out"

    def tearDown(self):
        self.folder.cleanup()

    def names(self):
        return sorted(path.name for path in self.out.iterdir())

    def test_commit_replaces_the_folder_and_leaves_nothing_hidden(self):
        (self.out / "cell").mkdir(parents=True)
        (self.out / "cell" / "old.txt").write_text("earlier")
        with Staging(self.out) as stage:
            folder = stage.folder("cell")
            replace_atomically(folder / "new.txt", "later")
            self.assertEqual(len(self.names()), 2)
            self.assertEqual((self.out / "cell" / "old.txt").read_text(), "earlier")
        self.assertEqual(self.names(), ["cell"])
        self.assertEqual(sorted(path.name for path in (self.out / "cell").iterdir()), ["new.txt"])

    def test_exception_discards_and_adds_nothing(self):
        (self.out / "cell").mkdir(parents=True)
        (self.out / "cell" / "old.txt").write_text("earlier")
        with self.assertRaises(ZeroDivisionError), Staging(self.out) as stage:
            replace_atomically(stage.folder("cell") / "new.txt", "later")
            replace_atomically(stage.folder("other") / "new.txt", "later")
            1 / 0
        self.assertEqual(self.names(), ["cell"])
        self.assertEqual((self.out / "cell" / "old.txt").read_text(), "earlier")

    def test_exception_in_a_new_output_leaves_no_folder(self):
        with self.assertRaises(ZeroDivisionError), Staging(self.out) as stage:
            stage.folder("cell")
            1 / 0
        self.assertFalse(self.out.exists())

    def test_folders_move_in_the_order_staged(self):
        with Staging(self.out) as stage:
            replace_atomically(stage.folder("b") / "x", "b")
            replace_atomically(stage.folder("a") / "x", "a")
        self.assertEqual(self.names(), ["a", "b"])
        self.assertEqual((self.out / "b" / "x").read_text(), "b")

    def test_bad_names_fail(self):
        stage = Staging(self.out)
        for name in ("", ".", "..", ".hidden", "a/b"):
            with self.subTest(name=name), self.assertRaises(OutputError):
                stage.folder(name)
        stage.folder("cell")
        with self.assertRaisesRegex(OutputError, "staged twice"):
            stage.folder("cell")
        stage.discard()
        self.assertFalse(self.out.exists())

    def test_modes_follow_the_umask_in_both_senses(self):
        for mask, folder_mode, file_mode in ((0o022, 0o755, 0o644), (0o077, 0o700, 0o600)):
            with self.subTest(mask=oct(mask)), WithUmask(mask):
                with Staging(self.out) as stage:
                    replace_atomically(stage.folder(f"cell{mask:o}") / "view", "text")
                folder = self.out / f"cell{mask:o}"
                self.assertEqual(stat.S_IMODE(folder.stat().st_mode), folder_mode)
                self.assertEqual(stat.S_IMODE((folder / "view").stat().st_mode), file_mode)

    def test_replace_atomically_leaves_no_temporary_file(self):
        self.out.mkdir()
        replace_atomically(self.out / "view", "first")
        replace_atomically(self.out / "view", "second")
        self.assertEqual(self.names(), ["view"])
        self.assertEqual((self.out / "view").read_text(), "second")


if __name__ == "__main__":
    unittest.main()

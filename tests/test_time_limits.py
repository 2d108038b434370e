import ast
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUNNERS = {"run", "call", "check_call", "check_output", "Popen"}
WAITS = {"wait", "communicate"}


def time_limits(source, name="source"):
    """Lines of source whose subprocess call, wait or alarm can end a run after a number of seconds.

    A call that passes keyword arguments through ** is counted too, because its limit cannot be read.
    """
    tree = ast.parse(source, name)
    imported = {alias.asname or alias.name for node in ast.walk(tree)
                if isinstance(node, ast.ImportFrom) and node.module == "subprocess"
                for alias in node.names if alias.name in RUNNERS}
    found = []
    for node in ast.walk(tree):
        if not isinstance(node, ast.Call):
            continue
        function = node.func
        called = function.attr if isinstance(function, ast.Attribute) else getattr(function, "id", "")
        owner = function.value.id if isinstance(function, ast.Attribute) and isinstance(function.value, ast.Name) else ""
        keywords = {keyword.arg for keyword in node.keywords}
        limited = "timeout" in keywords or None in keywords
        runner = (called in RUNNERS and owner == "subprocess") or (isinstance(function, ast.Name) and called in imported)
        if runner and limited:
            found.append(node.lineno)
        elif called in WAITS and (limited or node.args):
            found.append(node.lineno)
        elif called == "alarm" and owner == "signal":
            found.append(node.lineno)
    return sorted(found)


def subprocess_calls(source, name="source"):
    return sum(1 for node in ast.walk(ast.parse(source, name))
               if isinstance(node, ast.Call) and isinstance(node.func, ast.Attribute)
               and isinstance(node.func.value, ast.Name) and node.func.value.id == "subprocess"
               and node.func.attr in RUNNERS)


class TimeLimitReaderTest(unittest.TestCase):
    def test_keyword_limit(self):
        source = "import subprocess\nsubprocess.run(['ngspice'], text=True)\nsubprocess.run(['klayout'], timeout=600)\n"
        self.assertEqual(time_limits(source), [3])

    def test_every_runner(self):
        for runner in sorted(RUNNERS):
            with self.subTest(runner):
                self.assertEqual(time_limits(f"subprocess.{runner}(['a'], timeout=1)"), [1])
                self.assertEqual(time_limits(f"subprocess.{runner}(['a'])"), [])

    def test_waits_and_alarm(self):
        self.assertEqual(time_limits("process.wait(600)"), [1])
        self.assertEqual(time_limits("process.communicate(timeout=600)"), [1])
        self.assertEqual(time_limits("process.wait()\nprocess.communicate()"), [])
        self.assertEqual(time_limits("signal.alarm(600)"), [1])

    def test_imported_runner(self):
        source = "from subprocess import run, Popen as start\nrun(['a'], timeout=1)\nstart(['a'], timeout=1)\nrun(['a'])\n"
        self.assertEqual(time_limits(source), [2, 3])
        self.assertEqual(time_limits("run(['a'], timeout=1)"), [])

    def test_hidden_keywords(self):
        self.assertEqual(time_limits("subprocess.run(['a'], **options)"), [1])

    def test_garbled_source_fails(self):
        with self.assertRaises(SyntaxError):
            time_limits("subprocess.run(['a'], timeout=")


class SourceTest(unittest.TestCase):
    def files(self, folder):
        files = sorted((ROOT / folder).rglob("*.py"))
        self.assertTrue(files, f"no Python files under {folder}")
        return files

    def test_no_limit_in_seconds(self):
        for folder in ("pulden", "tests"):
            for path in self.files(folder):
                with self.subTest(path=str(path.relative_to(ROOT))):
                    self.assertEqual(time_limits(path.read_text(), str(path)), [])

    def test_the_tool_runs_are_read(self):
        # ngspice, the GDS writer and the LEF writer
        calls = sum(subprocess_calls(path.read_text(), str(path)) for path in self.files("pulden"))
        self.assertGreaterEqual(calls, 3)


if __name__ == "__main__":
    unittest.main()

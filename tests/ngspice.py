import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"


def run_ngspice(deck, path=None):
    """Run one deck in batch mode and return its printed `name = value` lines."""
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    if path is not None:
        env["PATH"] = path
    if shutil.which("ngspice", path=env.get("PATH", "")) is None:
        raise RuntimeError("ngspice is not on PATH")

    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "deck.sp").write_text(deck)
        shutil.copy(SPICEINIT, Path(folder, ".spiceinit"))
        result = subprocess.run(
            ["ngspice", "-b", "deck.sp"],
            cwd=folder,
            env=env,
            capture_output=True,
            text=True,
        )

    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"\berror\b", output, re.IGNORECASE):
        raise RuntimeError(f"ngspice failed (exit {result.returncode}):\n{output}")
    return {
        match.group(1): float(match.group(2))
        for match in re.finditer(r"^(\w+) = ([-+0-9.eE]+)$", result.stdout, re.MULTILINE)
    }

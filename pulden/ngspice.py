import os
import re
import shutil
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise SimulationError(f"no kit at {kit}")
    return kit


def models_folder():
    folder = pdk_root() / "libs.tech" / "ngspice" / "models"
    if not folder.is_dir():
        raise SimulationError(f"no ngspice models at {folder}")
    return folder


def spiceinit():
    """The kit's OSDI models, with one thread for every run."""
    osdi = pdk_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = osdi / name
        if not path.is_file():
            raise SimulationError(f"no OSDI model at {path}")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def run_deck(deck, folder, name="deck"):
    """Runs one deck in batch mode in folder and returns its printed `name = value` figures.

    A missing ngspice, any ngspice error or a non-zero exit raises SimulationError. The
    run has no limit in seconds, because its length is set by the deck's time points.
    """
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise SimulationError(f"cannot run ngspice on {path}: {error}") from error
    output = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*error\b|\berror:", output, re.IGNORECASE | re.MULTILINE):
        tail = "\n".join(output.strip().splitlines()[-15:])
        raise SimulationError(f"ngspice failed on {path} (exit {result.returncode}):\n{tail}")
    return {match.group(1): float(match.group(2)) for match in FIGURE.finditer(result.stdout)}

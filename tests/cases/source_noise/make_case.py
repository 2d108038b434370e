import shutil
import tempfile
import tomllib
from pathlib import Path

from pulden.corners import corner_by_name, read_corners
from pulden.ngspice import models_folder, run_deck
from pulden.noise import NoiseError, source_noise_deck
from pulden.vtc.isrc import SOURCE_FRACTION, schematic, size_isrc
from pulden.writers.spice import write_spice

FOLDER = Path(__file__).resolve().parent
CS = 0.59e-12  # F
VOTA = {"tt_85": 0.25, "ff_85": 0.19}  # V
NETLIST = "vtc_isrc.spice"
CURRENTS = "currents.toml"
GENERATOR = "python3 -m tests.cases.source_noise.make_case"


def sizing():
    return size_isrc(cs=CS)


def stored(name, folder=FOLDER):
    """Operating current (A) and the path of the .noise output kept for corner name."""
    try:
        with open(Path(folder) / CURRENTS, "rb") as stream:
            currents = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise NoiseError(f"cannot read {Path(folder) / CURRENTS}: {error}") from error
    path = Path(folder) / f"{name}.noise"
    if name not in currents or not path.is_file():
        raise NoiseError(f"no source noise kept for corner {name!r} in {folder}")
    return currents[name]["current"], path


def make(folder=FOLDER):
    folder = Path(folder)
    write_spice(schematic(sizing()), folder / NETLIST)
    corners = read_corners()
    lines = [f"# written by {GENERATOR}", ""]

    for name, vota in VOTA.items():
        corner = corner_by_name(corners, name)
        output = f"{name}.noise"
        deck = source_noise_deck(NETLIST, corner.header(models_folder()), vota, corner.vdd,
                                 SOURCE_FRACTION * corner.vdd, output)
        with tempfile.TemporaryDirectory() as run:
            shutil.copy(folder / NETLIST, Path(run) / NETLIST)
            figures = run_deck(deck, run, name)
            density = (Path(run) / output).read_text()
        (folder / f"{name}.sp").write_text(deck)
        (folder / output).write_text(f"* written by {GENERATOR}, wrdata of {name}.sp, Hz and A/sqrt(Hz)\n" + density)
        lines += [f"[{name}]", f"vota = {vota:g}  # V", f"current = {figures['current']:.10e}  # A", ""]

    (folder / CURRENTS).write_text("\n".join(lines))


if __name__ == "__main__":
    make()

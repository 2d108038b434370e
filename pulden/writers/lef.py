import json
import os
import shutil
import subprocess
import tempfile
from decimal import Decimal
from pathlib import Path

from pulden.writers.files import replace_atomically

LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
DUMP_SCRIPT = Path(__file__).with_name("klayout_dump.py")


class LefError(Exception):
    pass


def write_lef(gds, cell, lef, ports, power=("VDD",), ground=("VSS",), inner=()):
    """LEF macro of cell from its GDS. Labels named in inner mark nets for the benches and give no pin."""
    gds = Path(gds)
    lef = Path(lef)
    ports = list(ports)
    power = set(power)
    ground = set(ground)

    # ARGUMENTS
    if not ports:
        raise LefError(f"no ports given for cell {cell}")
    repeated = sorted({name for name in ports if ports.count(name) > 1})
    if repeated:
        raise LefError(f"ports listed more than once for cell {cell}: {', '.join(repeated)}")
    both = sorted(power & ground)
    if both:
        raise LefError(f"names given as both power and ground: {', '.join(both)}")
    shared = sorted(set(inner) & set(ports))
    if shared:
        raise LefError(f"names given as both ports and inner nets of cell {cell}: {', '.join(shared)}")
    if not gds.is_file():
        raise LefError(f"GDS {gds} not found")

    dump = run_dump(gds, cell)
    text = macro_text(dump, cell, ports, power, ground, inner)
    replace_atomically(lef, text)


def run_dump(gds, cell):
    klayout = shutil.which("klayout")
    if klayout is None:
        raise LefError("klayout not found on PATH")
    if not DUMP_SCRIPT.is_file():
        raise LefError(f"dump script {DUMP_SCRIPT} not found")

    # Implicit macros are skipped (-rx) so that the kit library, if KLAYOUT_PATH
    # names it, does not rebuild the PCells and the GDS geometry is read as stored.
    with tempfile.TemporaryDirectory(prefix="pulden_lef_") as folder:
        out = Path(folder) / "dump.json"
        command = [
            klayout, "-zz", "-nc", "-rx", "-r", str(DUMP_SCRIPT),
            "-rd", f"gds={gds.resolve()}",
            "-rd", f"cell={cell}",
            "-rd", f"out={out}",
        ]
        try:
            result = subprocess.run(command, capture_output=True, text=True)
        except OSError as error:
            raise LefError(f"cannot run klayout: {error}") from error
        if result.returncode != 0:
            message = result.stderr.strip() or result.stdout.strip() or "no message"
            raise LefError(f"klayout failed reading cell {cell} from {gds} "
                           f"(exit {result.returncode}): {message}")
        try:
            with open(out) as stream:
                dump = json.load(stream)
        except (OSError, ValueError) as error:
            raise LefError(f"klayout gave no readable dump of cell {cell}: {error}") from error

    if dump.get("cell") != cell:
        raise LefError(f"dump of {gds} is for cell {dump.get('cell')}, not {cell}")
    return dump


def macro_text(dump, cell, ports, power, ground, inner=()):
    dbu = Decimal(repr(dump["dbu"]))
    places = max(3, -dbu.as_tuple().exponent)
    left, bottom, right, top = (grid(value, dump["dbu"]) for value in dump["bbox"])

    def um(value):
        return f"{Decimal(value) * dbu:.{places}f}"

    def shifted(x, y):
        return grid(x, dump["dbu"]) - left, grid(y, dump["dbu"]) - bottom

    def geometry(entry, indent):
        lines = []
        for box in entry["boxes"]:
            x1, y1 = shifted(box[0], box[1])
            x2, y2 = shifted(box[2], box[3])
            lines.append(f"{indent}RECT {um(x1)} {um(y1)} {um(x2)} {um(y2)} ;")
        for polygon in entry["polygons"]:
            points = " ".join(f"{um(x)} {um(y)}" for x, y in
                              (shifted(point[0], point[1]) for point in polygon))
            lines.append(f"{indent}POLYGON {points} ;")
        return lines

    # LABELS TO SHAPES
    problems = []
    owner = {}
    pin_shapes = {name: [] for name in ports}
    for label in dump["labels"]:
        name = label["text"]
        where = f"{label['layer']} ({label['x']:.3f}, {label['y']:.3f})"
        if name in inner:
            continue
        if name not in pin_shapes:
            problems.append(f"label {name} at {where} is not a port of cell {cell}")
            continue
        if label["shape"] is None:
            problems.append(f"label {name} at {where} is not on any {label['layer']} shape")
            continue
        key = (label["layer"], label["shape"])
        if key in owner and owner[key] != name:
            problems.append(f"ports {owner[key]} and {name} share one {label['layer']} "
                            f"shape at {where}")
            continue
        if key not in owner:
            owner[key] = name
            pin_shapes[name].append(key)
    for name in ports:
        if not pin_shapes[name] and not any(label["text"] == name for label in dump["labels"]):
            problems.append(f"port {name} has no label on any metal pin or text layer "
                            f"of cell {cell}")
    if problems:
        raise LefError(f"cannot write the LEF of cell {cell}:\n  " + "\n  ".join(problems))

    # HEADER
    lines = [
        f"# {cell}, written by pulden; edit the generator, not this file",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {um(right - left)} BY {um(top - bottom)} ;",
        "  SYMMETRY X Y ;",
    ]

    # PINS
    for name in ports:
        use = "POWER" if name in power else "GROUND" if name in ground else "SIGNAL"
        lines += [f"  PIN {name}", "    DIRECTION INOUT ;", f"    USE {use} ;"]
        for layer, index in sorted(pin_shapes[name], key=lambda key: (LAYERS.index(key[0]), key[1])):
            lines += ["    PORT", f"      LAYER {layer} ;"]
            lines += geometry(dump["shapes"][layer][index], "        ")
            lines.append("    END")
        lines.append(f"  END {name}")

    # OBSTRUCTIONS
    obstruction = []
    for layer in LAYERS:
        entries = [entry for index, entry in enumerate(dump["shapes"].get(layer, []))
                   if (layer, index) not in owner]
        if entries:
            obstruction.append(f"    LAYER {layer} ;")
            for entry in entries:
                obstruction += geometry(entry, "      ")
    if obstruction:
        lines += ["  OBS", *obstruction, "  END"]

    lines += [f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def grid(value, dbu):
    return round(value / dbu)

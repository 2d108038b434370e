import argparse
import json
import sys
from pathlib import Path

from pulden.circuit import CircuitError
from pulden.devices import DeviceError
from pulden.vtc.isrc import PORTS, placement, schematic, size_isrc
from pulden.writers.files import replace_atomically
from pulden.writers.gds import LayoutToolError, write_gds
from pulden.writers.lef import LefError, write_lef
from pulden.writers.spice import write_spice


def build_isrc(out, cs, ramp_time):
    folder = Path(out) / "vtc_isrc"
    sizing = size_isrc(cs=cs, ramp_time=ramp_time)
    cell = schematic(sizing)
    write_spice(cell, folder / "vtc_isrc.spice", source="pulden (python3 -m pulden build)")
    write_gds(placement(sizing, cell), folder / "vtc_isrc.gds")
    write_lef(folder / "vtc_isrc.gds", "vtc_isrc", folder / "vtc_isrc.lef", PORTS)

    report = {
        "cs_f": sizing.cs,
        "ramp_time_s": sizing.ramp_time,
        "current_a": sizing.current,
        "resistance_target_ohm": sizing.resistance,
        "resistance_drawn_ohm": sizing.unit_resistance,
        "ramp_estimate_s": sizing.ramp_estimate,
        "finger": sizing.finger.spice_params(),
        "section": sizing.section.spice_params(),
        "rppd_area_um2": sizing.rppd_area_um2,
    }
    replace_atomically(folder / "sizing.json", json.dumps(report, indent=1) + "\n")
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pulden")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build", help="size the cells and write their views")
    build.add_argument("--out", default="build")
    build.add_argument("--cs", type=float, default=0.55e-12, help="sampling capacitor, F")
    build.add_argument("--ramp", type=float, default=0.72e-6, help="nominal full-scale ramp, s")
    arguments = parser.parse_args(argv)

    try:
        report = build_isrc(arguments.out, arguments.cs, arguments.ramp)
    except (DeviceError, CircuitError) as error:
        print(f"pulden: bad input: {error}", file=sys.stderr)
        return 2
    except (LayoutToolError, LefError) as error:
        print(f"pulden: {error}", file=sys.stderr)
        return 1
    print(f"vtc_isrc: I = {report['current_a'] * 1e6:.4f} uA, "
          f"R = {report['resistance_drawn_ohm'] / 1e6:.4f} Mohm drawn "
          f"({report['resistance_target_ohm'] / 1e6:.4f} wanted), "
          f"rppd area {report['rppd_area_um2']:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())

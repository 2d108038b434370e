import argparse
import json
import shutil
import sys
from pathlib import Path

from pulden.characterise import TableError, characterise
from pulden.circuit import CircuitError
from pulden.corners import LIMITS, CornerError, read_corners
from pulden.devices import DeviceError
from pulden.ngspice import SimulationError, models_folder, spiceinit
from pulden.noise import NoiseError
from pulden.vtc import cmp, core, isrc, logic, ref, top
from pulden.vtc.noise_prediction import HoldError, predict_noise
from pulden.vtc.size import SizingError, prediction, replica_noise_runner, size_vtc, source_noise_runner
from pulden.writers.files import OutputError, Staging, replace_atomically
from pulden.writers.gds import LayoutToolError, kit_klayout_folder, write_gds
from pulden.writers.lef import LefError, run_dump, write_lef
from pulden.writers.spice import write_spice

SOURCE = "pulden (python3 -m pulden build)"

# Every cell that a build writes, each in a folder of its name in the output.
CELLS = ("vtc_isrc", "vtc_core", "vtc_ref", "vtc_cmp", "vtc_logic", "vtc")


def write_views(folder, cell, layout, ports, inner=()):
    folder = Path(folder)
    write_spice(cell, folder / f"{cell.name}.spice", source=SOURCE)
    write_gds(layout, folder / f"{cell.name}.gds")
    write_lef(folder / f"{cell.name}.gds", cell.name, folder / f"{cell.name}.lef", ports, inner=inner)


def isrc_report(pair):
    return {
        "cs_f": pair.cs,
        "ramp_time_s": pair.ramp_time,
        "current_a": pair.current,
        "resistance_target_ohm": pair.resistance,
        "resistance_drawn_ohm": pair.unit_resistance,
        "ramp_estimate_s": pair.ramp_estimate,
        "finger": pair.finger.spice_params(),
        "section": pair.section.spice_params(),
        "rppd_area_um2": pair.rppd_area_um2,
    }


def outline(gds, cell):
    """Width and height of a written cell, whose lower left must lie at the origin."""
    left, bottom, right, top_edge = run_dump(gds, cell)["bbox"]
    if abs(left) > 1e-6 or abs(bottom) > 1e-6:
        raise LefError(f"{gds}: the outline starts at ({left:g}, {bottom:g}), not at the origin")
    return right, top_edge


def check_tools():
    """The kit and the programs that a build runs, checked before it writes anything."""
    models_folder()
    spiceinit()
    kit_klayout_folder()
    for program, error in (("ngspice", SimulationError), ("klayout", LayoutToolError)):
        if shutil.which(program) is None:
            raise error(f"{program} is not on PATH")


def build(out, limits=LIMITS, workers=2):
    """Characterises, sizes and writes every cell's views into out.

    The tables and each cell's views are written into hidden folders beside their
    place in out, which replace the earlier folders together once every view is
    written (Staging). A build that fails leaves them as they were. The ngspice runs
    of the build stay in out/work for reading, from a build that fails too.
    """
    out = Path(out)
    corners = read_corners(limits)
    check_tools()
    work = out / "work"
    with Staging(out) as stage:
        tables = characterise(limits, stage.folder("tables"), workers=workers, work=work / "tables")
        sizing = size_vtc(corners, tables, source_noise_runner(work / "noise", ref.schematic),
                          replica_noise_runner(work / "replica", ref.schematic), ref.size_ref)
        report = write_cells(stage, sizing, tables, corners, limits, work, workers)
    return sizing, report


def write_cells(stage, sizing, tables, corners, limits, work, workers):
    """Writes the views of every cell into folders of stage; returns the report of prediction.json."""
    devices = sizing.devices
    folders = {name: stage.folder(name) for name in CELLS}

    pair_cell = isrc.schematic(devices.pair)
    write_views(folders["vtc_isrc"], pair_cell, isrc.placement(devices.pair, pair_cell), isrc.PORTS)
    replace_atomically(folders["vtc_isrc"] / "sizing.json", json.dumps(isrc_report(devices.pair), indent=1) + "\n")

    core_cell = core.schematic(devices)
    core_layout = core.placement(devices, core_cell)
    write_views(folders["vtc_core"], core_cell, core_layout, core.PORTS)

    reference = sizing.reference
    ref_cell = ref.schematic(reference)
    ref_layout = ref.placement(reference, ref_cell)
    write_views(folders["vtc_ref"], ref_cell, ref_layout, ref.PORTS, ref.INNER_LABELS)
    replace_atomically(folders["vtc_ref"] / "sizing.json", json.dumps(reference.report(), indent=1) + "\n")

    votas = {name: entry["vota_v"] for name, entry in sizing.corners.items()}
    cmp_sizing, cmp_layout = cmp.write_cmp_views(folders["vtc_cmp"], tables, votas)

    logic_cell = logic.schematic()
    logic_layout = logic.placement(cell=logic_cell)
    write_views(folders["vtc_logic"], logic_cell, logic_layout, logic.PORTS, logic.inner_nets(logic_cell))

    vtc_cell = top.schematic(core_cell, ref_cell, cmp.schematic(cmp_sizing.devices), logic_cell)
    sizes = {name: outline(folders[name] / f"{name}.gds", name)
             for name in ("vtc_core", "vtc_ref", "vtc_cmp", "vtc_logic")}
    vtc_layout, _ = top.placement(core_layout, sizes["vtc_core"], ref_layout, sizes["vtc_ref"], cmp_layout,
                                  sizes["vtc_cmp"], logic_layout, sizes["vtc_logic"])
    labels = {label["text"] for label in vtc_layout.labels}
    write_views(folders["vtc"], vtc_cell, vtc_layout, top.PORTS, tuple(sorted(labels - set(top.PORTS))))
    width, height = outline(folders["vtc"] / "vtc.gds", "vtc")
    layout_report = {
        "width_um": width, "height_um": height, "area_um2": round(width * height, 1),
        "cs_f": devices.cs.capacitance, "cs_area_um2": round(devices.cs.w * devices.cs.l, 1),
        "pair_rppd_area_um2": round(devices.pair.rppd_area_um2, 1),
    }
    replace_atomically(folders["vtc"] / "layout.json", json.dumps(layout_report, indent=1) + "\n")

    report = prediction(sizing, limits)
    report["layout"] = layout_report
    for name, entry in ref.prediction(reference, tables, corners, votas).items():
        report["corners"][name].update(entry)
    report["noise"], overlays = predict_noise(
        corners, [folders["vtc_core"] / "vtc_core.spice", folders["vtc_ref"] / "vtc_ref.spice"], sizing.corners,
        work / "hold", workers)
    for name, text in overlays.items():
        replace_atomically(folders["vtc"] / "overlay" / f"{name}.sp", text)
    replace_atomically(folders["vtc"] / "prediction.json", json.dumps(report, indent=1) + "\n")
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pulden")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="characterise the devices, size the cells and write their views")
    command.add_argument("--out", default="build")
    command.add_argument("--limits", default=str(LIMITS), help="the specification's limits file")
    command.add_argument("--workers", type=int, default=2, help="ngspice runs at once")
    arguments = parser.parse_args(argv)

    try:
        sizing, report = build(arguments.out, arguments.limits, arguments.workers)
    except (DeviceError, CircuitError, CornerError, cmp.CmpSizingError) as error:
        print(f"pulden: bad input: {error}", file=sys.stderr)
        return 2
    except (LayoutToolError, LefError, SimulationError, TableError, NoiseError, SizingError,
            HoldError, OutputError, OSError) as error:
        print(f"pulden: {error}", file=sys.stderr)
        return 1

    devices = sizing.devices
    bound = report["bound"]
    print(f"vtc: Cs = {devices.cs.capacitance * 1e12:.4f} pF, worst corner {bound['corner']}, "
          f"Vcur = {bound['vcur_v']:.3f} V below {bound['band_hz'][1] / 1e6:.2f} MHz, "
          f"bound {bound['sigma_uv']:.1f} uV against {report['targets']['noise_uv']:.0f} uV")
    print(f"vtc_isrc: I = {devices.pair.current * 1e6:.4f} uA, "
          f"R = {devices.pair.unit_resistance / 1e6:.4f} Mohm, rppd area {devices.pair.rppd_area_um2:.0f} um2")
    worst = report["noise"]["worst"]
    print(f"vtc: predicted noise at {worst['corner']}: sampled {worst['sampled_uv']:.1f} uV, "
          f"slope {worst['slope_uv']:.1f} uV, total {worst['total_uv']:.1f} uV at the end of a full-scale slope")
    shape = report["layout"]
    print(f"vtc: {shape['width_um']:.2f} x {shape['height_um']:.2f} um, {shape['area_um2']:.0f} um2; "
          f"Cs {shape['cs_area_um2']:.0f} um2, rppd of the pair {shape['pair_rppd_area_um2']:.0f} um2")
    for miss in report["misses"]:
        print(f"pulden: missed target: {miss}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

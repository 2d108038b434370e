"""Replica node time constant of the extracted vtc_core against Pulden's prediction, at every corner.

Run from the project's root after `signoff run` has extracted the cells:
    PYTHONPATH=. python3 tests/cases/replica_tau/replica_tau.py build/signoff/vtc/netlists/vtc_core.spice OUT
"""
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from pulden.corners import read_corners
from pulden.ngspice import models_folder, spiceinit

# Track, chain running (ENB low), SW_PRE high; an ideal amplifier holds SREF at 2/3 VDD.
DUT = "xdut vdd 0 vin hi hi lo hi lo hi lo hi hi lo pb sref cmp_p cmp_n top bot gate drain pre vtc_core"


def deck(corner, netlist):
    return "\n".join([
        f"* replica node time constant of the extracted vtc_core at {corner.name}",
        corner.header(models_folder()),
        f".include {netlist}",
        "VVDD vdd 0 {vdd}", "VHI hi 0 {vdd}", "VLO lo 0 0", "VIN vin 0 0.25", DUT,
        "VTARGET target 0 {2*vdd/3}", "GAMP 0 pb target sref 100u", "ROUT pb 0 100Meg", "COUT pb 0 16p",
        "IAC 0 cmp_n dc 0 ac 1",
        ".control", "op", "print v(cmp_n) v(pre) v(drain)", "ac dec 200 1e3 1e9",
        "let z = mag(v(cmp_n))", "let corner = z[0] / sqrt(2)",
        "meas ac pole when z=corner fall=1", "let tau = 1 / (2 * pi * pole)", "print tau", ".endc", ".end", ""])


def run(corner, netlist, out):
    folder = Path(out) / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "tau.sp").write_text(deck(corner, Path(netlist).resolve()))
    result = subprocess.run(["ngspice", "-b", "tau.sp"], cwd=folder, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, equal, value = line.partition("=")
        if equal and name.strip() in ("v(cmp_n)", "v(pre)", "v(drain)", "tau"):
            figures[name.strip()] = float(value.split()[0])
    if len(figures) != 4:
        raise SystemExit(f"{corner.name}: ngspice gave {figures} (exit {result.returncode})")
    return corner.name, figures


def main(netlist, out):
    prediction = json.loads(Path("build/vtc/prediction.json").read_text())["corners"]
    corners = read_corners("signoff/vtc.limits.toml")
    with ThreadPoolExecutor(max_workers=3) as pool:
        results = list(pool.map(lambda corner: run(corner, netlist, out), corners))
    for name, figures in results:
        predicted = prediction[name]["replica_tau_s"]
        print(f"{name}: tau {figures['tau'] * 1e9:.1f} ns, predicted {predicted * 1e9:.1f} ns, "
              f"ratio {figures['tau'] / predicted:.3f}; CMP_N - DRAIN {1e3 * (figures['v(cmp_n)'] - figures['v(drain)']):.1f} mV, "
              f"PRE - CMP_N {1e3 * (figures['v(pre)'] - figures['v(cmp_n)']):.1f} mV")


if __name__ == "__main__":
    main(*sys.argv[1:3])

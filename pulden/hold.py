import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from pulden import noise
from pulden.measure import MeasureError, corner_figure, model_header, signoff_environment
from pulden.ngspice import SimulationError, models_folder, run_deck
from pulden.noise import NoiseError
from pulden.vtc import core

# Realisations of the hold cases. The standard error of a spread is 2.2% at 1000
# independent values. The windows of the current sources are not independent,
# because 1/f noise carries over from one to the next: at 1000 windows their hold
# errors scattered by about 3% over five runs, so they take 2500.
SAMPLING_COUNT = 1000
CURRENT_COUNT = 2500
SWEEP_START = 10.0  # Hz, below the lowest frequency that the realisations' mean keeps
SWEEP_DECADES = 8
SWEEP_POINTS = noise.POINTS_PER_DECADE * SWEEP_DECADES + 1
FULL_SCALE = 0.5  # V
SAMPLE_SPACING = 3  # sampling network's time constants between realisations
SETTLE_SPACING = 20  # time constants before the first realisation
RESET_STEPS = 2  # trnoise points of each integrator reset
RESET_CONDUCTANCE = 1e-3  # S, 0.85 ns on Cs
EDGE = 1e-9  # s, reset switch edges
MEAN_LIMIT = 0.01  # V, largest mean end voltage of an integrator
PREDICTION = Path("build/vtc/prediction.json")
SOURCES = ("sampling", "ramp", "mn1")


class HoldError(RuntimeError):
    pass


# BENCH

def _dut(diode):
    """vtc_core in track, the diode switch closed or open, the ramp and comparator input switches open."""
    nets = {
        "VDD": "vdd", "VSS": "0", "VIN": "xdut_vin", "SW_SMP": "hi", "SW_BOT": "hi", "SW_LS": "lo",
        "SW_DIO": "hi" if diode else "lo", "SW_RAMP": "lo", "SW_RAMPB": "hi", "SW_CIN": "lo",
        "SW_CINB": "hi", "SW_PRE": "hi", "ENB": "lo", "PB": "pb", "SREF": "sref", "CMP_P": "cmp_p",
        "CMP_N": "cmp_n", "TOP": "top", "BOT": "bot", "GATE": "gate", "DRAIN": "drain", "PRE": "pre",
    }
    missing = [port for port in core.PORTS if port not in nets]
    if missing:
        raise HoldError(f"the hold bench has no net for the ports {', '.join(missing)}")
    return "xdut " + " ".join(nets[port] for port in core.PORTS) + " vtc_core"


def _includes(netlist):
    """.include lines of one netlist path or of several."""
    paths = [netlist] if isinstance(netlist, (str, Path)) else list(netlist)
    if not paths:
        raise HoldError("no netlist to include")
    return [f".include {path}" for path in paths]


def _head(title, header, netlist, vdd, gate_line=None):
    """Models, the cells, the supply, the switch levels and vtc_ref holding SREF with EN high.

    With gate_line, a source holds PB at that level instead of vtc_ref. The hold
    transients take this, because their overlay sources drive held nodes and the
    circuit gives only the operating currents, which PB alone sets. vtc_ref took
    more than half of their run time.
    """
    reference = "xref vdd 0 vdd pb sref vtc_ref" if gate_line is None else f"VPB pb 0 {gate_line:.10g}"
    return [
        f"* {title}, written by pulden.hold",
        header.strip(),
        *_includes(netlist),
        "",
        "* BENCH",
        f"VVDD vdd 0 {vdd:g}",
        f"VHI hi 0 {vdd:g}",
        "VLO lo 0 0",
        reference,
    ]


def _held(vota):
    return [f"VGATE gate 0 {vota:.6g}", f"VDRAIN drain 0 {vota + FULL_SCALE / 2:.6g}"]


def vota_deck(header, netlist, vdd):
    """Operating point in track with the diode closed: the gate node sits at Vota."""
    return "\n".join([
        *_head("Vota of vtc_core in track", header, netlist, vdd),
        f"VIN xdut_vin 0 {FULL_SCALE:g}",
        _dut(diode=True),
        "",
        ".control",
        "op",
        "let vota = v(gate)",
        "print vota",
        ".endc",
        ".end",
        "",
    ])


def noise_deck(header, netlist, vdd, vota):
    """.noise of the three overlay sources at one operating point.

    The core tracks a full-scale input, the gate node is held at Vota and MN1's
    drain at mid-scale above it. The Cs voltage gives the sampling network, with
    its input-referred density at VIN; the currents into the two held nodes give
    the ramp source and MN1, turned into volts by 1 ohm CCVS.
    """
    sweep = f"dec {noise.POINTS_PER_DECADE} {SWEEP_START:g} {SWEEP_START * 10 ** SWEEP_DECADES:g}"
    return "\n".join([
        *_head("overlay sources of vtc_core, .noise", header, netlist, vdd),
        f"VIN xdut_vin 0 {FULL_SCALE:g} ac 1",
        _dut(diode=False),
        *_held(vota),
        "HRAMP out_ramp 0 VGATE 1",
        "HMN1 out_mn1 0 VDRAIN 1",
        "",
        ".control",
        "op",
        "let ramp_current = i(vgate)",
        "let mn1_current = -i(vdrain)",
        "let gate_line = v(pb)",
        "print ramp_current mn1_current gate_line",
        f"noise v(top,bot) vin {sweep}",
        "setplot noise1",
        "wrdata sampling_out.noise onoise_spectrum",
        "wrdata sampling_in.noise inoise_spectrum",
        f"noise v(out_ramp) vin {sweep}",
        "setplot noise3",
        "wrdata ramp.noise onoise_spectrum",
        f"noise v(out_mn1) vin {sweep}",
        "setplot noise5",
        "wrdata mn1.noise onoise_spectrum",
        ".endc",
        ".end",
        "",
    ])


# DENSITIES

def resolve_netlists(netlist):
    """Absolute paths of one netlist or of several; a missing file fails."""
    paths = [netlist] if isinstance(netlist, (str, Path)) else list(netlist)
    if not paths:
        raise HoldError("no netlist given")
    resolved = []
    for path in paths:
        path = Path(path).resolve()
        if not path.is_file():
            raise HoldError(f"no netlist at {path}")
        resolved.append(path)
    return resolved if len(resolved) > 1 else resolved[0]


def _read(folder, name):
    return noise.read_noise(Path(folder) / name, points=SWEEP_POINTS, stop=SWEEP_START * 10 ** SWEEP_DECADES)


def densities(header, netlist, vdd, folder):
    """Runs Vota and the three .noise in folder; returns the operating point and each density.

    Densities are one-sided: sampling_out (V^2/Hz across Cs), sampling_in (V^2/Hz
    at VIN), ramp and mn1 (A^2/Hz into the held nodes), on one frequency list.
    """
    folder = Path(folder)
    netlist = resolve_netlists(netlist)
    for name in ("sampling_out.noise", "sampling_in.noise", "ramp.noise", "mn1.noise"):
        (folder / name).unlink(missing_ok=True)

    figures = run_deck(vota_deck(header, netlist, vdd), folder, "vota")
    if "vota" not in figures:
        raise HoldError(f"{folder / 'vota.sp'} printed no Vota")
    vota = figures["vota"]
    if not 0 < vota < vdd - FULL_SCALE:
        raise HoldError(f"Vota = {vota:.4g} V leaves no room for a full-scale drain")

    figures = run_deck(noise_deck(header, netlist, vdd, vota), folder, "noise")
    for name in ("ramp_current", "mn1_current", "gate_line"):
        if name not in figures:
            raise HoldError(f"{folder / 'noise.sp'} printed no {name}")

    frequencies, sampling_out = _read(folder, "sampling_out.noise")
    series = {"sampling_out": sampling_out}
    for name in ("sampling_in", "ramp", "mn1"):
        other, values = _read(folder, f"{name}.noise")
        if other != frequencies:
            raise HoldError(f"{name}.noise has other frequencies than sampling_out.noise")
        series[name] = values
    return {"vota": vota, "ramp_current": figures["ramp_current"], "mn1_current": figures["mn1_current"],
            "gate_line": figures["gate_line"], "frequencies": frequencies, **series}


def fits(data, ramp_time):
    """White and 1/f fits of the three sources below a few times 1/T_ramp.

    The two currents keep their 1/f term, and their white term is set so that the
    noise bench's window (the full-scale ramp, its realisations a conversion
    apart) passes what the whole .noise density passes.
    """
    low, high = noise.band(ramp_time)
    frequencies = data["frequencies"]
    result = {"sampling": noise.fit_density(frequencies, data["sampling_in"], high, low)}
    for name in ("ramp", "mn1"):
        fit = noise.fit_density(frequencies, data[name], high, low)
        result[name] = noise.window_matched(fit, frequencies, data[name], ramp_time, noise.NOISE_REALISATIONS,
                                            noise.CONVERSION_PERIOD)
    return result


def transfer(data):
    """|H|^2 from VIN to the Cs voltage at each frequency."""
    return [out / inp if inp > 0 else 0.0 for out, inp in zip(data["sampling_out"], data["sampling_in"])]


def predicted_terms(data, source_fits, cs, ramp_time, count, period):
    """Sampled term, slope term and total (V rms) at the end of a full-scale slope.

    Both terms come from the densities that the overlay injects: the sampling
    fit through the network's own |H|^2, and the ramp fit integrated on Cs over
    the full-scale ramp. MN1 moves the Cs voltage only through the gate node's
    capacitance and is left out.
    """
    frequencies = data["frequencies"]
    sampled = [source_fits["sampling"].density(f) * h for f, h in zip(frequencies, transfer(data))]
    ramp = [source_fits["ramp"].density(f) for f in frequencies]
    sampled_v2 = noise.window_variance(frequencies, sampled, 0, count, period)
    slope_v2 = noise.window_variance(frequencies, ramp, ramp_time, count, period) / cs ** 2
    return {"sampled_v": math.sqrt(sampled_v2), "slope_v": math.sqrt(slope_v2),
            "total_v": math.sqrt(sampled_v2 + slope_v2)}


# HOLD CASES

def _time_constant(source_fits, cs, temp_c):
    resistance = source_fits["sampling"].white / (4 * noise.BOLTZMANN * noise.kelvin(temp_c))
    return resistance * cs


def sampling_deck(header, netlist, vdd, vota, gate_line, source, spacing, count):
    settle = SETTLE_SPACING * spacing / SAMPLE_SPACING
    stop = settle + (count + 1) * spacing
    return "\n".join([
        *_head("sampling network hold case", header, netlist, vdd, gate_line),
        f"VIN vin 0 {FULL_SCALE:g}",
        *source.lines(),
        _dut(diode=False),
        *_held(vota),
        "",
        ".control",
        f"tran {source.step:.6g} {stop:.6g} 0 {source.step:.6g}",
        "let vcs = v(top) - v(bot)",
        "wrdata sampling.tran vcs",
        ".endc",
        ".end",
        "",
    ]), [settle + index * spacing for index in range(1, count + 1)]


def reset_source(step, window):
    """The integrators' reset level, the period of its windows and the time that each window opens.

    The reset lasts RESET_STEPS trnoise points and has ended when a window opens.
    Its edges lie near halfway between two trnoise points, because an edge that
    meets a trnoise breakpoint stalls the time step, and the next reset starts
    only after the window's end has been sampled.
    """
    period = window + RESET_STEPS * step
    release = 1.5 * step
    line = f"VRESET reset 0 PULSE(1 0 {release - EDGE:.9g} {EDGE:g} {EDGE:g} {window + EDGE / 2:.9g} {period:.9g})"
    return line, period, release


def integrator(name, ammeter, current, cs):
    """A capacitor cs charged by the current into the held node of ammeter less its operating current.

    A conductance switched smoothly by the reset level empties it; an ideal switch
    stalled the time step.
    """
    node = f"int_{name}"
    label = name.upper()
    return [
        f"F{label} 0 {node} {ammeter} 1",
        f"I{label} {node} 0 {current:.10g}",
        f"C{label} {node} 0 {cs:.6g}",
        f"B{label} {node} 0 I = v({node}) * v(reset) * {RESET_CONDUCTANCE:g}",
    ]


def current_deck(header, netlist, vdd, vota, gate_line, currents, sources, cs, window, count):
    """Both current sources into their held nodes, each integrated on cs over window s after a reset."""
    steps = {source.step for source in sources}
    if len(steps) != 1:
        raise HoldError("the current sources of the overlay have different trnoise steps")
    step = steps.pop()
    reset, period, release = reset_source(step, window)
    lines = [
        *_head("ramp source and MN1 hold cases", header, netlist, vdd, gate_line),
        f"VIN xdut_vin 0 {FULL_SCALE:g}",
        _dut(diode=False),
        *_held(vota),
    ]
    for source in sources:
        lines += source.lines()
    lines += [
        "",
        "* INTEGRATORS",
        reset,
        # The drain current of MN1 leaves VDRAIN, so its ammeter reads it negative.
        *integrator("ramp", "VGATE", currents["ramp"], cs),
        *integrator("mn1", "VDRAIN", -currents["mn1"], cs),
        "",
        ".control",
        f"tran {step:.9g} {(count + 1) * period:.9g} 0 {step:.9g}",
        "wrdata currents.tran v(int_ramp) v(int_mn1)",
        ".endc",
        ".end",
        "",
    ]
    ends = [index * period + release + window for index in range(count)]
    return "\n".join(lines), ends, period


def read_waveform(path, columns, stop):
    """Time and value columns of a wrdata file (time, value pairs); fails when garbled or short of stop s."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise HoldError(f"no waveform at {path}: {error.strerror}") from error
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise HoldError(f"{path} line {number} is not a row of numbers: {line.strip()!r}") from None
        if len(values) != 2 * columns or not all(math.isfinite(value) for value in values):
            raise HoldError(f"{path} line {number} does not hold {columns} time and value pairs")
        rows.append(values)
    if len(rows) < 2:
        raise HoldError(f"{path} holds {len(rows)} rows")
    data = numpy.array(rows)
    time = data[:, 0]
    if numpy.any(numpy.diff(time) < 0):
        raise HoldError(f"{path}: time runs backwards")

    # ngspice writes a breakpoint's time twice; the later row stands.
    keep = numpy.append(numpy.diff(time) > 0, True)
    data, time = data[keep], time[keep]
    if time[-1] < stop * (1 - 1e-6):
        raise HoldError(f"{path} stops at {time[-1]:g} s, short of {stop:g} s; truncated")
    return time, [data[:, 2 * index + 1] for index in range(columns)]


def spread(time, values, instants):
    """Sample standard deviation (ddof 1) and mean of values at the instants, linearly interpolated."""
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise HoldError("an instant lies outside the waveform")
    samples = numpy.interp(instants, time, values)
    return float(numpy.std(samples, ddof=1)), float(numpy.mean(samples))


def check_mean(name, mean):
    """An integrator whose windows end far from zero on average has its operating current left in."""
    if not abs(mean) <= MEAN_LIMIT:
        raise HoldError(f"the {name} integrator ends at {mean:.4g} V on average; its operating current "
                        f"is not cancelled")


def hold_error(measured, expected):
    """Signed error in % of a measured spread against its expected one."""
    if not (math.isfinite(measured) and math.isfinite(expected)) or expected <= 0 or measured < 0:
        raise HoldError(f"spread {measured!r} against {expected!r} gives no error")
    return (measured / expected - 1) * 100


def run_holds(header, netlist, vdd, temp_c, cs, ramp_time, folder, counts=(SAMPLING_COUNT, CURRENT_COUNT),
              corner="corner"):
    """The three hold cases of one corner: overlay from .noise, then the transients. Returns a report."""
    folder = Path(folder)
    data = densities(header, netlist, vdd, folder)
    source_fits = fits(data, ramp_time)
    nets = {"sampling": ("xdut_vin", "vin"), "ramp": ("gate", "0"), "mn1": ("drain", "0")}
    sources = {source.name: source
               for source in noise.overlay_sources(source_fits, cs, ramp_time, temp_c, nets)}
    (folder / "overlay.sp").write_text(noise.overlay_text(corner, sources.values()))
    frequencies = data["frequencies"]
    results = {}

    # SAMPLING NETWORK
    count = counts[0]
    spacing = SAMPLE_SPACING * _time_constant(source_fits, cs, temp_c)
    deck, instants = sampling_deck(header, netlist, vdd, data["vota"], data["gate_line"], sources["sampling"],
                                   spacing, count)
    (folder / "sampling.tran").unlink(missing_ok=True)
    run_deck(deck, folder, "sampling")
    time, (vcs,) = read_waveform(folder / "sampling.tran", 1, instants[-1])
    measured, _ = spread(time, vcs, instants)
    expected = math.sqrt(noise.window_variance(frequencies, data["sampling_out"], 0, count, spacing))
    results["sampling"] = (measured, expected, count)

    # CURRENT SOURCES
    count = counts[1]
    currents = {"ramp": data["ramp_current"], "mn1": data["mn1_current"]}
    deck, ends, period = current_deck(header, netlist, vdd, data["vota"], data["gate_line"], currents,
                                      [sources["ramp"], sources["mn1"]], cs, ramp_time, count)
    (folder / "currents.tran").unlink(missing_ok=True)
    run_deck(deck, folder, "currents")
    time, waves = read_waveform(folder / "currents.tran", 2, ends[-1])
    for name, wave in zip(("ramp", "mn1"), waves):
        measured, mean = spread(time, wave, ends)
        check_mean(name, mean)
        expected = math.sqrt(noise.window_variance(frequencies, data[name], ramp_time, count, period)) / cs
        results[name] = (measured, expected, count)

    terms = predicted_terms(data, source_fits, cs, ramp_time, noise.NOISE_REALISATIONS,
                            noise.CONVERSION_PERIOD)
    return {
        "corner": corner,
        "vota_v": data["vota"],
        "currents_a": currents,
        "cs_f": cs,
        "ramp_s": ramp_time,
        "sampling_spacing_s": spacing,
        "window_period_s": period,
        "fits": {name: {"white": fit.white, "flicker": fit.flicker, "corner_hz": fit.corner(),
                        "band_hz": [fit.low, fit.high], "worst_deviation": fit.worst, "raised": fit.raised}
                 for name, fit in source_fits.items()},
        "holds": {name: {"measured_v": measured, "expected_v": expected, "count": count,
                         "error_pct": hold_error(measured, expected)}
                  for name, (measured, expected, count) in results.items()},
        "terms": terms,
    }


# PREDICTION

def predict_corner(corner, netlist, cs, ramp_time, folder):
    """Densities, fits, overlay and predicted noise terms of one corner from the schematic netlist."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = corner.header(models_folder())
    data = densities(header, netlist, corner.vdd, folder)
    source_fits = fits(data, ramp_time)
    overlay = noise.overlay_text(corner.name, noise.overlay_sources(source_fits, cs, ramp_time, corner.temp))
    terms = predicted_terms(data, source_fits, cs, ramp_time, noise.NOISE_REALISATIONS,
                            noise.CONVERSION_PERIOD)
    return {
        "vota_v": data["vota"],
        "ramp_current_a": data["ramp_current"],
        "mn1_current_a": data["mn1_current"],
        "fits": {name: {"white": fit.white, "flicker": fit.flicker, "band_hz": [fit.low, fit.high],
                        "worst_deviation": fit.worst, "raised": fit.raised}
                 for name, fit in source_fits.items()},
        "sampled_uv": terms["sampled_v"] * 1e6,
        "slope_uv": terms["slope_v"] * 1e6,
        "total_uv": terms["total_v"] * 1e6,
    }, overlay


def predict_noise(corners, netlist, sizing_corners, folder, workers=2):
    """Predicted noise terms at every corner, and each corner's overlay text, from .noise of the core."""
    folder = Path(folder)

    def one(corner):
        entry = sizing_corners.get(corner.name)
        if entry is None:
            raise HoldError(f"the sizing has no corner {corner.name}")
        return predict_corner(corner, netlist, entry["cs_f"], entry["ramp_s"], folder / corner.name)

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        results = list(pool.map(one, corners))
    report = {corner.name: result for corner, (result, _) in zip(corners, results)}
    overlays = {corner.name: overlay for corner, (_, overlay) in zip(corners, results)}
    worst = max(report, key=lambda name: report[name]["total_uv"])
    return {
        "generator": ("python3 -m pulden build (pulden.hold.predict_noise), "
                      ".noise of the vtc_core and vtc_ref schematics"),
        "realisations": noise.NOISE_REALISATIONS,
        "conversion_period_s": noise.CONVERSION_PERIOD,
        "worst": {"corner": worst, **{key: report[worst][key] for key in ("sampled_uv", "slope_uv", "total_uv")}},
        "corners": report,
    }, overlays


# COMMAND BENCH

def corner_sizing(prediction, corner):
    """Cs (F) and the full-scale ramp (s) of a corner from prediction.json."""
    return corner_figure(prediction, corner, "cs_f"), corner_figure(prediction, corner, "ramp_s")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pulden.hold")
    parser.add_argument("--prediction", default=str(PREDICTION))
    arguments = parser.parse_args(argv)

    try:
        corner = signoff_environment("SIGNOFF_CORNER")
        folder = Path(signoff_environment("SIGNOFF_DIR"))
        netlist = signoff_environment("SIGNOFF_NETLIST")
        header = model_header()
        vdd = noise._number("SIGNOFF_VDD", float(signoff_environment("SIGNOFF_VDD")))
        temp_c = float(signoff_environment("SIGNOFF_TEMP"))
        cs, ramp_time = corner_sizing(arguments.prediction, corner)
        report = run_holds(header, netlist, vdd, temp_c, cs, ramp_time, folder, corner=corner)
    except (HoldError, MeasureError, NoiseError, SimulationError, ValueError) as error:
        print(f"noise_hold: {error}", file=sys.stderr)
        return 1

    (folder / "hold.json").write_text(json.dumps(report, indent=1) + "\n")
    print(f"vota = {report['vota_v']:.6g}")
    for name in SOURCES:
        hold = report["holds"][name]
        print(f"{name}_hold_error_pct = {abs(hold['error_pct']):.4g}")
        print(f"{name}_hold_signed_pct = {hold['error_pct']:.4g}")
        print(f"{name}_hold_uv = {hold['measured_v'] * 1e6:.5g}")
        print(f"{name}_noise_uv = {hold['expected_v'] * 1e6:.5g}")
        print(f"{name}_realisations = {hold['count']}")
        print(f"{name}_fit_deviation_pct = {report['fits'][name]['worst_deviation'] * 100:.4g}")
        print(f"{name}_white_raised = {report['fits'][name]['raised']:.4g}")
    for name, value in report["terms"].items():
        print(f"predicted_{name.removesuffix('_v')}_uv = {value * 1e6:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

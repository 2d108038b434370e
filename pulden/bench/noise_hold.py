import argparse
import json
import math
import sys
from pathlib import Path

from pulden import noise
from pulden.bench.common import (
    FULL_SCALE, PREDICTION, MeasureError, corner_figure, hold_error, model_header, read_waveform,
    signoff_environment, spread,
)
from pulden.ngspice import SimulationError, run_deck
from pulden.noise import NoiseError
from pulden.vtc.noise_prediction import (
    HoldError, core_instance, deck_head, densities, fits, held_nodes, predicted_terms,
)

# Realisations of the hold cases. The standard error of a spread is 2.2% at 1000
# independent values. The windows of the current sources are not independent,
# because 1/f noise carries over from one to the next: at 1000 windows their hold
# errors scattered by about 3% over five runs, so they take 2500.
SAMPLING_COUNT = 1000
CURRENT_COUNT = 2500
SAMPLE_SPACING = 3  # sampling network's time constants between realisations
SETTLE_SPACING = 20  # time constants before the first realisation
RESET_STEPS = 2  # trnoise points of each integrator reset
RESET_CONDUCTANCE = 1e-3  # S, 0.85 ns on Cs
EDGE = 1e-9  # s, reset switch edges
MEAN_LIMIT = 0.01  # V, largest mean end voltage of an integrator
SOURCES = ("sampling", "ramp", "mn1")
WRITER = "pulden.bench.noise_hold"


# HOLD CASES

def _time_constant(source_fits, cs, temp_c):
    resistance = source_fits["sampling"].white / (4 * noise.BOLTZMANN * noise.kelvin(temp_c))
    return resistance * cs


def sampling_deck(header, netlist, vdd, vota, gate_line, source, spacing, count):
    settle = SETTLE_SPACING * spacing / SAMPLE_SPACING
    stop = settle + (count + 1) * spacing
    return "\n".join([
        *deck_head("sampling network hold case", header, netlist, vdd, gate_line, WRITER),
        f"VIN vin 0 {FULL_SCALE:g}",
        *source.lines(),
        core_instance(diode=False),
        *held_nodes(vota),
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
        *deck_head("ramp source and MN1 hold cases", header, netlist, vdd, gate_line, WRITER),
        f"VIN xdut_vin 0 {FULL_SCALE:g}",
        core_instance(diode=False),
        *held_nodes(vota),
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


def check_mean(name, mean):
    """An integrator whose windows end far from zero on average has its operating current left in."""
    if not abs(mean) <= MEAN_LIMIT:
        raise HoldError(f"the {name} integrator ends at {mean:.4g} V on average; its operating current "
                        f"is not cancelled")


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


# POST SCRIPT

def corner_sizing(prediction, corner):
    """Cs (F) and the full-scale ramp (s) of a corner from prediction.json."""
    return corner_figure(prediction, corner, "cs_f"), corner_figure(prediction, corner, "ramp_s")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pulden.bench.noise_hold")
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

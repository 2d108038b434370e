import argparse
import json
import math
import sys
from pathlib import Path

import numpy

from pulden import noise
from pulden.bench.common import (
    PREDICTION, HoldError, MeasureError, corner_vota, hold_error, offset as passage, read_waveform,
    signoff_environment, spread,
)
from pulden.ngspice import SimulationError, run_deck
from pulden.noise import Fit, NoiseError, OverlaySource


SWEEP_START = 1e3  # Hz
SWEEP_STOP = 1e10  # Hz, far above the first stage's pole
SWEEP_POINTS = noise.POINTS_PER_DECADE * round(math.log10(SWEEP_STOP / SWEEP_START)) + 1
OFFSET_SPAN = 0.02  # V each side of Vota in the trip sweep
OFFSET_STEP = 2e-5  # V
BAND_POLES = 3  # the fit reaches this many times the first stage's corner frequency
COUNT = 1000  # realisations of the hold check; 2.2% standard error of the spread
SAMPLE_SPACING = 3  # time constants between realisations
SETTLE_SPACING = 20  # time constants before the first
MARGIN_SIGMAS = 4.0  # FIRST at balance this many spreads away from its trip level at least


class CmpNoiseError(RuntimeError):
    pass


def _head(title, header, netlist, vdd):
    return [
        f"* {title}, written by pulden.bench.cmp_noise_hold",
        header.strip(),
        f".include {netlist}",
        "",
        "* BENCH",
        f"VVDD vdd 0 {vdd:g}",
        f"VEN en 0 {vdd:g}",
        "xdut vdd 0 en cmp_p cmp_n crossed vtc_cmp",
    ]


def balance_deck(header, netlist, vdd, vota):
    """The trip sweep of CMP_P with CMP_N held at the corner's Vota."""
    return "\n".join([
        *_head("Vota and trip of vtc_cmp", header, netlist, vdd),
        f"VOTA vota 0 {vota:.10g}",
        "EN cmp_n 0 vota 0 1",
        "EP cmp_p 0 vota sweep 1",
        "VSWEEP sweep 0 0",
        "",
        ".control",
        "op",
        "let vota = v(vota)",
        "let first = v(xdut.first)",
        "print vota first",
        f"dc VSWEEP {-OFFSET_SPAN:g} {OFFSET_SPAN:g} {OFFSET_STEP:g}",
        "wrdata trip.dc v(crossed) v(xdut.first)",
        ".endc",
        ".end",
        "",
    ])


def noise_deck(header, netlist, vdd, vota):
    """.noise at FIRST with both inputs at Vota, and the transfers of a test current into each side."""
    sweep = f"dec {noise.POINTS_PER_DECADE} {SWEEP_START:g} {SWEEP_STOP:g}"
    return "\n".join([
        *_head("input-referred noise of vtc_cmp, .noise", header, netlist, vdd),
        f"VN cmp_n 0 {vota:.10g}",
        f"VP cmp_p 0 {vota:.10g} ac 1",
        "ITA xdut.FIRST xdut.TAIL dc 0 ac 0",
        "ITB xdut.MIRROR xdut.TAIL dc 0 ac 0",
        "",
        ".control",
        "op",
        "let first = v(xdut.first)",
        "print first",
        f"noise v(xdut.first) vp {sweep}",
        "setplot noise1",
        "wrdata first_out.noise onoise_spectrum",
        "wrdata first_in.noise inoise_spectrum",
        "alter vp ac = 0",
        "alter ita ac = 1",
        f"ac {sweep}",
        "wrdata side_a.ac vm(xdut.first)",
        "alter ita ac = 0",
        "alter itb ac = 1",
        f"ac {sweep}",
        "wrdata side_b.ac vm(xdut.first)",
        ".endc",
        ".end",
        "",
    ])


# FIGURES

def trip(inputs, output, first, vdd):
    """Input offset (V) where CROSSED passes vdd/2 and FIRST's level (V) there."""
    try:
        where = passage(inputs, output, vdd)
    except MeasureError as error:
        raise CmpNoiseError(str(error)) from None
    order = numpy.argsort(inputs)
    return where, float(numpy.interp(where, numpy.asarray(inputs)[order], numpy.asarray(first)[order]))


def corner_frequency(frequencies, gain):
    """Lowest frequency (Hz) where the gain falls to its first value over sqrt 2, log-interpolated."""
    target = gain[0] / math.sqrt(2)
    for index in range(1, len(gain)):
        if gain[index] <= target:
            f1, f2 = math.log(frequencies[index - 1]), math.log(frequencies[index])
            g1, g2 = gain[index - 1], gain[index]
            return math.exp(f1 + (g1 - target) / (g1 - g2) * (f2 - f1))
    raise CmpNoiseError("the first stage's gain never falls by 3 dB within the sweep")


def side_gm(gain, side_gain):
    """Transconductance (S) that turns a side's drain current into the input's effect at FIRST."""
    if not (gain > 0 and side_gain > 0):
        raise CmpNoiseError(f"no transfer to FIRST (input {gain!r} V/V, side {side_gain!r} V/A)")
    return gain / side_gain


def scaled(fit, gm):
    """Current density of one input side: half the input-referred density times gm squared."""
    factor = gm * gm / 2
    return Fit(fit.white * factor, fit.flicker * factor, fit.low, fit.high, fit.worst)


def overlay(fit, gm_a, gm_b, step):
    """The comparator's two overlay sources, one per input side from drain to source."""
    return [OverlaySource("cmp_a", "current", "xdut.FIRST", "xdut.TAIL", scaled(fit, gm_a), step),
            OverlaySource("cmp_b", "current", "xdut.MIRROR", "xdut.TAIL", scaled(fit, gm_b), step)]


def hold_deck(header, netlist, vdd, vota, sources, spacing, count):
    settle = SETTLE_SPACING * spacing / SAMPLE_SPACING
    stop = settle + (count + 1) * spacing
    step = sources[0].step
    lines = [
        *_head("comparator overlay hold case", header, netlist, vdd),
        f"VN cmp_n 0 {vota:.10g}",
        f"VP cmp_p 0 {vota:.10g}",
    ]
    for source in sources:
        lines += source.lines()
    lines += [
        "",
        ".control",
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        "wrdata hold.tran v(xdut.first)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), [settle + index * spacing for index in range(1, count + 1)]


def _read_series(path, what):
    try:
        return noise.read_noise(path, points=SWEEP_POINTS, stop=SWEEP_STOP)
    except NoiseError as error:
        raise CmpNoiseError(f"{what}: {error}") from None


def run(header, netlist, vdd, folder, vota, count=COUNT):
    """Vota, trip, .noise, overlay and hold check of one corner; returns a report."""
    folder = Path(folder)
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise CmpNoiseError(f"no netlist at {netlist}")
    for name in ("trip.dc", "first_out.noise", "first_in.noise", "side_a.ac", "side_b.ac", "hold.tran"):
        (folder / name).unlink(missing_ok=True)

    # BALANCE
    figures = run_deck(balance_deck(header, netlist, vdd, vota), folder, "balance")
    if "vota" not in figures:
        raise CmpNoiseError(f"{folder / 'balance.sp'} printed no Vota")
    vota = figures["vota"]
    try:
        inputs, (crossed, first) = read_waveform(folder / "trip.dc", 2, OFFSET_SPAN)
    except HoldError as error:
        raise CmpNoiseError(str(error)) from None
    offset, first_trip = trip(inputs, crossed, first, vdd)

    # NOISE AND TRANSFERS
    figures = run_deck(noise_deck(header, netlist, vdd, vota), folder, "noise")
    if "first" not in figures:
        raise CmpNoiseError(f"{folder / 'noise.sp'} printed no FIRST level")
    frequencies, out = _read_series(folder / "first_out.noise", "output noise")
    other, inp = _read_series(folder / "first_in.noise", "input-referred noise")
    sides = []
    for name in ("side_a.ac", "side_b.ac"):
        side_frequencies, side = _read_series(folder / name, name)
        if side_frequencies != frequencies or other != frequencies:
            raise CmpNoiseError(f"{name} has other frequencies than the .noise run")
        sides.append([math.sqrt(value) for value in side])
    gain = [math.sqrt(o / i) if i > 0 else 0.0 for o, i in zip(out, inp)]
    pole = corner_frequency(frequencies, gain)
    tau = 1 / (2 * math.pi * pole)
    gm_a, gm_b = side_gm(gain[0], sides[0][0]), side_gm(gain[0], sides[1][0])

    # FIGURES AT BALANCE
    total = math.sqrt(noise.window_variance(frequencies, out, 0, noise.NOISE_REALISATIONS,
                                            noise.CONVERSION_PERIOD)) / gain[0]
    wide = noise.total_rms(frequencies, out) / gain[0]

    # OVERLAY
    fit = noise.fit_density(frequencies, inp, BAND_POLES * pole, SWEEP_START)
    step = tau / noise.STEPS_PER_TIME_CONSTANT
    sources = overlay(fit, gm_a, gm_b, step)
    (folder / "overlay.sp").write_text(noise.overlay_text(signoff_corner_name(), sources))

    # HOLD CHECK
    spacing = SAMPLE_SPACING * tau
    deck, instants = hold_deck(header, netlist, vdd, vota, sources, spacing, count)
    run_deck(deck, folder, "hold")
    try:
        time, (wave,) = read_waveform(folder / "hold.tran", 1, instants[-1])
        measured, mean = spread(time, wave, instants)
    except HoldError as error:
        raise CmpNoiseError(str(error)) from None
    expected = math.sqrt(noise.window_variance(frequencies, out, 0, count, spacing))
    margin = abs(first_trip - mean) / measured if measured > 0 else math.inf
    if margin < MARGIN_SIGMAS:
        raise CmpNoiseError(f"FIRST sits {margin:.2f} spreads from its trip level at balance, fewer than "
                            f"{MARGIN_SIGMAS:g}; the second stage leaves its rail and the stage is not linear")
    return {
        "vota_v": vota, "offset_v": offset, "first_v": figures["first"], "first_trip_v": first_trip,
        "gain": gain[0], "pole_hz": pole, "tau_s": tau, "gm_a_s": gm_a, "gm_b_s": gm_b,
        "noise_v": total, "noise_wide_v": wide,
        "fit": {"white": fit.white, "flicker": fit.flicker, "band_hz": [fit.low, fit.high], "worst": fit.worst},
        "hold": {"measured_v": measured / gain[0], "expected_v": expected / gain[0], "count": count,
                 "spacing_s": spacing, "error_pct": hold_error(measured, expected), "margin_sigmas": margin},
    }


def signoff_corner_name():
    try:
        return signoff_environment("SIGNOFF_CORNER")
    except MeasureError:
        return "corner"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pulden.bench.cmp_noise_hold")
    parser.add_argument("--count", type=int, default=COUNT)
    parser.add_argument("--prediction", default=str(PREDICTION))
    arguments = parser.parse_args(argv)
    try:
        folder = Path(signoff_environment("SIGNOFF_DIR"))
        netlist = signoff_environment("SIGNOFF_NETLIST")
        header = f".include {signoff_environment('SIGNOFF_HEADER')}"
        vdd = float(signoff_environment("SIGNOFF_VDD"))
        vota = corner_vota(arguments.prediction, signoff_environment("SIGNOFF_CORNER"))
        report = run(header, netlist, vdd, folder, vota, arguments.count)
    except (CmpNoiseError, MeasureError, NoiseError, SimulationError, ValueError) as error:
        print(f"cmp_noise_hold: {error}", file=sys.stderr)
        return 1

    (folder / "cmp_noise.json").write_text(json.dumps(report, indent=1) + "\n")
    hold = report["hold"]
    print(f"noise_uv = {report['noise_v'] * 1e6:.5g}")
    print(f"noise_wide_uv = {report['noise_wide_v'] * 1e6:.5g}")
    print(f"tau_ns = {report['tau_s'] * 1e9:.4g}")
    print(f"gain = {report['gain']:.4g}")
    print(f"gm_a_us = {report['gm_a_s'] * 1e6:.4g}")
    print(f"gm_b_us = {report['gm_b_s'] * 1e6:.4g}")
    print(f"offset_mv = {abs(report['offset_v']) * 1e3:.4g}")
    print(f"white_nv = {math.sqrt(report['fit']['white']) * 1e9:.4g}")
    print(f"fit_deviation_pct = {report['fit']['worst'] * 100:.4g}")
    print(f"hold_error_pct = {abs(hold['error_pct']):.4g}")
    print(f"hold_signed_pct = {hold['error_pct']:.4g}")
    print(f"hold_uv = {hold['measured_v'] * 1e6:.5g}")
    print(f"hold_noise_uv = {hold['expected_v'] * 1e6:.5g}")
    print(f"realisations = {hold['count']}")
    print(f"margin_sigmas = {hold['margin_sigmas']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

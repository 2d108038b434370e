import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from pulden.bench.common import (
    PREDICTION, HoldError, MeasureError, corner_vota, crossings, offset, print_figures, read_waveform,
    signoff_environment,
)

TRAN = "cmp_delay.tran"
OFFSET = "cmp_offset.dc"
TRAN_COLUMNS = ("cmp_p", "vota_ref", "crossed", "hold", "supply", "en", "cmp_n")
OFFSET_COLUMNS = ("cmp_p", "cmp_n", "crossed")

# Conversions of the deck: input (V) and slope (V/s), in this order
CONVERSIONS = ((0.05, 0.5e6), (0.5, 0.5e6), (0.05, 1.0e6), (0.5, 1.0e6))
INPUT_TOLERANCE = 2e-3  # V, on the input read back at START
SLOPE_TOLERANCE = 0.02  # relative
RELEASE = 5e-9  # s after START, when CMP_P has left VDD and follows the ramp
QUIET = 40e-9  # s, the span before START or before EN falls over which a current is averaged
OFF_SETTLE = 150e-9  # s after an EN edge before the off current is read
VOTA_TOLERANCE = 0.02  # V, bench diode against the build's Vota


@dataclass(frozen=True)
class Conversion:
    start: float  # s, HOLD through one half, falling
    end: float  # s, HOLD through one half, rising
    input: float  # V, CMP_P - Vota extrapolated back to START
    slope: float  # V/s, falling
    crossing: float  # s, CMP_P through the undisturbed Vota
    early: float  # s, crossing less the first CROSSED rise after START; 0 when none comes before
    delay: float  # s, first CROSSED rise after the crossing less the crossing
    kick: float  # V, CMP_N less Vota at the crossing


# EDGES

def first_after(edges, after, before=math.inf):
    inside = [edge for edge in edges if after <= edge < before]
    return inside[0] if inside else None


def delay(time, output, crossing, half, end=math.inf):
    """Time from crossing to the output's first rise through half before end; fails when none comes."""
    rise = first_after(crossings(time, output, half, rising=True), crossing, end)
    if rise is None:
        raise MeasureError(f"CROSSED never rises through {half:g} V after the crossing at {crossing * 1e9:.1f} ns")
    return rise - crossing


# CONVERSIONS

def conversions(time, waves, vdd):
    """Every conversion of the deck's waveforms, with its delay and any early rise."""
    half = vdd / 2
    starts = crossings(time, waves["hold"], 0.5, rising=False)
    ends = crossings(time, waves["hold"], 0.5, rising=True)
    if len(starts) == 0:
        raise MeasureError("the waveform holds no START (HOLD never falls)")
    difference = waves["cmp_p"] - waves["vota_ref"]
    rises = crossings(time, waves["crossed"], half, rising=True)
    found = []
    for start in starts:
        end = first_after(ends, start)
        if end is None:
            raise MeasureError(f"the conversion from {start * 1e9:.1f} ns has no end")
        if numpy.interp(start, time, waves["crossed"]) >= half:
            raise MeasureError(f"CROSSED is high at START, {start * 1e9:.1f} ns")
        crossing = first_after(crossings(time, difference, 0.0, rising=False), start + RELEASE, end)
        if crossing is None:
            raise MeasureError(f"CMP_P never falls through Vota in the conversion from {start * 1e9:.1f} ns")

        # Input and slope from a line through the ramp between release and crossing
        inside = (time >= start + RELEASE) & (time <= crossing)
        if numpy.count_nonzero(inside) < 3:
            raise MeasureError(f"the conversion from {start * 1e9:.1f} ns holds too few points")
        slope, intercept = numpy.polyfit(time[inside] - start, difference[inside], 1)

        first = first_after(rises, start, end)
        early = crossing - first if first is not None and first < crossing else 0.0
        found.append(Conversion(
            start=start, end=end, input=float(intercept), slope=float(-slope), crossing=crossing,
            early=early, delay=delay(time, waves["crossed"], crossing, half, end),
            kick=float(numpy.interp(crossing, time, waves["cmp_n"] - waves["vota_ref"]))))
    return found


def match(found, expected=CONVERSIONS):
    """The conversions in the deck's order, each checked against its input and slope."""
    if len(found) != len(expected):
        raise MeasureError(f"{len(found)} conversions where the deck runs {len(expected)}")
    for conversion, (level, slope) in zip(found, expected):
        if abs(conversion.input - level) > INPUT_TOLERANCE:
            raise MeasureError(f"conversion at {conversion.start * 1e9:.1f} ns starts at "
                               f"{conversion.input * 1e3:.2f} mV, not {level * 1e3:g} mV")
        if abs(conversion.slope / slope - 1) > SLOPE_TOLERANCE:
            raise MeasureError(f"conversion at {conversion.start * 1e9:.1f} ns falls at "
                               f"{conversion.slope * 1e-6:.4g} mV/ns, not {slope * 1e-6:g} mV/ns")
    return found


# CURRENTS

def mean_between(time, values, low, high):
    inside = (time >= low) & (time <= high)
    if numpy.count_nonzero(inside) < 2:
        raise MeasureError(f"no points between {low * 1e9:.1f} and {high * 1e9:.1f} ns")
    return float(numpy.mean(values[inside]))


def supply(time, waves, found, vdd):
    """Largest mean supply current with EN high (held and crossed), and with EN low, in A."""
    drawn = -waves["supply"]  # ngspice gives the current into the source's plus node
    on = []
    for conversion in found:
        on.append(mean_between(time, drawn, conversion.start - QUIET, conversion.start - 1e-9))
        on.append(mean_between(time, drawn, conversion.end - QUIET, conversion.end - 1e-9))
    en_rise = crossings(time, waves["en"], vdd / 2, rising=True)
    en_fall = crossings(time, waves["en"], vdd / 2, rising=False)
    if len(en_rise) != 1 or len(en_fall) != 1:
        raise MeasureError("EN must rise once and fall once in the deck")
    if time[-1] < en_fall[0] + OFF_SETTLE + QUIET:
        raise MeasureError("the waveform ends before the off current settles")
    off_spans = [(en_rise[0] - QUIET, en_rise[0] - 1e-9), (time[-1] - QUIET, time[-1])]
    off = [mean_between(time, drawn, low, high) for low, high in off_spans]
    output = max(float(numpy.max(waves["crossed"][(time >= low) & (time <= high)])) for low, high in off_spans)
    return max(on), max(off), output


# POST SCRIPT

def read_waves(path, names, stop=0.0):
    try:
        x, values = read_waveform(path, len(names), stop)
    except HoldError as error:
        raise MeasureError(str(error)) from None
    return x, dict(zip(names, values))


def cmp_delay(folder, vdd):
    folder = Path(folder)
    time, waves = read_waves(folder / TRAN, TRAN_COLUMNS)
    found = match(conversions(time, waves, vdd))
    current, off, off_output = supply(time, waves, found, vdd)
    _, sweep = read_waves(folder / OFFSET, OFFSET_COLUMNS, -math.inf)
    trip = offset(sweep["cmp_p"] - sweep["cmp_n"], sweep["crossed"], vdd)

    by_case = {(c.input > 0.2, c.slope > 0.75e6): c for c in found}
    slow_small, slow_large = by_case[(False, False)], by_case[(True, False)]
    fast_small, fast_large = by_case[(False, True)], by_case[(True, True)]
    differences = (slow_small.delay - slow_large.delay, fast_small.delay - fast_large.delay)
    return {
        "delay_ns": max(c.delay for c in found) * 1e9,
        "delay_50_ns": slow_small.delay * 1e9,
        "delay_500_ns": slow_large.delay * 1e9,
        "delay_50_fast_ns": fast_small.delay * 1e9,
        "delay_500_fast_ns": fast_large.delay * 1e9,
        "delay_difference_ns": max(abs(value) for value in differences) * 1e9,
        "difference_slow_ns": differences[0] * 1e9,
        "difference_fast_ns": differences[1] * 1e9,
        "early_ns": max(c.early for c in found) * 1e9,
        "kick_50_mv": min(slow_small.kick, fast_small.kick) * 1e3,
        "kick_500_mv": min(slow_large.kick, fast_large.kick) * 1e3,
        "offset_mv": abs(trip) * 1e3,
        "offset_signed_mv": trip * 1e3,
        "current_ua": current * 1e6,
        "off_na": off * 1e9,
        "off_crossed_v": off_output,
        "conversions": len(found),
    }


def bench_vota(folder, vota, tolerance=VOTA_TOLERANCE):
    """The bench diode's Vota against the build's; a bench that no longer matches the sizing fails."""
    time, waves = read_waves(Path(folder) / TRAN, TRAN_COLUMNS)
    bench = float(numpy.median(waves["vota_ref"]))
    if not abs(bench - vota) <= tolerance:
        raise MeasureError(f"the bench diode gives Vota = {bench:.4g} V, the build {vota:.4g} V; "
                           f"the deck's replica copy no longer matches the sizing")
    return bench


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m pulden.bench.cmp_delay").parse_args(argv)
    try:
        vdd = float(signoff_environment("SIGNOFF_VDD"))
        folder = signoff_environment("SIGNOFF_DIR")
        figures = cmp_delay(folder, vdd)
        vota = corner_vota(PREDICTION, signoff_environment("SIGNOFF_CORNER"))
        figures["vota_bench_mv"] = bench_vota(folder, vota) * 1e3
        figures["vota_build_mv"] = vota * 1e3
    except (MeasureError, ValueError) as error:
        print(f"pulden.bench.cmp_delay: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())

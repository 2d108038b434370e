import argparse
import cmath
import math
import re
import sys
from pathlib import Path

from pulden.bench.common import (
    PREDICTION, MeasureError, check_increasing, corner_figure, finite_values, prediction_error_pct,
    print_figures, read_columns, read_figures, read_prediction, settling_time, signoff_environment,
)

PREDICTION_KEY = "ref_settling_s"
EN_RISE = 50e-9  # s, mid EN edge in benches/ref_settle.sp
FLOOR_TOLERANCE = 1e-3  # V of SREF
DECK = "run.sp"  # the bench as signoff writes it into the run folder
MN1_LINE = re.compile(r"^\s*XMN1\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_nmos\b(.*)$", re.IGNORECASE | re.MULTILINE)
PARAMETER = re.compile(r"(\w+)\s*=\s*(\S+)")
OP_FIGURES = ("vota_v", "ramp_a", "reference_a", "ideal_a", "r_ohm", "supply_ua", "gate_line_v", "sref_v", "tap_v")


# LOOP GAIN

def phase_margin(frequencies, loop):
    """Unity-gain frequency (Hz) and phase margin (degrees) of a loop gain that is positive at low frequency.

    The phase is unwrapped along the sweep; the crossing is the first fall of |T|
    through 1, interpolated in log frequency.
    """
    frequencies = finite_values(frequencies, "frequencies")
    loop = [complex(value) for value in finite_values(loop, "loop gain")]
    if len(frequencies) != len(loop) or len(loop) < 2:
        raise MeasureError(f"{len(frequencies)} frequencies against {len(loop)} loop gains, two or more needed")
    check_increasing(frequencies, "frequencies")
    if frequencies[0] <= 0:
        raise MeasureError("frequencies must be positive")
    if any(value == 0 for value in loop):
        raise MeasureError("the loop gain is zero at some frequency")
    if abs(loop[0]) <= 1:
        raise MeasureError(f"|T| = {abs(loop[0]):.3g} at {frequencies[0]:g} Hz; the loop has no gain to lose")
    if loop[0].real <= 0:
        raise MeasureError(f"T = {loop[0]:.3g} at {frequencies[0]:g} Hz is not positive; the feedback is not negative")

    phases = [cmath.phase(loop[0])]
    for value in loop[1:]:
        step = cmath.phase(value) - phases[-1]
        step -= 2 * math.pi * round(step / (2 * math.pi))
        phases.append(phases[-1] + step)

    for index in range(1, len(loop)):
        if abs(loop[index]) < 1:
            low, high = math.log(abs(loop[index - 1])), math.log(abs(loop[index]))
            fraction = low / (low - high)
            log_f = math.log(frequencies[index - 1]) + fraction * (
                math.log(frequencies[index]) - math.log(frequencies[index - 1]))
            phase = phases[index - 1] + fraction * (phases[index] - phases[index - 1])
            return math.exp(log_f), 180 + math.degrees(phase)
    raise MeasureError(f"|T| stays above 1 up to {frequencies[-1]:g} Hz")


# OUTPUT FLOOR

def output_floor(shifts, sref, output, tolerance=FLOOR_TOLERANCE):
    """Lowest amplifier output at which SREF still lies within tolerance V of its unshifted value.

    shifts must start at 0 and increase; the output that goes with the last shift
    inside the band is returned. A sweep that never leaves the band raises, since
    its floor lies below the sweep.
    """
    shifts = finite_values(shifts, "shifts")
    sref = finite_values(sref, "sref")
    output = finite_values(output, "output")
    if not len(shifts) == len(sref) == len(output) or len(shifts) < 2:
        raise MeasureError(f"{len(shifts)} shifts, {len(sref)} SREF and {len(output)} output values; "
                           "equal counts of two or more needed")
    check_increasing(shifts, "shifts")
    if shifts[0] != 0:
        raise MeasureError(f"the sweep starts at {shifts[0]!r} V, not at 0")
    if not tolerance > 0:
        raise MeasureError(f"tolerance = {tolerance!r} must be positive")
    for index in range(1, len(shifts)):
        if abs(sref[index] - sref[0]) > tolerance:
            return output[index - 1]
    raise MeasureError(f"SREF stays within {tolerance * 1e3:g} mV over the whole sweep, so the floor lies below it")


# PREDICTION

def predicted_settling(corner, path=PREDICTION):
    """Reference settling time in s that the sizing predicts at corner."""
    return corner_figure(path, corner, PREDICTION_KEY)


def _microns(text, where):
    match = re.fullmatch(r"([0-9.eE+-]+)(u?)", text.strip())
    try:
        value = float(match.group(1)) * (1.0 if match.group(2) else 1e6)
    except (AttributeError, ValueError):
        raise MeasureError(f"{where}: {text!r} is no length") from None
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{where}: {text!r} is no positive length")
    return value


def deck_mn1(path):
    """w and l (um) of the bench's copy of MN1, from its XMN1 line."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    lines = MN1_LINE.findall(text)
    if len(lines) != 1:
        raise MeasureError(f"{path} holds {len(lines)} XMN1 lines of sg13_lv_nmos, one expected")
    parameters = {name.lower(): value for name, value in PARAMETER.findall(lines[0])}
    if "w" not in parameters or "l" not in parameters:
        raise MeasureError(f"{path}: XMN1 lacks w or l")
    return _microns(parameters["w"], f"{path} XMN1 w"), _microns(parameters["l"], f"{path} XMN1 l")


def predicted_mn1(path=PREDICTION):
    """w and l (um) of MN1 in the sizing's prediction."""
    entry = read_prediction(path).get("devices", {}).get("mn1")
    if not isinstance(entry, dict) or not isinstance(entry.get("w"), str) or not isinstance(entry.get("l"), str):
        raise MeasureError(f"{path} has no devices.mn1 with w and l")
    return _microns(entry["w"], f"{path} mn1 w"), _microns(entry["l"], f"{path} mn1 l")


def check_mn1(deck, prediction=PREDICTION):
    """Raises unless the bench's MN1 equals the sizing's, to 1 nm."""
    drawn, sized = deck_mn1(deck), predicted_mn1(prediction)
    if any(abs(a - b) > 1e-3 for a, b in zip(drawn, sized)):
        raise MeasureError(f"the bench's MN1 is {drawn[0]:g}/{drawn[1]:g} um but the sizing gives "
                           f"{sized[0]:g}/{sized[1]:g} um; update XMN1 in benches/ref_settle.sp")


# POST SCRIPT

def ref_settle(folder, corner, prediction=PREDICTION):
    folder = Path(folder)
    check_mn1(folder / DECK, prediction)
    op = read_figures(folder / "ref_settle_op.dat", OP_FIGURES)

    # START-UP
    rows = read_columns(folder / "ref_settle_tran.dat", 8, least=100)
    times = [row[0] for row in rows]
    settling = settling_time(times, [row[1] for row in rows], op["ramp_a"], EN_RISE)

    # LOOP GAIN
    rows = read_columns(folder / "ref_settle_loop.dat", 3)
    unity, margin = phase_margin([row[0] for row in rows], [complex(row[1], row[2]) for row in rows])

    # OUTPUT FLOOR
    rows = read_columns(folder / "ref_settle_floor.dat", 4)
    floor = output_floor([row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows])

    predicted = predicted_settling(corner, prediction)
    signed = prediction_error_pct(settling, predicted)
    return {
        "settling_us": settling * 1e6,
        "predicted_us": predicted * 1e6,
        "prediction_error_pct": abs(signed),
        "prediction_signed_pct": signed,
        "unity_mhz": unity / 1e6,
        "phase_margin_deg": margin,
        "floor_v": floor,
        "floor_margin_v": op["gate_line_v"] - floor,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pulden.bench.ref_settle")
    parser.add_argument("--prediction", default=str(PREDICTION))
    arguments = parser.parse_args(argv)
    try:
        figures = ref_settle(signoff_environment("SIGNOFF_DIR"), signoff_environment("SIGNOFF_CORNER"),
                             arguments.prediction)
    except MeasureError as error:
        print(f"pulden.bench.ref_settle: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())

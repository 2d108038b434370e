import argparse
import cmath
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy

from pulden.vtc.noise_prediction import HoldError

FULL_SCALE = 0.5  # V
BITS = 9
LSB = FULL_SCALE / 2**BITS  # V
PREDICTION = Path("build/vtc/prediction.json")
SETTLE_TOLERANCE = 1e-3  # relative

RECORD_LINE = re.compile(r"^(\w+) = (\S+)$")
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
NODE_LINE = re.compile(r"^(\S+) = (\S+)$")

# Nodes of the control logic as ngspice names them in an operating point, with the
# pieces NET__* of an extracted net. A node between two series devices
# (LOGIC_STACK_*) floats at what leakage leaves when both are off, so it is no logic node.
LOGIC_NODE = re.compile(
    r"^(?:out|xdut\.logic_(?!stack_)\w+|xdut\.(?:sw_(?:smp|bot|ls|dio|ramp|rampb|cin|cinb|holdb)|crossed|out)(?:__\w+)?)$",
    re.IGNORECASE)
LOGIC_LOW, LOGIC_HIGH = 0.2, 1.0  # V, a logic node between them may be metastable

# Generated decks
GENERATOR = "python3 -m pulden.bench.decks"
DUT = "xdut VDD 0 vin en smp start out vtc"
EDGE = 1e-9  # s
START_WIDTH = 50e-9  # s


class MeasureError(ValueError):
    pass


# NUMBERS

def finite_number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{name} = {value!r} is not a finite number")
    return float(value)


def finite_values(values, name):
    values = list(values)
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float, complex)) or not cmath.isfinite(value):
            raise MeasureError(f"{name} holds {value!r}, not a finite number")
    return values


def check_increasing(values, name):
    for index in range(1, len(values)):
        if not values[index] > values[index - 1]:
            raise MeasureError(f"{name} must increase: {values[index]!r} follows {values[index - 1]!r}")


# LINE FITS

def line_deviation(inputs, outputs, lsb):
    """Signed deviation of every point from the straight line through the first and last, in lsb."""
    inputs, outputs = _points(inputs, outputs, 2)
    lsb = finite_number(lsb, "lsb")
    if lsb <= 0:
        raise MeasureError(f"lsb = {lsb!r} must be positive")
    slope = (outputs[-1] - outputs[0]) / (inputs[-1] - inputs[0])
    return [(y - outputs[0] - slope * (x - inputs[0])) / lsb for x, y in zip(inputs, outputs)]


def endpoint_inl(inputs, outputs, lsb):
    """Worst absolute deviation from the endpoint line in lsb, and the input where it lies.

    The transfer must rise with the input at every step.
    """
    inputs, outputs = _points(inputs, outputs, 3)
    for index in range(1, len(outputs)):
        if not outputs[index] > outputs[index - 1]:
            raise MeasureError(
                f"non-monotonic transfer: {outputs[index]!r} at input {inputs[index]!r} "
                f"does not exceed {outputs[index - 1]!r} at input {inputs[index - 1]!r}")
    deviations = line_deviation(inputs, outputs, lsb)
    worst = max(range(len(deviations)), key=lambda index: abs(deviations[index]))
    return abs(deviations[worst]), inputs[worst]


def endpoint_line(inputs, outputs):
    """Slope and offset at zero input of the line through the first and last point."""
    inputs, outputs = _points(inputs, outputs, 2)
    slope = (outputs[-1] - outputs[0]) / (inputs[-1] - inputs[0])
    return slope, outputs[0] - slope * inputs[0]


def _points(inputs, outputs, least):
    inputs = [finite_number(value, "input") for value in inputs]
    outputs = [finite_number(value, "output") for value in outputs]
    if len(inputs) != len(outputs):
        raise MeasureError(f"{len(inputs)} inputs against {len(outputs)} outputs")
    if len(inputs) < least:
        raise MeasureError(f"{len(inputs)} points, at least {least} needed")
    for index in range(1, len(inputs)):
        if not inputs[index] > inputs[index - 1]:
            raise MeasureError(
                f"inputs must increase: {inputs[index]!r} follows {inputs[index - 1]!r}")
    return inputs, outputs


# PREDICTION

def read_prediction(path=PREDICTION):
    """The build's prediction.json as a dict; a missing or garbled file fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the prediction {path}: {error.strerror}; run make first") from error
    try:
        prediction = json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path} is no JSON file: {error}") from error
    if not isinstance(prediction, dict):
        raise MeasureError(f"{path} holds no table")
    return prediction


def corner_figure(path, corner, key, high=math.inf):
    """A positive figure of one corner in prediction.json, below high."""
    corners = read_prediction(path).get("corners")
    if not isinstance(corners, dict):
        raise MeasureError(f"{path} has no corners table")
    entry = corners.get(corner)
    if not isinstance(entry, dict):
        raise MeasureError(f"{path} has no corner {corner!r}")
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < high:
        raise MeasureError(f"{path}: corner {corner} has {key} = {value!r}, not a positive figure below {high:g}")
    return float(value)


def predicted_ramp(corner, path=PREDICTION):
    """Full-scale ramp time in s that the sizing predicts at corner."""
    return corner_figure(path, corner, "ramp_s")


def corner_vota(prediction, corner):
    """The corner's Vota (V) from the build's prediction.json."""
    return corner_figure(prediction, corner, "vota_v", high=1.0)


def prediction_error_pct(simulated, predicted):
    """Signed error of the prediction, 100 x (simulated / predicted - 1)."""
    simulated = finite_number(simulated, "simulated")
    predicted = finite_number(predicted, "predicted")
    if predicted <= 0:
        raise MeasureError(f"predicted = {predicted!r} must be positive")
    return 100 * (simulated / predicted - 1)


# FIXED-FIELD FILES

def read_records(path, fields, kind, head=()):
    """Values of a file that a deck writes with print: a title line, the head fields once, then records of fields.

    Every line must hold its field in the deck's order; any other line or a record cut short raises.
    Returns the head values and a list of records, each a tuple of floats.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read the {kind}s: {error}") from error
    if not lines or not lines[0].startswith("*"):
        raise MeasureError(f"{path}: the title line is missing")

    values = []
    for number, line in enumerate(lines[1:], start=2):
        position = len(values) - len(head)
        expected = head[len(values)] if position < 0 else fields[position % len(fields)]
        place = "" if position < 0 else f" ({_record_name(kind, fields, values[len(head):])})"
        match = RECORD_LINE.match(line.strip())
        if not match or match.group(1) != expected:
            raise MeasureError(f"{path}, line {number}{place}: {line!r} where '{expected} = number' belongs")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}, line {number}{place}: {match.group(2)!r} is no number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}, line {number}{place}: {value!r} is not finite")
        values.append(value)

    if len(values) < len(head):
        raise MeasureError(f"{path} ends before '{head[len(values)]}'")
    body = values[len(head):]
    if len(body) % len(fields):
        raise MeasureError(f"{path} ends inside a {kind}, after '{fields[len(body) % len(fields) - 1]}' "
                           f"({_record_name(kind, fields, body)})")
    if not body:
        raise MeasureError(f"{path} holds no {kind}")
    records = [tuple(body[first:first + len(fields)]) for first in range(0, len(body), len(fields))]
    return tuple(values[:len(head)]), records


def _record_name(kind, fields, body):
    """The record that the value after body belongs to, by position, with its input once that is read."""
    first = len(body) // len(fields) * len(fields)
    name = f"{kind} {first // len(fields)}"
    if "input" in fields and first + fields.index("input") < len(body):
        name += f" at {body[first + fields.index('input')] * 1e3:g} mV"
    return name


# OPERATING POINT

def read_operating_point(path):
    """Node voltages by their lower-case names from the deck's print all of an operating point."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read the operating point: {error}") from error
    if not lines or not lines[0].startswith("*"):
        raise MeasureError(f"{path}: the title line is missing")

    nodes = {}
    for number, line in enumerate(lines[1:], start=2):
        match = NODE_LINE.match(line.strip())
        if not match:
            raise MeasureError(f"{path}, line {number}: {line!r} where 'node = number' belongs")
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}, line {number}: {match.group(2)!r} is no number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}, line {number}: {name} = {value!r} is not finite")
        if name in nodes:
            raise MeasureError(f"{path}, line {number}: {name} appears twice")
        nodes[name] = value
    if not nodes:
        raise MeasureError(f"{path} holds no node")
    return nodes


def logic_levels(nodes):
    """Count of logic nodes, and the distance (V) and name of the one nearest the band between the logic levels.

    Any logic node inside the band raises, because a latch left to find its own DC point
    can settle metastable there. An operating point without logic nodes raises too.
    """
    logic = {name: value for name, value in nodes.items() if LOGIC_NODE.match(name)}
    if not logic:
        raise MeasureError("no logic node (xdut.logic_*, the switch phases, OUT or CROSSED) in the operating point")
    inside = sorted(name for name, value in logic.items() if LOGIC_LOW < value < LOGIC_HIGH)
    if inside:
        shown = ", ".join(f"{name} at {logic[name]:.4g} V" for name in inside)
        raise MeasureError(f"logic nodes between {LOGIC_LOW:g} and {LOGIC_HIGH:g} V in the operating point "
                           f"with EN low: {shown}")
    margins = {name: max(LOGIC_LOW - value, value - LOGIC_HIGH) for name, value in logic.items()}
    worst = min(margins, key=margins.get)
    return len(logic), margins[worst], worst


# DATA FILES

def read_columns(path, columns, least=2):
    """Rows of a wrdata file as lists of floats; every row must hold exactly columns numbers."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        fields = line.split()
        if len(fields) != columns:
            raise MeasureError(f"{path} line {number} holds {len(fields)} fields, {columns} expected: {line.strip()!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path} line {number} holds a non-finite value: {line.strip()!r}")
        rows.append(values)
    if len(rows) < least:
        raise MeasureError(f"{path} holds {len(rows)} rows, at least {least} needed")
    return rows


def read_figures(path, names):
    """`name = value` lines of a file; each of names must appear once, as a finite number."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    figures = {}
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise MeasureError(f"{path} line {number} is no 'name = value': {line.strip()!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path} line {number}: {text!r} is no number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path} line {number}: {name} is not finite")
        if name in figures:
            raise MeasureError(f"{path} gives {name} twice")
        figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return figures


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


# WAVEFORMS

def settling_time(times, values, final, start, tolerance=SETTLE_TOLERANCE):
    """Time from start until values stay within tolerance x |final| of final, in s.

    The last excursion is interpolated linearly between samples. A waveform that
    ends outside the band, or that never leaves it, raises.
    """
    times = finite_values(times, "times")
    values = finite_values(values, "values")
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError(f"{len(times)} times against {len(values)} values, two or more needed")
    check_increasing(times, "times")
    if not (isinstance(final, (int, float)) and math.isfinite(final) and final != 0):
        raise MeasureError(f"final = {final!r} must be a finite, non-zero value")
    if not 0 < tolerance < 1:
        raise MeasureError(f"tolerance = {tolerance!r} must lie between 0 and 1")
    if not times[0] <= start < times[-1]:
        raise MeasureError(f"start = {start!r} s lies outside the waveform ({times[0]!r} to {times[-1]!r} s)")

    band = tolerance * abs(final)
    outside = [abs(value - final) > band for value in values]
    if outside[-1]:
        raise MeasureError(f"the waveform ends {abs(values[-1] / final - 1) * 100:.3g}% from its final value, "
                           f"outside {tolerance * 100:g}%")
    last = max((index for index, flag in enumerate(outside) if flag and times[index] >= start), default=None)
    if last is None:
        raise MeasureError("the waveform never leaves the settling band after start, so nothing settled")

    # Crossing into the band between the last sample outside and the next one
    error = values[last] - final
    edge = band if error > 0 else -band
    following = values[last + 1] - final
    fraction = (error - edge) / (error - following)
    crossing = times[last] + fraction * (times[last + 1] - times[last])
    return crossing - start


def crossings(time, values, level, rising):
    """Times (linearly interpolated) where values pass level, rising or falling."""
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float) - level
    if rising:
        index = numpy.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    else:
        index = numpy.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    fraction = values[index] / (values[index] - values[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def offset(inputs, output, vdd):
    """Input (CMP_P - CMP_N, V) where the output passes vdd/2; exactly one passage is allowed."""
    inputs = numpy.asarray(inputs, dtype=float)
    output = numpy.asarray(output, dtype=float)
    if len(inputs) < 2 or len(inputs) != len(output):
        raise MeasureError("the offset sweep holds no usable points")
    edges = numpy.concatenate([crossings(inputs, output, vdd / 2, rising=True),
                               crossings(inputs, output, vdd / 2, rising=False)])
    if len(edges) != 1:
        raise MeasureError(f"CROSSED passes {vdd / 2:g} V {len(edges)} times in the offset sweep, not once")
    return float(edges[0])


# HOLD CHECKS

def spread(time, values, instants):
    """Sample standard deviation (ddof 1) and mean of values at the instants, linearly interpolated."""
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise HoldError("an instant lies outside the waveform")
    samples = numpy.interp(instants, time, values)
    return float(numpy.std(samples, ddof=1)), float(numpy.mean(samples))


def hold_error(measured, expected):
    """Signed error in % of a measured spread against its expected one."""
    if not (math.isfinite(measured) and math.isfinite(expected)) or expected <= 0 or measured < 0:
        raise HoldError(f"spread {measured!r} against {expected!r} gives no error")
    return (measured / expected - 1) * 100


# GENERATED DECKS

def nanoseconds(seconds):
    text = f"{seconds * 1e9:.4f}".rstrip("0").rstrip(".")
    return f"{text}n"


def volts(value):
    return f"{value:.12g}"


def deck_header(title):
    return [f"* {title}", f"* Written by {GENERATOR}; edit the generator, not this file.", ""]


# SIGNOFF

def signoff_environment(name):
    """A variable that signoff sets for a post script or a command bench."""
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; the script runs under signoff")
    return value


def model_header(limits=None):
    """Model and temperature lines for a post script's own decks.

    signoff names a header file in SIGNOFF_HEADER, but writes it for command
    benches only; a deck bench's post finds none. The header then comes from the
    specification's corner of that name, whose temperature and supply must
    match SIGNOFF_TEMP and SIGNOFF_VDD.
    """
    path = Path(signoff_environment("SIGNOFF_HEADER"))
    if path.is_file():
        return f".include {path}"

    from pulden.corners import LIMITS, CornerError, corner_by_name, read_corners
    from pulden.ngspice import models_folder
    name = signoff_environment("SIGNOFF_CORNER")
    try:
        corner = corner_by_name(read_corners(limits or LIMITS), name)
        temp, vdd = float(signoff_environment("SIGNOFF_TEMP")), float(signoff_environment("SIGNOFF_VDD"))
    except (CornerError, ValueError) as error:
        raise MeasureError(f"no models for corner {name}: {error}") from None
    if not (math.isclose(corner.temp, temp) and math.isclose(corner.vdd, vdd)):
        raise MeasureError(f"corner {name} is {corner.temp:g} C and {corner.vdd:g} V in the specification, "
                           f"signoff runs it at {temp:g} C and {vdd:g} V")
    return corner.header(models_folder())


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def post_script(module, measure, argv=None):
    """Command line of a post script that measures the run folder at the corner and takes no arguments.

    measure(folder, corner) returns the figures; a MeasureError is printed after the module's name.
    """
    argparse.ArgumentParser(prog=f"python3 -m {module}").parse_args(argv)
    try:
        figures = measure(signoff_environment("SIGNOFF_DIR"), signoff_environment("SIGNOFF_CORNER"))
    except MeasureError as error:
        print(f"{module}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0

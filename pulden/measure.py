import json
import math
import os
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

FULL_SCALE = 0.5  # V
BITS = 9
LSB = FULL_SCALE / 2**BITS  # V
PREDICTION = Path("build/vtc/prediction.json")

# Inputs of core_ramp
CORE_RAMP_DATA = "core_ramp.dat"
CORE_RAMP_INPUTS = tuple(0.05 + 0.0375 * k for k in range(13))
INPUT_TOLERANCE = 1e-9  # V
FIRST, MIDDLE, LAST = 0.05, 0.275, 0.5  # V

LINE = re.compile(r"^(\w+) = (\S+)$")
FIELDS = ("k", "input", "start", "cross", "stored")

# Slots of transfer
TRANSFER_DATA = "transfer.dat"
WARM_UP = 0.5  # V, first slot, not counted
TRANSFER_INPUTS = tuple([(50 + k) / 1e3 for k in range(11)] + [(60 + 440 * k / 35) / 1e3 for k in range(1, 36)])
EDGE_INPUTS = (0.0, 0.005)  # V, the last two slots
TRANSFER_SLOTS = (WARM_UP, *TRANSFER_INPUTS, *EDGE_INPUTS)
SLOT_HEAD = ("supply_v",)
SLOT_FIELDS = ("slot", "input", "start_s", "out_s", "early_v", "cross_s", "gate_v")
LEVEL_TOLERANCE = 1e-6  # V, a thousandth of an LSB, so that six printed digits still pass
UNMEASURED = -0.5  # V, below which early_v or gate_v is the deck's -1 of a failed measure

# Files of supply
SUPPLY_DATA = "supply.dat"
SUPPLY_OPERATING_POINT = "supply_op.dat"
CYCLE_HEAD = ("drawn_a",)
CYCLE_FIELDS = ("cycle", "start_s", "out_s")
CYCLES = 3
NODE_LINE = re.compile(r"^(\S+) = (\S+)$")
# Nodes of the control logic as ngspice names them in an operating point, with the
# pieces NET__* of an extracted net. A node between two series devices
# (LOGIC_STACK_*) floats at what leakage leaves when both are off, so it is no logic node.
LOGIC_NODE = re.compile(
    r"^(?:out|xdut\.logic_(?!stack_)\w+|xdut\.(?:sw_(?:smp|bot|ls|dio|ramp|rampb|cin|cinb|holdb)|crossed|out)(?:__\w+)?)$",
    re.IGNORECASE)
LOGIC_LOW, LOGIC_HIGH = 0.2, 1.0  # V, a logic node between them may be metastable


class MeasureError(ValueError):
    pass


@dataclass(frozen=True)
class Conversion:
    input: float  # V
    start: float  # s, mid point of the SW_RAMP edge
    crossing: float  # s, capacitor voltage through zero
    stored: float  # V across Cs just before START

    @property
    def ramp(self):
        return self.crossing - self.start


# LINE FITS

def line_deviation(inputs, outputs, lsb):
    """Signed deviation of every point from the straight line through the first and last, in lsb."""
    inputs, outputs = _points(inputs, outputs, 2)
    lsb = _number(lsb, "lsb")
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


def _points(inputs, outputs, least):
    inputs = [_number(value, "input") for value in inputs]
    outputs = [_number(value, "output") for value in outputs]
    if len(inputs) != len(outputs):
        raise MeasureError(f"{len(inputs)} inputs against {len(outputs)} outputs")
    if len(inputs) < least:
        raise MeasureError(f"{len(inputs)} points, at least {least} needed")
    for index in range(1, len(inputs)):
        if not inputs[index] > inputs[index - 1]:
            raise MeasureError(
                f"inputs must increase: {inputs[index]!r} follows {inputs[index - 1]!r}")
    return inputs, outputs


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{name} = {value!r} is not a finite number")
    return float(value)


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


def prediction_error_pct(simulated, predicted):
    """Signed error of the prediction, 100 x (simulated / predicted - 1)."""
    simulated = _number(simulated, "simulated")
    predicted = _number(predicted, "predicted")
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
        match = LINE.match(line.strip())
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


# CORE_RAMP DATA

def read_conversions(path):
    """Conversions in the order the deck wrote them; any other line, a gap or a failed measure raises."""
    path = Path(path)
    _, records = read_records(path, FIELDS, "conversion")

    conversions = []
    for index, level, start, crossing, stored in records:
        if index != len(conversions):
            raise MeasureError(f"{path}: conversion {index:g} where {len(conversions)} belongs")
        # The deck leaves -1 where a measure failed.
        if start <= 0:
            raise MeasureError(f"{path}: conversion {index:g} at {level * 1e3:g} mV has no START")
        if crossing <= start:
            raise MeasureError(
                f"{path}: conversion {index:g} at {level * 1e3:g} mV has no zero crossing after START")
        conversions.append(Conversion(level, start, crossing, stored))
    return conversions


def _at(conversions, level):
    for conversion in conversions:
        if abs(conversion.input - level) < INPUT_TOLERANCE:
            return conversion
    raise MeasureError(f"no conversion at {level * 1e3:g} mV")


def full_scale_ramp(conversions):
    """Crossing minus START at 500 mV, in s."""
    return _at(conversions, LAST).ramp


def core_ramp(folder, corner, prediction=PREDICTION):
    conversions = read_conversions(Path(folder) / CORE_RAMP_DATA)
    inputs = [conversion.input for conversion in conversions]
    if len(inputs) != len(CORE_RAMP_INPUTS) or any(
            abs(found - wanted) > INPUT_TOLERANCE for found, wanted in zip(inputs, CORE_RAMP_INPUTS)):
        shown = ", ".join(f"{value * 1e3:g}" for value in inputs)
        raise MeasureError(f"inputs {shown} mV are not the {len(CORE_RAMP_INPUTS)} of 50 to 500 mV in 37.5 mV steps")

    # RAMP AND PREDICTION
    ramp = full_scale_ramp(conversions)
    signed = prediction_error_pct(ramp, predicted_ramp(corner, prediction))

    # SLOPE AND OFFSET
    # The endpoint line gives the full-scale ramp free of the fixed offset at START.
    first, last = _at(conversions, FIRST), _at(conversions, LAST)
    slope = (last.ramp - first.ramp) / (LAST - FIRST)
    if not slope > 0:
        raise MeasureError(f"the ramp at {LAST * 1e3:g} mV is not longer than at {FIRST * 1e3:g} mV")
    offset = last.ramp - slope * LAST

    # INL OF THE CROSSING TIME
    inl, where = endpoint_inl(inputs, [conversion.ramp for conversion in conversions], slope * LSB)

    # STORED VOLTAGE
    points = [_at(conversions, level) for level in (FIRST, MIDDLE, LAST)]
    deviation = line_deviation([FIRST, MIDDLE, LAST], [point.stored for point in points], LSB)[1]

    return {
        "ramp_us": ramp * 1e6,
        "prediction_error_pct": abs(signed),
        "prediction_signed_pct": signed,
        "inl_lsb": inl,
        "inl_at_mv": where * 1e3,
        "slope_ramp_us": slope * FULL_SCALE * 1e6,
        "offset_ns": offset * 1e9,
        "stored_50_mv": points[0].stored * 1e3,
        "stored_275_mv": points[1].stored * 1e3,
        "stored_500_mv": points[2].stored * 1e3,
        "stored_dev_lsb": abs(deviation),
        "stored_dev_signed_lsb": deviation,
        "conversions": len(conversions),
    }


# TRANSFER DATA

@dataclass(frozen=True)
class Slot:
    index: int
    input: float  # V
    start: float  # s, START through half the supply
    out: float  # s, first OUT rise after START within the slot
    early: float  # V, highest OUT from 20 ns after the slot's SMP rise until START
    cross: float | None  # s, voltage on Cs falling through zero after START, None if it never does
    gate: float | None  # V, GATE at the crossing

    @property
    def time(self):
        return self.out - self.start

    @property
    def delay(self):
        """OUT rise after the crossing, in s, or None without a crossing."""
        return None if self.cross is None else self.out - self.cross

    @property
    def name(self):
        return f"slot {self.index} at {self.input * 1e3:g} mV"


def _slot_role(index):
    if index == 0:
        return "the warm-up"
    if index <= len(TRANSFER_INPUTS):
        return "a conversion"
    return "an edge check"


def read_slots(path):
    """The supply and the slots of transfer.dat in the deck's order.

    A gap, a slot at another level than the deck's, a missing START or OUT edge and
    OUT high before START all raise, naming the slot and its level. So does a conversion
    without a crossing or without GATE there. The warm-up and the edge checks may lack
    the crossing, and their cross and gate are then None.
    """
    path = Path(path)
    (supply,), records = read_records(path, SLOT_FIELDS, "slot", SLOT_HEAD)
    if not supply > 0:
        raise MeasureError(f"{path}: supply_v = {supply!r} is no supply")

    slots = []
    for index, level, start, out, early, cross, gate in records:
        slot = Slot(len(slots), level, start, out, early, cross, gate)
        if index != slot.index:
            raise MeasureError(f"{path}: {slot.name} is numbered {index:g}")
        if slot.index >= len(TRANSFER_SLOTS):
            raise MeasureError(f"{path}: {slot.name} follows the last of {len(TRANSFER_SLOTS)} slots")
        wanted = TRANSFER_SLOTS[slot.index]
        if abs(level - wanted) > LEVEL_TOLERANCE:
            raise MeasureError(f"{path}: {slot.name} where {wanted * 1e3:g} mV belongs, out of order")
        # The deck leaves -1 where a measure failed.
        if start <= 0:
            raise MeasureError(f"{path}: {slot.name} has no START")
        if early < UNMEASURED:
            raise MeasureError(f"{path}: {slot.name} has no OUT level before START")
        if early >= supply / 2:
            raise MeasureError(f"{path}: {slot.name} has OUT at {early:.4g} V before START")
        if out <= start:
            raise MeasureError(f"{path}: {slot.name} has no OUT edge after START")
        if cross <= start:
            if 0 < slot.index <= len(TRANSFER_INPUTS):
                raise MeasureError(f"{path}: {slot.name}, a conversion, has no crossing of the voltage on Cs "
                                   "after START")
            slot = replace(slot, cross=None, gate=None)
        elif gate < UNMEASURED:
            raise MeasureError(f"{path}: {slot.name} has no GATE voltage at its crossing")
        slots.append(slot)

    if len(slots) < len(TRANSFER_SLOTS):
        index = len(slots)
        raise MeasureError(f"{path} ends before slot {index} at {TRANSFER_SLOTS[index] * 1e3:g} mV, "
                           f"{_slot_role(index)}")
    return supply, slots


def endpoint_line(inputs, outputs):
    """Slope and offset at zero input of the line through the first and last point."""
    inputs, outputs = _points(inputs, outputs, 2)
    slope = (outputs[-1] - outputs[0]) / (inputs[-1] - inputs[0])
    return slope, outputs[0] - slope * inputs[0]


def time_inl(inputs, times):
    """Endpoint INL of times against inputs at 9 bits, and the input where it lies.

    An LSB of time is the endpoint slope times the LSB of the input.
    """
    slope, _ = endpoint_line(inputs, times)
    return endpoint_inl(inputs, times, slope * LSB)


def delay_spread(low_delay, high_delay, lsb_time):
    """Comparator delay at the bottom of the range minus that at the top, in LSB of time.

    Positive when the comparator is slower at the bottom. A missing delay or an LSB
    that is not positive raises.
    """
    low_delay = _number(low_delay, "delay at the bottom")
    high_delay = _number(high_delay, "delay at the top")
    lsb_time = _number(lsb_time, "LSB of time")
    if lsb_time <= 0:
        raise MeasureError(f"LSB of time = {lsb_time!r} must be positive")
    return (low_delay - high_delay) / lsb_time


def transfer(folder, corner, prediction=PREDICTION):
    _, slots = read_slots(Path(folder) / TRANSFER_DATA)
    conversions = slots[1:1 + len(TRANSFER_INPUTS)]
    low, high = slots[1 + len(TRANSFER_INPUTS):]
    inputs = [slot.input for slot in conversions]
    times = [slot.time for slot in conversions]

    # RAMP AND PREDICTION
    # The ramp is read at the counted conversion at 500 mV, never at the warm-up.
    ramp = conversions[-1].time
    signed = prediction_error_pct(ramp, predicted_ramp(corner, prediction))

    # LINE AND INL
    slope, offset = endpoint_line(inputs, times)
    inl, where = time_inl(inputs, times)

    # COMPARATOR DELAY
    bottom, top = conversions[0], conversions[-1]
    spread = delay_spread(bottom.delay, top.delay, slope * LSB)

    return {
        "inl_lsb": inl,
        "inl_at_mv": where * 1e3,
        "ramp_us": ramp * 1e6,
        "prediction_error_pct": abs(signed),
        "prediction_signed_pct": signed,
        "slope_ramp_us": slope * FULL_SCALE * 1e6,
        "offset_ns": offset * 1e9,
        "edge_0mv_ns": low.time * 1e9,
        "edge_5mv_ns": high.time * 1e9,
        "delay_50mv_ns": bottom.delay * 1e9,
        "delay_500mv_ns": top.delay * 1e9,
        "delay_spread_lsb": spread,
        "gate_50mv_mv": bottom.gate * 1e3,
        "conversions": len(conversions),
    }


# SUPPLY DATA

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


def read_cycles(path):
    """Mean current drawn from VDD in the last cycle (A), and START and OUT of every cycle (s)."""
    path = Path(path)
    (drawn,), records = read_records(path, CYCLE_FIELDS, "cycle", CYCLE_HEAD)
    if not drawn > 0:
        raise MeasureError(f"{path}: drawn_a = {drawn!r}, no current drawn from VDD")
    cycles = []
    for index, start, out in records:
        if index != len(cycles):
            raise MeasureError(f"{path}: cycle {index:g} where cycle {len(cycles)} belongs")
        # The deck leaves -1 where a measure failed.
        if start <= 0:
            raise MeasureError(f"{path}: cycle {index:g} has no START")
        if out <= start:
            raise MeasureError(f"{path}: cycle {index:g} has no OUT edge after START")
        cycles.append((start, out))
    if len(cycles) != CYCLES:
        raise MeasureError(f"{path} holds {len(cycles)} cycles, not {CYCLES}")
    return drawn, cycles


def supply(folder, corner):
    folder = Path(folder)
    count, margin, _ = logic_levels(read_operating_point(folder / SUPPLY_OPERATING_POINT))
    drawn, cycles = read_cycles(folder / SUPPLY_DATA)
    figures = {"active_ua": drawn * 1e6, "logic_nodes": count, "logic_margin_v": margin}
    for index, (start, out) in enumerate(cycles):
        figures[f"ramp_{index}_us"] = (out - start) * 1e6
    return figures


# POST SCRIPT

BENCHES = {"core_ramp": core_ramp, "transfer": transfer, "supply": supply}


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


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m pulden.measure {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    try:
        figures = BENCHES[bench](signoff_environment("SIGNOFF_DIR"), signoff_environment("SIGNOFF_CORNER"))
    except MeasureError as error:
        print(f"pulden.measure {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

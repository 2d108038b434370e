import sys
from dataclasses import dataclass, replace
from pathlib import Path

from pulden.bench.common import (
    DUT, EDGE, FULL_SCALE, LSB, PREDICTION, START_WIDTH, MeasureError, deck_header, endpoint_inl, endpoint_line,
    finite_number, nanoseconds, post_script, predicted_ramp, prediction_error_pct, read_records, volts,
)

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

# Slot timing, from its SMP rise
INPUT_STEP = 10e-9  # s
SAMPLE_END = 250e-9  # s, SMP falls
START_RISE = 350e-9  # s
RAMP_MARGIN = 1.15  # of the slowest full-scale ramp
SLOWEST_RAMP = 1.0e-6  # s at full scale
TAIL = 150e-9  # s after the stretched ramp
EARLY_WINDOW = 20e-9  # s after the SMP rise, when OUT must be cleared
LEVEL_READ = 200e-9  # s after the SMP rise, VIN settled and SMP still high


# DECK

def slot_length(level):
    """Time from a slot's SMP rise to the next one's, in s."""
    return START_RISE + RAMP_MARGIN * level / FULL_SCALE * SLOWEST_RAMP + TAIL


def slot_starts():
    """SMP rise of every slot, in s."""
    starts = [0.0]
    for level in TRANSFER_SLOTS[:-1]:
        starts.append(starts[-1] + slot_length(level))
    return starts


def _pwl(name, nets, initial, points):
    """A PWL source from its t = 0 value, with one continuation line for each group of points."""
    lines = [f"{name} {nets} dc {initial} PWL(0 {initial}"]
    lines += ["+ " + " ".join(f"{nanoseconds(time)} {value}" for time, value in group) for group in points]
    lines[-1] += ")"
    return lines


def transfer_deck():
    levels = TRANSFER_SLOTS
    starts = slot_starts()
    stop = starts[-1] + slot_length(levels[-1])

    inputs = [[(start + INPUT_STEP, volts(previous)), (start + INPUT_STEP + EDGE, volts(level))]
              for start, previous, level in zip(starts[1:], levels, levels[1:])]
    # SMP is already high when the first slot starts.
    samples = []
    for index, start in enumerate(starts):
        rise = [(start, "0"), (start + EDGE, "{vdd}")] if index else []
        samples.append(rise + [(start + SAMPLE_END, "{vdd}"), (start + SAMPLE_END + EDGE, "0")])
    launches = [[(start + START_RISE, "0"), (start + START_RISE + EDGE, "{vdd}"),
                 (start + START_RISE + START_WIDTH, "{vdd}"), (start + START_RISE + START_WIDTH + EDGE, "0")]
                for start in starts]

    lines = deck_header(f"transfer: START to OUT of vtc against the input, {len(TRANSFER_INPUTS)} conversions "
                        f"from 50 to 500 mV and two edge checks")
    lines += [
        "* TIMING",
        "* One slot for each input level. SMP rises at the slot's start and clears OUT,",
        f"* VIN steps {INPUT_STEP * 1e9:g} ns later, SMP falls at {SAMPLE_END * 1e9:g} ns, and START rises "
        f"at {START_RISE * 1e9:g} ns for {START_WIDTH * 1e9:g} ns.",
        f"* The slot ends {RAMP_MARGIN:g} x level / 0.5 V x {SLOWEST_RAMP * 1e6:g} us + {TAIL * 1e9:g} ns "
        "after START, which leaves room for the slowest",
        "* full-scale ramp allowed. The first slot (500 mV) warms the converter up and is",
        "* not counted, and the last two (0 and 5 mV) check that an edge still comes at the",
        "* bottom of the range.",
        "",
        "* DEVICE UNDER TEST",
        "VVDD VDD 0 {vdd}",
        "VEN en 0 {vdd}",
        DUT,
        "",
        "* INPUT",
        *_pwl("VIN", "vin 0", volts(levels[0]), inputs),
        "",
        "* SAMPLE AND START",
        "* The operating point is taken in track, so that no plate floats.",
        *_pwl("VSMP", "smp 0", "{vdd}", samples),
        *_pwl("VSTART", "start 0", "0", launches),
        "",
        "* OUT switches within one 2 ns step, and with the default truncation tolerance",
        "* ngspice took no point on the edge, so START to OUT came out in 2 ns steps",
        "* (1.4 LSB). trtol=1 puts points on the edge. With trapezoidal integration it",
        "* stopped on a too small time step at ff 85 C after an OUT edge, so Gear is used.",
        ".option trtol=1 method=gear",
        f".tran 1n {nanoseconds(stop)} 0 2n",
        "",
        ".control",
        "run",
        "let half = v(vdd)[0] / 2",
        "let supply_v = v(vdd)[0]",
        "let finish = time[length(time) - 1]",
        "let held = v(xdut.top) - v(xdut.bot)",
        f'echo "* transfer slots, written by benches/transfer.sp" > {TRANSFER_DATA}',
        f"print supply_v >> {TRANSFER_DATA}",
        "* Each figure starts at -1, which stays where its measure fails, so that the post",
        "* script refuses the slot rather than reading the previous one. A slot runs from",
        "* its SMP rise to the next one, and every edge is sought inside it. Note that meas",
        "* keeps seven digits, 10 ps at the end of the run or 1/100 of a time LSB.",
        "* The crossing is where the voltage held on Cs falls through zero after START,",
        "* and GATE is read there. The warm-up and the edge checks may have none, because",
        "* at 0 V the capacitor starts at or below zero, and the post script accepts that",
        "* for them only. The crossing is sought only when the voltage starts above zero",
        "* and goes below it, because a failed meas prints an error.",
        "let slot = 0",
        "let begin = 0",
        f"while slot < {len(levels)}",
        "  let next = slot + 1",
        "  let close = finish",
        f"  if slot < {len(levels) - 1}",
        "    meas tran close when v(smp)=$&half rise=$&next > /dev/null",
        "  end",
        *[f"  let {field} = -1" for field in SLOT_FIELDS[1:]],
        f"  let settled = begin + {LEVEL_READ:g}",
        f"  let after = begin + {EARLY_WINDOW:g}",
        "  meas tran input find v(vin) at=$&settled > /dev/null",
        "  meas tran start_s when v(start)=$&half rise=1 from=$&begin to=$&close > /dev/null",
        "  meas tran early_v max v(out) from=$&after to=$&start_s > /dev/null",
        "  meas tran out_s when v(out)=$&half rise=1 from=$&start_s to=$&close > /dev/null",
        "  let held_start = 0",
        "  let held_least = 0",
        "  meas tran held_start find held at=$&start_s > /dev/null",
        "  meas tran held_least min held from=$&start_s to=$&close > /dev/null",
        "  if held_start > 0 & held_least < 0",
        "    meas tran cross_s when held=0 fall=1 from=$&start_s to=$&close > /dev/null",
        "    meas tran gate_v find v(xdut.gate) at=$&cross_s > /dev/null",
        "  end",
        f"  print {' '.join(SLOT_FIELDS)} >> {TRANSFER_DATA}",
        "  let begin = close",
        "  let slot = slot + 1",
        "end",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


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
    low_delay = finite_number(low_delay, "delay at the bottom")
    high_delay = finite_number(high_delay, "delay at the top")
    lsb_time = finite_number(lsb_time, "LSB of time")
    if lsb_time <= 0:
        raise MeasureError(f"LSB of time = {lsb_time!r} must be positive")
    return (low_delay - high_delay) / lsb_time


# POST SCRIPT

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


def main(argv=None):
    return post_script("pulden.bench.transfer", transfer, argv)


if __name__ == "__main__":
    sys.exit(main())

import argparse
import sys
from pathlib import Path

from pulden.measure import (
    CYCLES, FULL_SCALE, SLOT_FIELDS, SUPPLY_DATA, SUPPLY_OPERATING_POINT, TRANSFER_DATA, TRANSFER_INPUTS,
    TRANSFER_SLOTS,
)
from pulden.writers.files import replace_atomically

BENCHES = Path(__file__).resolve().parents[1] / "benches"
GENERATOR = "python3 -m pulden.decks"
DUT = "xdut VDD 0 vin en smp start out vtc"

# Slot of transfer, from its SMP rise
INPUT_STEP = 10e-9  # s
SAMPLE_END = 250e-9  # s, SMP falls
START_RISE = 350e-9  # s
START_WIDTH = 50e-9  # s
RAMP_MARGIN = 1.15  # of the slowest full-scale ramp
SLOWEST_RAMP = 1.0e-6  # s at full scale
TAIL = 150e-9  # s after the stretched ramp
EDGE = 1e-9  # s
EARLY_WINDOW = 20e-9  # s after the SMP rise, when OUT must be cleared
LEVEL_READ = 200e-9  # s after the SMP rise, VIN settled and SMP still high

# Cycles of supply
ENABLE = 100e-9  # s, EN rises and the first cycle starts
CYCLE = 2.0e-6  # s
CYCLE_SAMPLE = 600e-9  # s of SMP high
CYCLE_START = 700e-9  # s
SUPPLY_INPUT = 0.5  # V


def _ns(seconds):
    text = f"{seconds * 1e9:.4f}".rstrip("0").rstrip(".")
    return f"{text}n"


def _volts(value):
    return f"{value:.12g}"


def _header(title):
    return [f"* {title}", f"* Written by {GENERATOR}; edit the generator, not this file.", ""]


# TRANSFER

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
    lines += ["+ " + " ".join(f"{_ns(time)} {value}" for time, value in group) for group in points]
    lines[-1] += ")"
    return lines


def transfer_deck():
    levels = TRANSFER_SLOTS
    starts = slot_starts()
    stop = starts[-1] + slot_length(levels[-1])

    inputs = [[(start + INPUT_STEP, _volts(previous)), (start + INPUT_STEP + EDGE, _volts(level))]
              for start, previous, level in zip(starts[1:], levels, levels[1:])]
    # SMP is already high when the first slot starts.
    samples = []
    for index, start in enumerate(starts):
        rise = [(start, "0"), (start + EDGE, "{vdd}")] if index else []
        samples.append(rise + [(start + SAMPLE_END, "{vdd}"), (start + SAMPLE_END + EDGE, "0")])
    launches = [[(start + START_RISE, "0"), (start + START_RISE + EDGE, "{vdd}"),
                 (start + START_RISE + START_WIDTH, "{vdd}"), (start + START_RISE + START_WIDTH + EDGE, "0")]
                for start in starts]

    lines = _header(f"transfer: START to OUT of vtc against the input, {len(TRANSFER_INPUTS)} conversions "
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
        *_pwl("VIN", "vin 0", _volts(levels[0]), inputs),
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
        f".tran 1n {_ns(stop)} 0 2n",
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


# SUPPLY

def supply_deck():
    stop = ENABLE + CYCLES * CYCLE
    last = ENABLE + (CYCLES - 1) * CYCLE
    lines = _header("supply: mean supply current of vtc over a conversion cycle, "
                    "and its logic levels with EN low")
    lines += [
        "* TIMING",
        f"* EN rises at {ENABLE * 1e9:g} ns, and {CYCLES} conversion cycles of {CYCLE * 1e6:g} us follow "
        f"from there, all at {SUPPLY_INPUT * 1e3:g} mV.",
        f"* SMP is high for the first {CYCLE_SAMPLE * 1e9:g} ns of a cycle, and START rises at "
        f"{CYCLE_START * 1e9:g} ns for {START_WIDTH * 1e9:g} ns.",
        "* The supply current is averaged over the last cycle.",
        "",
        "* DEVICE UNDER TEST",
        "VVDD VDD 0 {vdd}",
        DUT,
        f"VIN vin 0 {_volts(SUPPLY_INPUT)}",
        f"VEN en 0 dc 0 PWL(0 0 {_ns(ENABLE)} 0 {_ns(ENABLE + EDGE)} {{vdd}})",
        f"VSMP smp 0 dc 0 PULSE(0 {{vdd}} {_ns(ENABLE)} {_ns(EDGE)} {_ns(EDGE)} {_ns(CYCLE_SAMPLE - EDGE)} "
        f"{_ns(CYCLE)})",
        f"VSTART start 0 dc 0 PULSE(0 {{vdd}} {_ns(ENABLE + CYCLE_START)} {_ns(EDGE)} {_ns(EDGE)} "
        f"{_ns(START_WIDTH - EDGE)} {_ns(CYCLE)})",
        "",
        ".control",
        "* OPERATING POINT WITH EN LOW",
        "* Every node goes to the file, so that the post script can find a logic node left",
        "* between the levels, where a latch may have settled metastable.",
        "op",
        f'echo "* supply operating point with EN low, written by benches/supply.sp" > {SUPPLY_OPERATING_POINT}',
        f"print all >> {SUPPLY_OPERATING_POINT}",
        "",
        "* CONVERSIONS",
        f"tran 1n {_ns(stop)} 0 2n",
        "let half = v(vdd)[0] / 2",
        "let drawn = -i(vvdd)",
        "let drawn_a = -1",
        f"meas tran drawn_a avg drawn from={last:g} to={stop:g} > /dev/null",
        f'echo "* supply cycles, written by benches/supply.sp" > {SUPPLY_DATA}',
        f"print drawn_a >> {SUPPLY_DATA}",
        "let cycle = 0",
        f"while cycle < {CYCLES}",
        f"  let begin = {ENABLE:g} + cycle * {CYCLE:g}",
        f"  let close = begin + {CYCLE:g}",
        "  let start_s = -1",
        "  let out_s = -1",
        "  meas tran start_s when v(start)=$&half rise=1 from=$&begin to=$&close > /dev/null",
        "  meas tran out_s when v(out)=$&half rise=1 from=$&start_s to=$&close > /dev/null",
        f"  print cycle start_s out_s >> {SUPPLY_DATA}",
        "  let cycle = cycle + 1",
        "end",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# COMMAND LINE

DECKS = {"transfer.sp": transfer_deck, "supply.sp": supply_deck}


def write(folder=BENCHES):
    folder = Path(folder)
    for name, deck in DECKS.items():
        replace_atomically(folder / name, deck())
    return [folder / name for name in DECKS]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--out", default=str(BENCHES))
    arguments = parser.parse_args(argv)
    for path in write(arguments.out):
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import sys
from pathlib import Path

from pulden.bench.common import (
    DUT, EDGE, START_WIDTH, MeasureError, deck_header, logic_levels, nanoseconds, post_script,
    read_operating_point, read_records, volts,
)

SUPPLY_DATA = "supply.dat"
SUPPLY_OPERATING_POINT = "supply_op.dat"
CYCLE_HEAD = ("drawn_a",)
CYCLE_FIELDS = ("cycle", "start_s", "out_s")
CYCLES = 3

# Cycle timing
ENABLE = 100e-9  # s, EN rises and the first cycle starts
CYCLE = 2.0e-6  # s
CYCLE_SAMPLE = 600e-9  # s of SMP high
CYCLE_START = 700e-9  # s
SUPPLY_INPUT = 0.5  # V


# DECK

def supply_deck():
    stop = ENABLE + CYCLES * CYCLE
    last = ENABLE + (CYCLES - 1) * CYCLE
    lines = deck_header("supply: mean supply current of vtc over a conversion cycle, "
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
        f"VIN vin 0 {volts(SUPPLY_INPUT)}",
        f"VEN en 0 dc 0 PWL(0 0 {nanoseconds(ENABLE)} 0 {nanoseconds(ENABLE + EDGE)} {{vdd}})",
        f"VSMP smp 0 dc 0 PULSE(0 {{vdd}} {nanoseconds(ENABLE)} {nanoseconds(EDGE)} {nanoseconds(EDGE)} "
        f"{nanoseconds(CYCLE_SAMPLE - EDGE)} {nanoseconds(CYCLE)})",
        f"VSTART start 0 dc 0 PULSE(0 {{vdd}} {nanoseconds(ENABLE + CYCLE_START)} {nanoseconds(EDGE)} "
        f"{nanoseconds(EDGE)} {nanoseconds(START_WIDTH - EDGE)} {nanoseconds(CYCLE)})",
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
        f"tran 1n {nanoseconds(stop)} 0 2n",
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


# SUPPLY DATA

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


# POST SCRIPT

def supply(folder, corner):
    folder = Path(folder)
    count, margin, _ = logic_levels(read_operating_point(folder / SUPPLY_OPERATING_POINT))
    drawn, cycles = read_cycles(folder / SUPPLY_DATA)
    figures = {"active_ua": drawn * 1e6, "logic_nodes": count, "logic_margin_v": margin}
    for index, (start, out) in enumerate(cycles):
        figures[f"ramp_{index}_us"] = (out - start) * 1e6
    return figures


def main(argv=None):
    return post_script("pulden.bench.supply", supply, argv)


if __name__ == "__main__":
    sys.exit(main())

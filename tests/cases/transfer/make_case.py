from pathlib import Path

from pulden.bench.common import LSB
from pulden.bench.transfer import SLOT_FIELDS, START_RISE, TRANSFER_SLOTS, slot_starts

FOLDER = Path(__file__).resolve().parent
GENERATOR = "python3 -m tests.cases.transfer.make_case"

# Made-up transfer: 20 ns + 1.5 us/V, one conversion late by 0.6 time LSB
OFFSET = 20e-9  # s
SLOPE = 1.5e-6  # s/V
LATE_AT = 0.324  # V
LATE_LSB = 0.6
WARM_UP_TIME = 0.78e-6  # s, apart from the line so that a post reading it shows
EDGE_TIMES = {0.0: 24e-9, 0.005: 29e-9}  # s, apart from the line too
EARLY = 1.5e-3  # V of OUT before START
SUPPLY = 1.2  # V

# Comparator: 18 ns after the crossing at 500 mV, 1.2 time LSB more at 50 mV, linear between
DELAY = 18e-9  # s
SLOW_LSB = 1.2
GATE = 0.6  # V at the crossing at 500 mV
GATE_SLOPE = -0.2  # V/V, so 690 mV at 50 mV


def slot_time(index, level):
    if index == 0:
        return WARM_UP_TIME
    if index > len(TRANSFER_SLOTS) - 1 - len(EDGE_TIMES):
        return EDGE_TIMES[level]
    time = OFFSET + SLOPE * level
    if abs(level - LATE_AT) < 1e-9:
        time += LATE_LSB * SLOPE * LSB
    return time


def delay(level):
    return DELAY + SLOW_LSB * SLOPE * LSB * (0.5 - level) / 0.45


def crossing(level, out):
    """Crossing and GATE there, or the deck's -1 for both at 0 V, where Cs never crosses zero."""
    if level == 0.0:
        return -1.0, -1.0
    return out - delay(level), GATE + GATE_SLOPE * (level - 0.5)


def make(folder=FOLDER):
    lines = [f"* transfer slots made up by {GENERATOR}: 20 ns + 1.5 us/V, 0.6 LSB late at 324 mV, "
             "comparator 1.2 LSB slower at 50 mV than at 500 mV, no crossing at 0 V",
             f"supply_v = {SUPPLY:.10e}"]
    for index, (level, begin) in enumerate(zip(TRANSFER_SLOTS, slot_starts())):
        start = begin + START_RISE + 0.5e-9
        out = start + slot_time(index, level)
        values = (index, level, start, out, EARLY, *crossing(level, out))
        lines += [f"{field} = {value:.10e}" for field, value in zip(SLOT_FIELDS, values)]
    (Path(folder) / "transfer.dat").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    make()

import json
import math
from pathlib import Path

from pulden.bench.startup import (
    CASE_HEAD, CASES, CONVERSION_FIELDS, CONVERSIONS, CYCLE, EDGE, LSB, FULL_SCALE, SEARCH_HEAD, SETTLE_RISE,
    START_RISE, TRIAL_FIELDS, WAKE_HEAD, wakes,
)

FOLDER = Path(__file__).resolve().parent
GENERATOR = "python3 -m tests.cases.startup.make_case"

# Made-up conversions: 734 ns from START to OUT, the crossing 20 ns before OUT
SUPPLY = 1.2  # V
TIME = 734e-9  # s
DELAY = 20e-9  # s
EARLY = 2.7e-3  # V of OUT before the crossing
LOW = 1e-6  # V of OUT while EN is low
OFF_LSB = {("power_up", 0): 0.3, ("finished", 0): -0.2}  # first conversions off the third
FALL_OUT = 1.2  # V, OUT high when EN falls after a finished conversion
CUT_HELD = 0.29  # V on Cs when the cut ramp stops

# Made-up search: START after EN rise of each trial, and whether it converts within 0.5 LSB
TRIALS = ((425e-9, True), (287.5e-9, False), (356.25e-9, True), (321.875e-9, True))
TRIAL_RISE = 50e-9  # s
LATE_LSB = 3.0  # of an invalid trial

# Made-up settling: a first-order rise of 0.75 uA with a 60 ns time constant
FINAL = 0.75e-6  # A
TAU = 60e-9  # s
VOTA = 0.2  # V
SETTLE_STOP = 1.5e-6  # s
SETTLE_STEP = 2e-9  # s


def _line(name, value):
    return f"{name} = {value:.10e}"


def conversion_time(case, index):
    return TIME + OFF_LSB.get((case, index), 0.0) * TIME * LSB / FULL_SCALE


def wake_lines():
    lines = [f"* startup wake cases made up by {GENERATOR}: 734 ns, the first conversion of power_up 0.3 LSB "
             "long and of finished 0.2 LSB short"]
    lines += [_line(name, value) for name, value in zip(WAKE_HEAD, (SUPPLY, FALL_OUT, CUT_HELD))]
    for number, (case, wake) in enumerate(zip(CASES, wakes()["rises"])):
        lines += [_line(name, value) for name, value in zip(CASE_HEAD, (number, wake, LOW, 0.0 if number < 2 else LOW))]
        for index in range(CONVERSIONS):
            begin = wake + index * CYCLE
            start = begin + START_RISE + EDGE / 2
            out = start + conversion_time(case, index)
            values = (index, begin, start, out - DELAY, out, EARLY)
            lines += [_line(name, value) for name, value in zip(CONVERSION_FIELDS, values)]
    return lines


def search_lines():
    lines = [f"* startup START search made up by {GENERATOR}: valid from 321.875 ns",
             _line(SEARCH_HEAD[0], TIME), _line(SEARCH_HEAD[1], 0.5 * TIME * LSB / FULL_SCALE)]
    for number, (after, valid) in enumerate(TRIALS):
        start = TRIAL_RISE + after + EDGE / 2
        out = start + TIME * (1 + (0 if valid else LATE_LSB * LSB / FULL_SCALE))
        values = (number, after, start, out - DELAY, out, EARLY)
        lines += [_line(name, value) for name, value in zip(TRIAL_FIELDS, values)]
    return lines


def settle_lines():
    rise = SETTLE_RISE + EDGE / 2
    rows = []
    for step in range(int(round(SETTLE_STOP / SETTLE_STEP)) + 1):
        time = step * SETTLE_STEP
        value = 0.0 if time <= rise else FINAL * (1 - math.exp(-(time - rise) / TAU))
        rows.append(f" {time:.10e}  {value:.10e} ")
    return rows


# Made-up operating points with EN low, in the spelling of ngspice's print all
NODES = {"en": 0.0, "out": 0.0, "smp": 0.0, "start": 0.0, "vdd": 1.2, "vin": 0.5, "vvdd#branch": -7.6e-8,
         "xdut.cmp_n": 0.0, "xdut.crossed": 0.0, "xdut.enb": 1.2, "xdut.logic_arm": 0.0, "xdut.logic_armb": 1.2,
         "xdut.logic_stack_armb_p": 0.61, "xdut.sw_dio": 1.2, "xdut.sw_ramp": 0.0}


def operating_point_lines(bench, nodes):
    lines = [f"* {bench} operating point made up by {GENERATOR}: every logic node at a rail, a stack node "
             "between them"]
    return lines + [_line(name, value) for name, value in nodes.items()]


def make(folder=FOLDER):
    folder = Path(folder)
    (folder / "startup.dat").write_text("\n".join(wake_lines()) + "\n")
    (folder / "startup_search.dat").write_text("\n".join(search_lines()) + "\n")
    (folder / "startup_settle_op.dat").write_text("\n".join([
        f"* startup settling operating point made up by {GENERATOR}: 0.75 uA settling with 60 ns",
        _line("vota_v", VOTA), _line("final_a", FINAL)]) + "\n")
    (folder / "startup_settle.dat").write_text("\n".join(settle_lines()) + "\n")
    (folder / "startup_op.dat").write_text("\n".join(operating_point_lines("startup", NODES)) + "\n")
    (folder / "powerdown_op.dat").write_text("\n".join(operating_point_lines("powerdown", dict(NODES, vin=0.0)))
                                             + "\n")
    (folder / "prediction.json").write_text(json.dumps({"corners": {"tt_85": {"ref_settling_s": 4e-7}}}) + "\n")


if __name__ == "__main__":
    make()

import sys
from dataclasses import dataclass
from pathlib import Path

from pulden.bench.common import (
    DUT, EDGE, FULL_SCALE, LSB, PREDICTION, START_WIDTH, MeasureError, corner_figure, deck_header, logic_levels,
    nanoseconds, prediction_error_pct, print_figures, read_columns, read_figures, read_operating_point,
    read_records, settling_time, signoff_environment,
)

PREDICTION_KEY = "ref_settling_s"

# Wake timing, from EN rise
INPUT = 0.5  # V, full scale
SAMPLE_END = 600e-9  # s, SMP falls
START_RISE = 700e-9  # s
CYCLE = 1.85e-6  # s from one SMP rise to the next
CONVERSIONS = 3
CLEAR = 20e-9  # s after SMP rise or EN fall, when OUT must be low
FIRST_WAKE = 100e-9  # s, EN rises after the operating point with EN low
FINISHED_FALL = 1.8e-6  # s after the last cycle's SMP rise, OUT high
CUT_FALL = 300e-9  # s after START of the cut ramp
SLEEP = 400e-9  # s with EN low before each later wake
VALID_LSB = 0.5  # of the third conversion's LSB of time

# Settling of the ramp current
SETTLE_RISE = 50e-9  # s
SETTLE_STOP = 1.5e-6  # s
HOLD_OFF = 1e15  # ohm, the held node's resistor during conversions
HOLD_ON = 1.0  # ohm

# Earliest START
SEARCH_RISE = 50e-9  # s
SEARCH_LOW = 150e-9  # s after EN rise, taken as invalid
SEARCH_HIGH = 700e-9  # s, the datasheet's START
SEARCH_STEPS = 4
SEARCH_GAP = START_RISE - SAMPLE_END  # s from SMP fall to START, as in the datasheet
SEARCH_MARGIN = 150e-9  # s after the steady-state conversion time, when a trial stops

# Files
OPERATING_POINT = "startup_op.dat"
WAKE_DATA = "startup.dat"
SEARCH_DATA = "startup_search.dat"
SETTLE_POINT = "startup_settle_op.dat"
SETTLE_DATA = "startup_settle.dat"
CASES = ("power_up", "finished", "cut")
WAKE_HEAD = ("supply_v", "fall_out_v", "cut_held_v")
CASE_HEAD = ("case", "wake_s", "sleep_v", "before_v")
CONVERSION_FIELDS = ("conversion", "begin_s", "start_s", "cross_s", "out_s", "early_v")
SEARCH_HEAD = ("reference_s", "tolerance_s")
TRIAL_FIELDS = ("trial", "start_after_s", "start_s", "cross_s", "out_s", "early_v")
UNMEASURED = -0.5  # below which a figure is the deck's -1 of a failed measure


# TIMING

def wakes():
    """EN rise of each case, and EN fall before the second and third, in s."""
    first = FIRST_WAKE
    finished_fall = first + (CONVERSIONS - 1) * CYCLE + FINISHED_FALL
    second = finished_fall + SLEEP
    cut_begin = second + CONVERSIONS * CYCLE
    cut_fall = cut_begin + START_RISE + CUT_FALL
    third = cut_fall + SLEEP
    return {"rises": (first, second, third), "falls": (finished_fall, cut_fall), "cut_begin": cut_begin}


def cycle_begins():
    """SMP rise of every conversion cycle, the cut ramp's included, in order of time."""
    timing = wakes()
    first, second, third = timing["rises"]
    begins = [wake + index * CYCLE for wake in (first, second) for index in range(CONVERSIONS)]
    begins.append(timing["cut_begin"])
    begins += [third + index * CYCLE for index in range(CONVERSIONS)]
    return begins


def stop_time():
    return wakes()["rises"][2] + CONVERSIONS * CYCLE


# DECK

def _pwl(name, nets, points):
    """A PWL source starting at 0 V, with points (s, level) in order."""
    body = " ".join(f"{nanoseconds(time)} {level}" for time, level in points)
    return f"{name} {nets} dc 0 PWL(0 0 {body})"


def _alter(source, points, indent=""):
    """Lines that set a PWL source to points from 0 V at t = 0.

    The points go through a vector built element by element, because ngspice does not
    substitute control variables into a bracketed list inside a loop. Times and levels
    may be numbers or control expressions.
    """
    lines = [f"{indent}let points = vector({2 * len(points) + 2}) * 0"]
    for index, (time, level) in enumerate(points, 1):
        for offset, value in enumerate((time, level)):
            text = f"{value:.6g}" if isinstance(value, (int, float)) else value
            if text != "0":
                lines.append(f"{indent}let points[{2 * index + offset}] = {text}")
    lines.append(f"{indent}alter @{source}[pwl] = points")
    return lines


def _step(time, low, high):
    return [(time, low), (time + EDGE, high)]


def _pulse(time, width, low, high):
    return _step(time, low, high) + _step(time + width, high, low)


def wake_sources():
    timing = wakes()
    first, second, third = timing["rises"]
    finished_fall, cut_fall = timing["falls"]
    enable = (_step(first, 0, "{vdd}") + _step(finished_fall, "{vdd}", 0) + _step(second, 0, "{vdd}")
              + _step(cut_fall, "{vdd}", 0) + _step(third, 0, "{vdd}"))
    sample, launch = [], []
    for begin in cycle_begins():
        sample += _pulse(begin, SAMPLE_END, 0, "{vdd}")
        launch += _pulse(begin + START_RISE, START_WIDTH, 0, "{vdd}")
    return [
        _pwl("VEN", "en 0", enable),
        _pwl("VSMP", "smp 0", sample),
        _pwl("VSTART", "start 0", launch),
    ]


def startup_deck():
    timing = wakes()
    first, second, third = timing["rises"]
    finished_fall, cut_fall = timing["falls"]
    cut_begin = timing["cut_begin"]
    stop = stop_time()

    lines = deck_header("startup: vtc waking from power-down three times, the ramp current settling into a held "
                        "node, and the earliest valid START")
    lines += [
        "* TIMING",
        f"* VIN stays at {INPUT * 1e3:g} mV. EN rises at {first * 1e9:g} ns from its operating point with EN low,",
        f"* then at {second * 1e9:g} ns after a finished conversion (EN falls at {finished_fall * 1e9:g} ns "
        "with OUT high)",
        f"* and at {third * 1e9:g} ns after a ramp cut short (START at {(cut_begin + START_RISE) * 1e9:g} ns, "
        f"EN low {CUT_FALL * 1e9:g} ns later).",
        f"* Each wake is followed by {CONVERSIONS} cycles of {CYCLE * 1e6:g} us at the datasheet timing: SMP high "
        f"from the cycle's start to {SAMPLE_END * 1e9:g} ns,",
        f"* START at {START_RISE * 1e9:g} ns for {START_WIDTH * 1e9:g} ns. SMP rises with EN.",
        "",
        "* DEVICE UNDER TEST",
        "VVDD VDD 0 {vdd}",
        DUT,
        f"VIN vin 0 {INPUT:g}",
        *wake_sources(),
        "",
        "* HELD NODE",
        "* For the settling run the gate node and MN1's drain are both held at Vota, so the",
        "* diode switch between them carries nothing and VHOLDG takes the ramp current alone.",
        "* The resistors keep the holds off during the conversions.",
        f"RHOLDG xdut.gate holdg {HOLD_OFF:g}",
        "VHOLDG holdg 0 0",
        f"RHOLDD xdut.drain holdd {HOLD_OFF:g}",
        "VHOLDD holdd 0 0",
        "",
        "* OUT switches within one 2 ns step, so trtol=1 and Gear integration are taken",
        "* from the transfer bench to put points on the edge.",
        ".option trtol=1 method=gear",
        "",
        ".control",
        "* OPERATING POINT WITH EN LOW",
        "op",
        f'echo "* startup operating point with EN low, written by benches/startup.sp" > {OPERATING_POINT}',
        f"print all >> {OPERATING_POINT}",
        "* Figures that later analyses read are kept in the constant plot, which every plot",
        "* sees, and are carried there as text.",
        "let supply = v(vdd)",
        'set carried = "$&supply"',
        "setplot const",
        "let supply = $carried",
        "let half = supply / 2",
        "",
        "* WAKE CASES",
        f"tran 1n {nanoseconds(stop)} 0 2n",
        "let held = v(xdut.top) - v(xdut.bot)",
        f'echo "* startup wake cases, written by benches/startup.sp" > {WAKE_DATA}',
        "let supply_v = supply",
        "let fall_out_v = -1",
        "let cut_held_v = -1",
        f"meas tran fall_out_v find v(out) at={finished_fall - EDGE:.6g} > /dev/null",
        f"meas tran cut_held_v find held at={cut_fall:.6g} > /dev/null",
        f"print {' '.join(WAKE_HEAD)} >> {WAKE_DATA}",
        "* Each figure starts at -1, which stays where its measure fails. OUT must be low",
        f"* from {CLEAR * 1e9:g} ns after each EN fall until the next wake (sleep_v), and in the cut",
        "* ramp until EN falls (before_v). A conversion's early_v is the highest OUT from its",
        f"* SMP rise ({CLEAR * 1e9:g} ns later where SMP clears the OUT of the cycle before) until the",
        "* voltage on Cs crosses zero, and out_s is OUT's first rise from the same instant, so",
        "* an edge before the crossing shows in both.",
        *_case_lines(0, first, 0.0, first, None, None),
        *_conversion_lines(0, first),
        *_case_lines(1, second, finished_fall + CLEAR, second, None, None),
        *_conversion_lines(1, second),
        *_case_lines(2, third, cut_fall + CLEAR, third, cut_begin + CLEAR, cut_fall),
        *_conversion_lines(2, third),
        "",
        "* EARLIEST START",
        f"* Bisection over START from {SEARCH_LOW * 1e9:g} to {SEARCH_HIGH * 1e9:g} ns after EN rise, "
        f"{SEARCH_STEPS} trials, each from the",
        f"* operating point with EN low. SMP falls {SEARCH_GAP * 1e9:g} ns before START. A trial is valid "
        "when START to OUT",
        f"* lies within {VALID_LSB:g} LSB of time of the first case's third conversion and OUT rises after "
        "the crossing.",
        "let reference_s = startup_2_out - startup_2_start",
        f"let tolerance_s = {VALID_LSB:g} * reference_s * {LSB / FULL_SCALE:.10g}",
        f'echo "* startup START search, written by benches/startup.sp" > {SEARCH_DATA}',
        f"print {' '.join(SEARCH_HEAD)} >> {SEARCH_DATA}",
        'set carried = "$&reference_s"',
        "setplot const",
        "let reference = $carried",
        f"let tolerance = {VALID_LSB:g} * reference * {LSB / FULL_SCALE:.10g}",
        f"let low = {SEARCH_LOW:g}",
        f"let high = {SEARCH_HIGH:g}",
        "let search_trial = 0",
        f"while search_trial < {SEARCH_STEPS}",
        "  let search_start = (low + high) / 2",
        f"  let launch = {SEARCH_RISE:g} + search_start",
        f"  let release = launch - {SEARCH_GAP:g}",
        f"  let finish = launch + reference + {SEARCH_MARGIN:g}",
        *_alter("ven", [(SEARCH_RISE, 0), (SEARCH_RISE + EDGE, "supply")], "  "),
        *_alter("vsmp", [(SEARCH_RISE, 0), (SEARCH_RISE + EDGE, "supply"), ("release", "supply"),
                         (f"release + {EDGE:g}", 0)], "  "),
        *_alter("vstart", [("launch", 0), (f"launch + {EDGE:g}", "supply"), (f"launch + {START_WIDTH:g}", "supply"),
                           (f"launch + {START_WIDTH + EDGE:g}", 0)], "  "),
        "  tran 1n $&finish 0 2n",
        *_trial_lines(),
        "  set carried = \"$&valid\"",
        "  setplot const",
        "  if $carried",
        "    let high = (low + high) / 2",
        "  else",
        "    let low = (low + high) / 2",
        "  end",
        "  let search_trial = search_trial + 1",
        "end",
        "",
        "* VOTA AND THE FINAL RAMP CURRENT",
        "* Both taken in track with EN high, where SMP clears every latch, so that no latch",
        "* is left to find its own DC point. The default relative tolerance of 1e-3 is as",
        "* wide as the 0.1% band, so the final value and the settling run take 1e-5.",
        "option reltol=1e-5",
        "alter ven dc = $&supply",
        "alter vsmp dc = $&supply",
        "op",
        "let vota_v = v(xdut.gate)",
        "alter vholdg dc = $&vota_v",
        "alter vholdd dc = $&vota_v",
        f"alter rholdg = {HOLD_ON:g}",
        f"alter rholdd = {HOLD_ON:g}",
        "op",
        "let vota_v = v(holdg)",
        "let final_a = i(vholdg)",
        f'echo "* startup settling operating point, written by benches/startup.sp" > {SETTLE_POINT}',
        f"print vota_v final_a >> {SETTLE_POINT}",
        "alter ven dc = 0",
        "alter vsmp dc = 0",
        "",
        "* SETTLING",
        f"* EN rises at {SETTLE_RISE * 1e9:g} ns and SMP with it; START stays low, so the",
        "* track phase keeps Cs off the held gate node.",
        *_alter("ven", [(SETTLE_RISE, 0), (SETTLE_RISE + EDGE, "supply")]),
        *_alter("vsmp", [(SETTLE_RISE, 0), (SETTLE_RISE + EDGE, "supply")]),
        *_alter("vstart", [(SETTLE_STOP, 0)]),
        f"tran 0.5n {nanoseconds(SETTLE_STOP)} 0 2n",
        f"wrdata {SETTLE_DATA} i(vholdg)",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _case_lines(case, wake, sleep_from, sleep_to, before_from, before_to):
    """Head of a case: its wake, OUT while EN was low before it, and OUT in the cut ramp."""
    lines = [
        f"let case = {case}",
        f"let wake_s = {wake:.6g}",
        "let sleep_v = -1",
        "let before_v = 0",
    ]
    lines.append(f"meas tran sleep_v max v(out) from={sleep_from:.6g} to={sleep_to:.6g} > /dev/null")
    if before_from is not None:
        lines.append("let before_v = -1")
        lines.append(f"meas tran before_v max v(out) from={before_from:.6g} to={before_to:.6g} > /dev/null")
    lines.append(f"print {' '.join(CASE_HEAD)} >> {WAKE_DATA}")
    return lines


def _conversion_lines(case, wake):
    lines = []
    for index in range(CONVERSIONS):
        begin = wake + index * CYCLE
        close = begin + CYCLE
        # OUT is low from the sleep at a wake, and is cleared by SMP in later cycles.
        after = begin if index == 0 else begin + CLEAR
        name = f"startup_{case * CONVERSIONS + index}"
        lines += [
            f"let conversion = {index}",
            f"let begin_s = {begin:.6g}",
            *[f"let {field} = -1" for field in CONVERSION_FIELDS[2:]],
            f"meas tran start_s when v(start)=$&half rise=1 from={begin:.6g} to={close:.6g} > /dev/null",
            "let held_start = 0",
            "let held_least = 0",
            "meas tran held_start find held at=$&start_s > /dev/null",
            f"meas tran held_least min held from=$&start_s to={close:.6g} > /dev/null",
            "if held_start > 0 & held_least < 0",
            f"  meas tran cross_s when held=0 fall=1 from=$&start_s to={close:.6g} > /dev/null",
            "end",
            "let until = cross_s",
            "if until < start_s",
            f"  let until = {close - EDGE:.6g}",
            "end",
            f"meas tran early_v max v(out) from={after:.6g} to=$&until > /dev/null",
            "let out_least = 0",
            "let out_most = 0",
            f"meas tran out_least min v(out) from={after:.6g} to={close - EDGE:.6g} > /dev/null",
            f"meas tran out_most max v(out) from={after:.6g} to={close - EDGE:.6g} > /dev/null",
            "if out_least < half & out_most > half",
            f"  meas tran out_s when v(out)=$&half rise=1 from={after:.6g} to={close - EDGE:.6g} > /dev/null",
            "end",
            f"print {' '.join(CONVERSION_FIELDS)} >> {WAKE_DATA}",
            f"let {name}_start = start_s",
            f"let {name}_out = out_s",
        ]
    return lines


def _trial_lines():
    return [
        "  * copies in the trial's own plot, which print names without a prefix",
        "  let trial = search_trial",
        "  let start_after_s = search_start",
        "  let held = v(xdut.top) - v(xdut.bot)",
        *[f"  let {field} = -1" for field in TRIAL_FIELDS[2:]],
        "  meas tran start_s when v(start)=$&half rise=1 > /dev/null",
        "  let held_start = 0",
        "  let held_least = 0",
        "  meas tran held_start find held at=$&start_s > /dev/null",
        "  meas tran held_least min held from=$&start_s > /dev/null",
        "  if held_start > 0 & held_least < 0",
        "    meas tran cross_s when held=0 fall=1 from=$&start_s > /dev/null",
        "  end",
        "  let until = cross_s",
        "  if until < start_s",
        "    let until = finish",
        "  end",
        f"  meas tran early_v max v(out) from={SEARCH_RISE:g} to=$&until > /dev/null",
        "  let out_least = 0",
        "  let out_most = 0",
        f"  meas tran out_least min v(out) from={SEARCH_RISE:g} > /dev/null",
        f"  meas tran out_most max v(out) from={SEARCH_RISE:g} > /dev/null",
        "  if out_least < half & out_most > half",
        f"    meas tran out_s when v(out)=$&half rise=1 from={SEARCH_RISE:g} > /dev/null",
        "  end",
        "  let valid = 0",
        "  if cross_s > start_s & out_s > cross_s & early_v < half",
        "    if abs(out_s - start_s - reference) <= tolerance",
        "      let valid = 1",
        "    end",
        "  end",
        f"  print {' '.join(TRIAL_FIELDS)} >> {SEARCH_DATA}",
    ]


# RECORDS

@dataclass(frozen=True)
class Conversion:
    index: int
    begin: float  # s, SMP rise
    start: float  # s, START through half the supply
    cross: float | None  # s, voltage on Cs through zero after START
    out: float | None  # s, OUT's first rise after the clear
    early: float  # V, highest OUT from the clear until the crossing

    @property
    def time(self):
        return self.out - self.start


@dataclass(frozen=True)
class Case:
    name: str
    wake: float  # s, EN rise
    sleep: float  # V, highest OUT while EN was low before the wake
    before: float  # V, highest OUT in the cut ramp before EN fell
    conversions: tuple


@dataclass(frozen=True)
class Verdict:
    case: str
    edge: float | None  # s from EN rise to the first valid OUT edge
    errors: tuple  # LSB of time of each conversion against the third, None where it has no edge
    failure: str | None


def _optional(value, after):
    """A measured instant, or None where the deck left -1 or it does not follow after."""
    return value if value > after else None


def read_wake(path):
    """Supply, OUT at the EN fall with OUT high, the voltage on Cs when the cut ramp stopped, and the cases."""
    path = Path(path)
    fields = CASE_HEAD + CONVERSION_FIELDS * CONVERSIONS
    (supply, fall_out, cut_held), records = read_records(path, fields, "case", WAKE_HEAD)
    if not supply > 0:
        raise MeasureError(f"{path}: supply_v = {supply!r} is no supply")
    if fall_out < UNMEASURED or cut_held < UNMEASURED:
        raise MeasureError(f"{path}: OUT when EN fell after a finished conversion or Cs when the cut ramp "
                           "stopped was not measured")
    if len(records) != len(CASES):
        raise MeasureError(f"{path} holds {len(records)} cases, {len(CASES)} expected")

    cases = []
    rises = wakes()["rises"]
    for number, (record, name, rise) in enumerate(zip(records, CASES, rises)):
        index, wake, sleep, before = record[:len(CASE_HEAD)]
        if index != number or abs(wake - rise) > 1e-12:
            raise MeasureError(f"{path}: case {index:g} waking at {wake * 1e9:g} ns where case {number} "
                               f"({name}) at {rise * 1e9:g} ns belongs")
        if sleep < UNMEASURED or before < UNMEASURED:
            raise MeasureError(f"{path}: case {name} has no OUT level before its wake")
        conversions = []
        for position in range(CONVERSIONS):
            first = len(CASE_HEAD) + position * len(CONVERSION_FIELDS)
            count, begin, start, cross, out, early = record[first:first + len(CONVERSION_FIELDS)]
            if count != position:
                raise MeasureError(f"{path}: case {name} has conversion {count:g} where {position} belongs")
            if start <= begin:
                raise MeasureError(f"{path}: case {name}, conversion {position} has no START")
            if early < UNMEASURED:
                raise MeasureError(f"{path}: case {name}, conversion {position} has no OUT level before "
                                   "its crossing")
            conversions.append(Conversion(position, begin, start, _optional(cross, start), _optional(out, begin),
                                          early))
        cases.append(Case(name, wake, sleep, before, tuple(conversions)))
    return supply, fall_out, cut_held, cases


# VALIDITY

def conversion_error(conversion, reference):
    """START to OUT against the reference conversion, in LSB of the reference's time."""
    return (conversion.time - reference.time) / (reference.time * LSB / FULL_SCALE)


def spurious(conversion, half):
    """Why the conversion's OUT rose wrongly, or None: an edge before its crossing, or OUT high before it."""
    if conversion.early >= half:
        return f"OUT reached {conversion.early:.3g} V before the crossing"
    if conversion.out is not None and (conversion.cross is None or conversion.out < conversion.cross):
        return f"OUT rose at {conversion.out * 1e9:.1f} ns, before the crossing"
    return None


def judge(case, half, tolerance=VALID_LSB):
    """EN rise to the first valid OUT edge of a case, or the reason why the case fails.

    A conversion is valid when START to OUT lies within tolerance LSB of time of the
    case's third conversion. OUT high while EN is low, an edge before a crossing and a
    case without a valid edge each fail the case.
    """
    if case.sleep >= half:
        return Verdict(case.name, None, (), f"OUT reached {case.sleep:.3g} V while EN was low")
    if case.before >= half:
        return Verdict(case.name, None, (), f"OUT reached {case.before:.3g} V in the cut ramp, before EN fell")
    for conversion in case.conversions:
        reason = spurious(conversion, half)
        if reason:
            return Verdict(case.name, None, (), f"conversion {conversion.index}: {reason}")

    reference = case.conversions[-1]
    if reference.out is None or reference.cross is None:
        return Verdict(case.name, None, (), "the third conversion has no OUT edge after a crossing")
    errors = tuple(None if conversion.out is None else conversion_error(conversion, reference)
                   for conversion in case.conversions)
    for conversion, error in zip(case.conversions, errors):
        if error is not None and abs(error) <= tolerance:
            return Verdict(case.name, conversion.out - case.wake, errors, None)
    return Verdict(case.name, None, errors, "no conversion within "
                   f"{tolerance:g} LSB of the third")


def worst_edge(verdicts):
    """The latest first valid edge over the cases and its case; None where a case failed."""
    verdicts = list(verdicts)
    if not verdicts:
        raise MeasureError("no wake case to judge")
    if any(verdict.edge is None for verdict in verdicts):
        return None, None
    worst = max(verdicts, key=lambda verdict: verdict.edge)
    return worst.edge, worst.case


# START SEARCH

def read_search(path):
    """Reference time and tolerance (s), and each trial as (START after EN rise, Conversion)."""
    path = Path(path)
    (reference, tolerance), records = read_records(path, TRIAL_FIELDS, "trial", SEARCH_HEAD)
    if not reference > 0 or not tolerance > 0:
        raise MeasureError(f"{path}: reference_s = {reference!r} and tolerance_s = {tolerance!r} must be positive")
    if len(records) != SEARCH_STEPS:
        raise MeasureError(f"{path} holds {len(records)} trials, {SEARCH_STEPS} expected")
    trials = []
    for number, (index, after, start, cross, out, early) in enumerate(records):
        if index != number:
            raise MeasureError(f"{path}: trial {index:g} where trial {number} belongs")
        if not SEARCH_LOW < after < SEARCH_HIGH or start <= 0:
            raise MeasureError(f"{path}: trial {number} has START at {after * 1e9:g} ns after EN rise, "
                               f"measured at {start!r} s")
        trials.append((after, Conversion(number, SEARCH_RISE, start, _optional(cross, start),
                                         _optional(out, SEARCH_RISE), early)))
    return reference, tolerance, trials


def earliest_start(reference, tolerance, trials, half):
    """Earliest START after EN rise among the trials whose conversion is valid, in s, or None."""
    valid = [after for after, conversion in trials
             if spurious(conversion, half) is None and conversion.out is not None
             and abs(conversion.time - reference) <= tolerance]
    return min(valid, default=None)


# SETTLING

def settling(folder):
    """Vota, the final ramp current and settling_us from the settling run."""
    folder = Path(folder)
    point = read_figures(folder / SETTLE_POINT, ("vota_v", "final_a"))
    if not point["final_a"] > 0:
        raise MeasureError(f"{folder / SETTLE_POINT}: final_a = {point['final_a']!r}, no ramp current into "
                           "the held node")
    rows = read_columns(folder / SETTLE_DATA, 2, least=100)
    time = settling_time([row[0] for row in rows], [row[1] for row in rows], point["final_a"],
                         SETTLE_RISE + EDGE / 2)
    return point, time


# BENCH

def startup(folder, corner, prediction=PREDICTION):
    folder = Path(folder)
    count, margin, _ = logic_levels(read_operating_point(folder / OPERATING_POINT))
    supply, fall_out, cut_held, cases = read_wake(folder / WAKE_DATA)
    half = supply / 2

    # WAKE CASES
    verdicts = [judge(case, half) for case in cases]
    finished = verdicts[1]
    if fall_out < half:
        verdicts[1] = Verdict(finished.case, None, finished.errors,
                              f"OUT was {fall_out:.3g} V when EN fell, so no conversion had finished")
    cut = verdicts[2]
    if cut_held <= 0:
        verdicts[2] = Verdict(cut.case, None, cut.errors,
                              f"Cs held {cut_held * 1e3:.3g} mV when EN fell, so the ramp was not cut before "
                              "its crossing")
    worst, _ = worst_edge(verdicts)

    # SETTLING AND SEARCH
    point, settle = settling(folder)
    predicted = corner_figure(prediction, corner, PREDICTION_KEY)
    signed = prediction_error_pct(settle, predicted)
    reference, tolerance, trials = read_search(folder / SEARCH_DATA)
    earliest = earliest_start(reference, tolerance, trials, half)

    figures = {}
    if worst is not None:
        figures["enable_to_edge_us"] = worst * 1e6
    for verdict in verdicts:
        if verdict.edge is not None:
            figures[f"{verdict.case}_edge_us"] = verdict.edge * 1e6
        for index, error in enumerate(verdict.errors):
            if error is not None:
                figures[f"{verdict.case}_{index}_lsb"] = error
    figures["failed_cases"] = sum(verdict.failure is not None for verdict in verdicts)
    figures.update({
        "settling_us": settle * 1e6,
        "predicted_us": predicted * 1e6,
        "prediction_error_pct": abs(signed),
        "prediction_signed_pct": signed,
        "vota_v": point["vota_v"],
        "ramp_ua": point["final_a"] * 1e6,
        "reference_us": reference * 1e6,
        "logic_nodes": count,
        "logic_margin_v": margin,
    })
    if earliest is not None:
        figures["earliest_start_us"] = earliest * 1e6
    failures = [f"{verdict.case}: {verdict.failure}" for verdict in verdicts if verdict.failure]
    return figures, failures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m pulden.bench.startup", file=sys.stderr)
        return 2
    try:
        figures, failures = startup(signoff_environment("SIGNOFF_DIR"), signoff_environment("SIGNOFF_CORNER"))
    except MeasureError as error:
        print(f"pulden.bench.startup: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    # A failed case leaves enable_to_edge_us unprinted, which fails the startup row.
    for failure in failures:
        print(f"pulden.bench.startup: wake case {failure}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

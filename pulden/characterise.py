import argparse
import bisect
import json
import math
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

from pulden.corners import LIMITS, corner_by_name, read_corners
from pulden.ngspice import SimulationError, models_folder, run_deck
from pulden.writers.files import replace_atomically

TABLES_FOLDER = Path("build/tables")
TABLES = ("nmos_diode", "switch_ron", "pmos_pair", "leakage", "passives")
KINDS = ("nmos", "pmos")
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
MAX_WORKERS = 2  # the machine has two cores shared with other work

# Current densities are 10^(k/8) A/m for integer k
STEPS_PER_DECADE = 8

# NMOS diode. At a fixed current density Vgs moves by up to 51 mV between W = 0.5
# and 10 um (narrow-width effect), so each length is kept at five widths.
DIODE_W_UM = (0.5, 1.0, 2.0, 5.0, 10.0)
DIODE_L_UM = (0.5, 1.0, 2.0, 4.0)
DIODE_STEPS = (-24, 4)  # 1 mA/m to 3.16 A/m
DIODE_FIGURES = ("gm", "gds", "cgg", "sid")
DIODE_UNITS = {"gm": "s", "gds": "s", "cgg": "f", "sid": "a2_per_hz"}

# Switches
SWITCH_L_UM = 0.13
SWITCH_W_UM = (0.3, 1.0)
SWITCH_VDS = 1e-3  # centred on the source voltage
SWITCH_GATE = {"nmos": (6, 12), "pmos": (0, 6)}  # tenths of a volt
SWITCH_SOURCE = (0, 24)  # twentieths of a volt

# Current-source pair
PAIR_W_UM = 10.0
PAIR_L_UM = 4.0
PAIR_SOURCE_V = 0.8
PAIR_DRAIN_V = (0.2, 0.4)
PAIR_STEPS = (-16, -4)  # 10 mA/m to 316 mA/m
PAIR_GATE_START_V = 0.35
VDSAT_FROM = "PSP operating-point output vdss"

# Off-state leakage. The current per um of width changes with W, by up to a
# factor of 2 between 1 and 10 um, so three widths are kept.
LEAKAGE_W_UM = (0.3, 1.0, 10.0)
LEAKAGE_L_UM = 0.13

# Passives
RPPD_W_UM = 0.5
RPPD_L_UM = 50.0
RPPD_B = 0
RPPD_V = 0.1
CMIM_SIDE_UM = 20.0
CMIM_FREQUENCY = 1e6
CAPACITANCE_FROM = ".ac at 1 MHz, imaginary part of the current into the plus terminal"

# Loose checks on the simulated tables
FORCED_CURRENT_TOLERANCE = 1e-3  # pair drain current against the forced current, gate current included
DIODE_CURRENT_TOLERANCE = 0.02  # channel current against the forced current
GRID_TOLERANCE = 1e-6  # swept values against the intended grid
LOOKUP_TOLERANCE = 1e-9  # relative, on the table edges


class TableError(ValueError):
    pass


# GRIDS

def densities(steps):
    first, last = steps
    return [10 ** (k / STEPS_PER_DECADE) for k in range(first, last + 1)]


def _steps(first, last, size):
    return [round(k * size, 6) for k in range(first, last + 1)]


def switch_gates(kind):
    return _steps(*SWITCH_GATE[kind], 0.1)


def switch_sources():
    return _steps(*SWITCH_SOURCE, 0.05)


# DECKS

def _deck(title, corner, models, body, control):
    return "\n".join([
        f"* {title} at {corner.name}",
        corner.header(models),
        "",
        *body,
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *control,
        ".endc",
        ".end",
        "",
    ])


def _op(instance, kind, figure):
    return f"@n.{instance.lower()}.n{MODELS[kind]}[{figure}]"


def _mos(instance, kind, d, g, s, b, w, l):
    return f"{instance} {d} {g} {s} {b} {MODELS[kind]} w={w:g}u l={l:g}u ng=1 m=1"


def _sweep_control(sweep, vectors, data):
    return [
        "save " + " ".join(vectors),
        sweep,
        f"wrdata {data} " + " ".join(vectors),
    ]


def diode_sizes():
    return [(width, length) for width in DIODE_W_UM for length in DIODE_L_UM]


def diode_deck(corner, models):
    body = ["VX x 0 0"]
    vectors = []
    for index, (width, length) in enumerate(diode_sizes()):
        instance = f"XM{index}"
        body.append(_mos(instance, "nmos", f"d{index}", f"d{index}", "0", "0", width, length))
        body.append(f"B{index} 0 d{index} I={width:g}u*pow(10, v(x)/{STEPS_PER_DECADE})")
        vectors.append(f"v(d{index})")
        vectors += [_op(instance, "nmos", figure) for figure in ("ids",) + DIODE_FIGURES]
    first, last = DIODE_STEPS
    control = _sweep_control(f"dc VX {first} {last} 1", vectors, "nmos_diode.txt")
    return _deck("nmos_diode", corner, models, body, control), vectors


def switch_deck(corner, models):
    # The PMOS gate follows the NMOS gate 0.6 V lower, so one double sweep covers both.
    half = SWITCH_VDS / 2
    body = [
        "VVDD vdd 0 {vdd}",
        "VC c 0 0",
        "VG g 0 0.6",
        "VGP g gp 0.6",
        f"VSRC c s {half:g}",
        f"VDRN d c {half:g}",
    ]
    vectors = ["v(c)", "v(g)", "v(gp)"]
    for kind, gate, bulk in (("nmos", "g", "0"), ("pmos", "gp", "vdd")):
        for index, width in enumerate(SWITCH_W_UM):
            instance = f"X{kind[0].upper()}{index}"
            body.append(_mos(instance, kind, "d", gate, "s", bulk, width, SWITCH_L_UM))
            vectors.append(_op(instance, kind, "ids"))
    sources, gates = SWITCH_SOURCE, SWITCH_GATE["nmos"]
    sweep = f"dc VC {sources[0] * 0.05:g} {sources[1] * 0.05:g} 0.05 VG {gates[0] / 10:g} {gates[1] / 10:g} 0.1"
    control = _sweep_control(sweep, vectors, "switch_ron.txt")
    return _deck("switch_ron", corner, models, body, control), vectors


def pair_deck(corner, models):
    # The drain current is forced by a current-mode loop: F pulls the drain current
    # out of the gate node and B pushes the wanted current in, so the gate settles
    # where they match. The nodeset keeps Newton off a solution with a runaway gate.
    body = ["VVDD vdd 0 {vdd}", f"VS s 0 {PAIR_SOURCE_V:g}", "VX x 0 0"]
    vectors = []
    nodesets = []
    for index, drain in enumerate(PAIR_DRAIN_V):
        instance = f"XP{index}"
        body += [
            _mos(instance, "pmos", f"d{index}", f"g{index}", "s", "vdd", PAIR_W_UM, PAIR_L_UM),
            f"VM{index} d{index} h{index} 0",
            f"VD{index} h{index} 0 {drain:g}",
            f"F{index} g{index} 0 VM{index} 1",
            f"B{index} 0 g{index} I={PAIR_W_UM:g}u*pow(10, v(x)/{STEPS_PER_DECADE})",
        ]
        nodesets.append(f"v(g{index})={PAIR_GATE_START_V:g}")
        vectors += [f"v(g{index})", f"i(VM{index})"]
        vectors += [_op(instance, "pmos", figure) for figure in ("gm", "gds", "vdss")]
    body.append(".nodeset " + " ".join(nodesets))
    first, last = PAIR_STEPS
    control = _sweep_control(f"dc VX {first} {last} 1", vectors, "pmos_pair.txt")
    return _deck("pmos_pair", corner, models, body, control), vectors


def leakage_deck(corner, models):
    body = ["VVDD vdd 0 {vdd}"]
    names = ["vds"]
    for index, width in enumerate(LEAKAGE_W_UM):
        body += [
            _mos(f"XN{index}", "nmos", f"dn{index}", "0", "0", "0", width, LEAKAGE_L_UM),
            f"VDN{index} dn{index} 0 {{vdd}}",
            _mos(f"XP{index}", "pmos", f"dp{index}", "vdd", "vdd", "vdd", width, LEAKAGE_L_UM),
            f"VDP{index} dp{index} 0 0",
        ]
        names += [f"nmos_drain{index}", f"pmos_drain{index}"]
    control = ["op", "let vds = v(vdd)"]
    for index in range(len(LEAKAGE_W_UM)):
        control += [f"let nmos_drain{index} = -i(VDN{index})", f"let pmos_drain{index} = i(VDP{index})"]
    control.append("print " + " ".join(names))
    return _deck("leakage", corner, models, body, control), tuple(names)


def passives_deck(corner, models, title="passives"):
    body = [
        f"XR r 0 0 rppd w={RPPD_W_UM:g}u l={RPPD_L_UM:g}u b={RPPD_B} m=1",
        f"VR r 0 {RPPD_V:g}",
        f"XC c 0 cap_cmim w={CMIM_SIDE_UM:g}u l={CMIM_SIDE_UM:g}u",
        "VC c 0 dc 0 ac 1",
    ]
    control = [
        "op",
        "let rppd_ohm = -v(r)/i(VR)",
        "print rppd_ohm",
        f"ac lin 1 {CMIM_FREQUENCY:g} {CMIM_FREQUENCY:g}",
        f"let cmim_f = real(-imag(i(VC))/(2*pi*{CMIM_FREQUENCY:g}))",
        "print cmim_f",
    ]
    return _deck(title, corner, models, body, control), ("rppd_ohm", "cmim_f")


# RUNS

def read_columns(path, vectors, rows):
    """Columns of a wrdata file with one scale, by vector name; anything amiss raises."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"no sweep data: {error}") from error
    if not lines:
        raise SimulationError(f"{path} is empty")

    header = lines[0].split()
    names = [name.lower() for name in vectors]
    if [name.lower() for name in header[1:]] != names:
        raise SimulationError(f"{path} has columns {header[1:]}, expected {list(vectors)}")

    data = [[] for _ in range(len(header))]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise SimulationError(f"{path} line {number} has {len(fields)} values, expected {len(header)}")
        for column, field in enumerate(fields):
            try:
                value = float(field)
            except ValueError:
                raise SimulationError(f"{path} line {number}: {field!r} is no number") from None
            if not math.isfinite(value):
                raise SimulationError(f"{path} line {number}: {field} is not finite")
            data[column].append(value)
    if len(data[0]) != rows:
        raise SimulationError(f"{path} has {len(data[0])} rows, expected {rows}")

    columns = {"scale": data[0]}
    for name, values in zip(names, data[1:]):
        columns[name] = values
    return columns


def _figures(printed, names, deck):
    missing = [name for name in names if name not in printed]
    if missing:
        raise SimulationError(f"{deck} printed no {', '.join(missing)}")
    for name in names:
        if not math.isfinite(printed[name]):
            raise SimulationError(f"{deck} printed {name} = {printed[name]}")
    return {name: printed[name] for name in names}


def _check_grid(values, expected, what):
    if len(values) != len(expected) or any(
        abs(value - wanted) > GRID_TOLERANCE for value, wanted in zip(values, expected)
    ):
        raise SimulationError(f"the swept {what} does not follow the intended grid")


class _Run:
    def __init__(self, corner, models, folder, decks):
        self.corner = corner
        self.models = models
        self.folder = Path(folder)
        self.decks = Path(decks)

    def deck_path(self, name):
        return f"decks/{self.corner.name}/{name}.sp"

    def run(self, name, deck, data=None):
        if data is not None:
            (self.folder / data).unlink(missing_ok=True)
        printed = run_deck(deck, self.folder, name)
        target = self.decks / self.corner.name
        target.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(self.folder / f"{name}.sp", target / f"{name}.sp")
        return printed

    def entry(self, name, **values):
        return {"corner": self.corner.name, "deck": self.deck_path(name), **values}


def _check_forced(forced_currents, simulated_currents, tolerance, what):
    for forced, simulated in zip(forced_currents, simulated_currents):
        if abs(simulated / forced - 1) > tolerance:
            raise SimulationError(f"{what} {simulated:.4g} A against {forced:.4g} A forced")


def _nmos_diode(run):
    deck, vectors = diode_deck(run.corner, run.models)
    run.run("nmos_diode", deck, "nmos_diode.txt")
    grid = densities(DIODE_STEPS)
    columns = read_columns(run.folder / "nmos_diode.txt", vectors, len(grid))
    _check_grid(columns["scale"], list(range(DIODE_STEPS[0], DIODE_STEPS[1] + 1)), "density step")

    entries = []
    for index, (width, length) in enumerate(diode_sizes()):
        instance = f"XM{index}"
        currents = [density * width * 1e-6 for density in grid]
        channel = columns[_op(instance, "nmos", "ids")]
        _check_forced(currents, channel, DIODE_CURRENT_TOLERANCE,
                      f"nmos_diode at {run.corner.name}, W = {width:g} um, L = {length:g} um: channel current")
        figures = {f"{figure}_{DIODE_UNITS[figure]}": columns[_op(instance, "nmos", figure)]
                   for figure in DIODE_FIGURES}
        entries.append(run.entry(
            "nmos_diode", w_um=width, l_um=length, density_a_per_m=grid,
            vgs_v=columns[f"v(d{index})"], **figures))
    return entries


def _switch_ron(run):
    deck, vectors = switch_deck(run.corner, run.models)
    run.run("switch_ron", deck, "switch_ron.txt")
    sources = switch_sources()
    gates = {kind: switch_gates(kind) for kind in KINDS}
    columns = read_columns(run.folder / "switch_ron.txt", vectors, len(sources) * len(gates["nmos"]))

    # The first source sweeps fastest
    rows = len(sources)
    _check_grid(columns["v(c)"], sources * len(gates["nmos"]), "source voltage")
    _check_grid(columns["v(g)"], [gate for gate in gates["nmos"] for _ in sources], "NMOS gate")
    _check_grid(columns["v(gp)"], [gate for gate in gates["pmos"] for _ in sources], "PMOS gate")

    entries = []
    for kind in KINDS:
        for index, width in enumerate(SWITCH_W_UM):
            channel = columns[_op(f"X{kind[0].upper()}{index}", kind, "ids")]
            if min(channel) <= 0:
                raise SimulationError(
                    f"switch_ron at {run.corner.name}: the {kind} switch of W = {width:g} um "
                    f"carries {min(channel):.3g} A at {SWITCH_VDS:g} V")
            ron = [SWITCH_VDS / current for current in channel]
            grid = [ron[row * rows:(row + 1) * rows] for row in range(len(gates[kind]))]
            entries.append(run.entry(
                "switch_ron", kind=kind, w_um=width, l_um=SWITCH_L_UM,
                bulk="VSS" if kind == "nmos" else "VDD", vds_v=SWITCH_VDS,
                gate_v=gates[kind], source_v=sources, ron_ohm=grid))
    return entries


def _pmos_pair(run):
    deck, vectors = pair_deck(run.corner, run.models)
    run.run("pmos_pair", deck, "pmos_pair.txt")
    grid = densities(PAIR_STEPS)
    columns = read_columns(run.folder / "pmos_pair.txt", vectors, len(grid))
    _check_grid(columns["scale"], list(range(PAIR_STEPS[0], PAIR_STEPS[1] + 1)), "density step")

    entries = []
    for index, drain in enumerate(PAIR_DRAIN_V):
        instance = f"XP{index}"
        currents = [density * PAIR_W_UM * 1e-6 for density in grid]
        _check_forced(currents, columns[f"i(vm{index})"], FORCED_CURRENT_TOLERANCE,
                      f"pmos_pair at {run.corner.name}, drain at {drain:g} V: drain current")
        vsg = [PAIR_SOURCE_V - gate for gate in columns[f"v(g{index})"]]
        if not all(0 < value < PAIR_SOURCE_V + run.corner.vdd for value in vsg):
            raise SimulationError(f"pmos_pair at {run.corner.name}: Vsg out of range {vsg}")
        entries.append(run.entry(
            "pmos_pair", w_um=PAIR_W_UM, l_um=PAIR_L_UM, source_v=PAIR_SOURCE_V, drain_v=drain,
            density_a_per_m=grid, vsg_v=vsg,
            gm_s=columns[_op(instance, "pmos", "gm")],
            gds_s=columns[_op(instance, "pmos", "gds")],
            vdsat_v=columns[_op(instance, "pmos", "vdss")],
            vdsat_from=VDSAT_FROM))
    return entries


def _leakage(run):
    deck, names = leakage_deck(run.corner, run.models)
    figures = _figures(run.run("leakage", deck), names, run.deck_path("leakage"))
    entries = []
    for kind in KINDS:
        currents = [figures[f"{kind}_drain{index}"] for index in range(len(LEAKAGE_W_UM))]
        if min(currents) <= 0:
            raise SimulationError(f"leakage at {run.corner.name}: {kind} drain current {min(currents):.3g} A")
        entries.append(run.entry(
            "leakage", kind=kind, w_um=list(LEAKAGE_W_UM), l_um=LEAKAGE_L_UM, vgs_v=0.0,
            vds_v=figures["vds"], drain_a=currents,
            a_per_um=[current / width for current, width in zip(currents, LEAKAGE_W_UM)]))
    return entries


def _passives(run):
    typical = replace(run.corner, res="typ", cap="typ")
    values = {}
    for name, corner in (("passives", run.corner), ("passives_typ", typical)):
        deck, names = passives_deck(corner, run.models, name)
        values[name] = _figures(run.run(name, deck), names, run.deck_path(name))
        for figure in names:
            if values[name][figure] <= 0:
                raise SimulationError(f"{name} at {run.corner.name}: {figure} = {values[name][figure]}")
    own, typ = values["passives"], values["passives_typ"]
    return [run.entry(
        "passives", typ_deck=run.deck_path("passives_typ"), res=run.corner.res, cap=run.corner.cap,
        rppd={"w_um": RPPD_W_UM, "l_um": RPPD_L_UM, "b": RPPD_B, "v": RPPD_V},
        cmim={"w_um": CMIM_SIDE_UM, "l_um": CMIM_SIDE_UM},
        rppd_ohm=own["rppd_ohm"], rppd_typ_ohm=typ["rppd_ohm"],
        rppd_ratio=own["rppd_ohm"] / typ["rppd_ohm"],
        cmim_f=own["cmim_f"], cmim_typ_f=typ["cmim_f"],
        cmim_ratio=own["cmim_f"] / typ["cmim_f"],
        capacitance_from=CAPACITANCE_FROM)]


STEPS = {
    "nmos_diode": _nmos_diode,
    "switch_ron": _switch_ron,
    "pmos_pair": _pmos_pair,
    "leakage": _leakage,
    "passives": _passives,
}


def _characterise_corners(corners, folder, decks, models):
    """Runs every table at each corner in turn, in the worker's own folder."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    entries = {table: [] for table in TABLES}
    for corner in corners:
        run = _Run(corner, models, folder, decks)
        for table in TABLES:
            entries[table] += STEPS[table](run)
    return entries


def characterise(limits=LIMITS, out=TABLES_FOLDER, workers=2, corners=None, work=None):
    """Simulates the device tables at the corners of limits and writes them to out.

    corners, if given, names a subset of the corners in limits. The ngspice runs go
    into work, out/work unless given; the decks that made the tables stay in out/decks.
    """
    if isinstance(workers, bool) or not isinstance(workers, int) or not 1 <= workers <= MAX_WORKERS:
        raise ValueError(f"workers = {workers!r} must be an integer from 1 to {MAX_WORKERS}")
    available = read_corners(limits)
    if corners is None:
        chosen = available
    else:
        chosen = tuple(corner_by_name(available, name) for name in corners)
        if not chosen or len(set(chosen)) != len(chosen):
            raise ValueError(f"corners = {corners!r} must name each corner once")
    out = Path(out)
    models = models_folder()

    # Corners are dealt round robin, one folder a worker
    shares = [chosen[index::workers] for index in range(workers)]
    shares = [share for share in shares if share]
    work = out / "work" if work is None else Path(work)
    jobs = [(share, work / f"worker{index}", out / "decks", models)
            for index, share in enumerate(shares)]
    if len(jobs) == 1:
        results = [_characterise_corners(*jobs[0])]
    else:
        with ProcessPoolExecutor(max_workers=len(jobs)) as pool:
            futures = [pool.submit(_characterise_corners, *job) for job in jobs]
            results = [future.result() for future in futures]

    order = {corner.name: position for position, corner in enumerate(chosen)}
    for table in TABLES:
        entries = [entry for result in results for entry in result[table]]
        entries.sort(key=lambda entry: order[entry["corner"]])
        text = json.dumps(entries, indent=1, allow_nan=False)
        replace_atomically(out / f"{table}.json", text + "\n")
    return load_tables(out)


# TABLES

def _fail(table, message):
    raise TableError(f"{table}: {message}")


def _number(table, entry, key, positive=False):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        _fail(table, f"{key} = {value!r} at {entry.get('corner')!r} is not a number")
    if positive and value <= 0:
        _fail(table, f"{key} = {value!r} at {entry.get('corner')!r} is not positive")
    return float(value)


def _series(table, entry, key, length=None, positive=False):
    values = entry.get(key)
    if not isinstance(values, list) or not values:
        _fail(table, f"{key} at {entry.get('corner')!r} is not a list of numbers")
    numbers = [_number(table, {key: value, "corner": entry.get("corner")}, key, positive) for value in values]
    if length is not None and len(numbers) != length:
        _fail(table, f"{key} at {entry.get('corner')!r} has {len(numbers)} values, expected {length}")
    return numbers


def _axis(table, entry, key, positive=False):
    values = _series(table, entry, key, positive=positive)
    if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])):
        _fail(table, f"{key} at {entry.get('corner')!r} does not rise")
    return values


def _text(table, entry, key, choices=None):
    value = entry.get(key)
    if not isinstance(value, str) or not value or (choices is not None and value not in choices):
        _fail(table, f"{key} = {value!r} is not one of {choices}" if choices else f"{key} = {value!r}")
    return value


def _read_table(folder, table):
    path = Path(folder) / f"{table}.json"
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"cannot read table {table}: {error}") from error

    def refuse(constant):
        raise ValueError(f"{constant} is not a number")

    try:
        entries = json.loads(text, parse_constant=refuse)
    except ValueError as error:
        raise TableError(f"{path} is no valid JSON: {error}") from error
    if not isinstance(entries, list) or not entries:
        _fail(table, f"{path} holds no list of entries")
    for entry in entries:
        if not isinstance(entry, dict):
            _fail(table, f"{path} holds an entry that is no object")
        _text(table, entry, "corner")
        _text(table, entry, "deck")
    return entries


def _keyed(table, items):
    """Dictionary of items by key, refusing a key given twice."""
    result = {}
    for key, value in items:
        if key in result:
            _fail(table, f"{key} is given twice")
        result[key] = value
    return result


class _Curve:
    """Values against log current density, linear between points."""

    def __init__(self, table, entry, figures, logarithmic=()):
        self.width = _number(table, entry, "w_um", positive=True)
        density = _axis(table, entry, "density_a_per_m", positive=True)
        self.x = [math.log(value) for value in density]
        self.low, self.high = density[0], density[-1]
        self.logarithmic = set(logarithmic)
        self.y = {}
        for figure in figures:
            positive = figure in self.logarithmic
            values = _series(table, entry, figure, len(density), positive=positive)
            self.y[figure] = [math.log(value) for value in values] if positive else values

    def at(self, density, figure, what):
        position = _locate(self.x, math.log(density), what, f"{density:.4g} A/m",
                           f"{self.low:.4g} to {self.high:.4g} A/m")
        value = _between(self.y[figure], position)
        return math.exp(value) if figure in self.logarithmic else value


def _locate(axis, value, what, shown, span):
    """Segment and fraction of value on a rising axis; beyond either end raises."""
    margin = LOOKUP_TOLERANCE * max(1.0, abs(axis[0]), abs(axis[-1]))
    if value < axis[0] - margin or value > axis[-1] + margin:
        raise TableError(f"{what}: {shown} is outside the table ({span})")
    value = min(max(value, axis[0]), axis[-1])
    index = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


def _between(values, position):
    index, fraction = position
    return values[index] + fraction * (values[index + 1] - values[index])


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise TableError(f"{name} = {value!r} must be a positive number")
    return float(value)


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TableError(f"{name} = {value!r} must be a number")
    return float(value)


def _on_grid(name, value, grid, unit="um"):
    for point in grid:
        if abs(value - point) <= 1e-6 * max(1.0, abs(point)):
            return point
    shown = ", ".join(f"{point:g}" for point in grid)
    raise TableError(f"{name} = {value:g} {unit} is not in the table ({shown} {unit})")


class Tables:
    """Device tables by corner. Widths and lengths are in um, currents in A."""

    def __init__(self, folder):
        self.folder = Path(folder)
        raw = {table: _read_table(folder, table) for table in TABLES}
        self._diode = self._read_diode(raw["nmos_diode"])
        self._ron = self._read_ron(raw["switch_ron"])
        self._pair = self._read_pair(raw["pmos_pair"])
        self._leakage = self._read_leakage(raw["leakage"])
        self._passives = self._read_passives(raw["passives"])

        # Every table covers the same corners
        names = []
        for table in TABLES:
            for entry in raw[table]:
                if entry["corner"] not in names:
                    names.append(entry["corner"])
        for table, corners in (("nmos_diode", self._diode), ("switch_ron", self._ron),
                               ("pmos_pair", self._pair), ("leakage", self._leakage),
                               ("passives", self._passives)):
            missing = [name for name in names if name not in corners]
            if missing:
                _fail(table, f"corner {', '.join(missing)} is missing")
        self.corners = tuple(names)

    # READING

    @staticmethod
    def _complete(table, corners, key, expected):
        for corner, items in corners.items():
            if set(items) != set(expected):
                _fail(table, f"{corner} covers {key} {sorted(items)}, other corners {sorted(expected)}")

    def _read_diode(self, entries):
        table = "nmos_diode"
        corners = {}
        for entry in entries:
            length = _number(table, entry, "l_um", positive=True)
            curve = _Curve(table, entry, ("vgs_v", "gm_s"), logarithmic=("gm_s",))
            items = corners.setdefault(entry["corner"], {})
            if (curve.width, length) in items:
                _fail(table, f"W = {curve.width:g} um, L = {length:g} um is given twice at {entry['corner']}")
            items[(curve.width, length)] = curve

        # Every corner holds the same sizes
        sizes = set()
        for items in corners.values():
            sizes |= set(items)
        for corner, items in corners.items():
            missing = sorted(sizes - set(items))
            if missing:
                shown = ", ".join(f"{width:g}/{length:g}" for width, length in missing)
                _fail(table, f"{corner} lacks W/L = {shown} um that other corners hold")

        # Curves by length, narrowest first
        by_length = {}
        for corner, items in corners.items():
            lengths = by_length.setdefault(corner, {})
            for (width, length), curve in sorted(items.items()):
                lengths.setdefault(length, []).append((width, curve))
        return by_length

    def _read_ron(self, entries):
        table = "switch_ron"
        corners = {}
        for entry in entries:
            kind = _text(table, entry, "kind", KINDS)
            width = _number(table, entry, "w_um", positive=True)
            length = _number(table, entry, "l_um", positive=True)
            gates = _axis(table, entry, "gate_v")
            sources = _axis(table, entry, "source_v")
            rows = entry.get("ron_ohm")
            if not isinstance(rows, list) or len(rows) != len(gates):
                _fail(table, f"ron_ohm at {entry['corner']} needs one row per gate voltage")
            grid = []
            for row in rows:
                values = _series(table, {"ron_ohm": row, "corner": entry["corner"]}, "ron_ohm",
                                 len(sources), positive=True)
                grid.append([math.log(value) for value in values])
            items = corners.setdefault(entry["corner"], {})
            if (kind, width) in items:
                _fail(table, f"{kind} W = {width:g} um is given twice at {entry['corner']}")
            items[(kind, width)] = {"l": length, "gates": gates, "sources": sources, "log_ron": grid}
        self._complete(table, corners, "switches", next(iter(corners.values())))
        return corners

    def _read_pair(self, entries):
        table = "pmos_pair"
        corners = {}
        for entry in entries:
            drain = _number(table, entry, "drain_v")
            curve = _Curve(table, entry, ("vsg_v", "gm_s", "gds_s", "vdsat_v"), logarithmic=("gm_s", "gds_s"))
            items = corners.setdefault(entry["corner"], {})
            if drain in items:
                _fail(table, f"drain at {drain:g} V is given twice at {entry['corner']}")
            items[drain] = curve
        for corner, items in corners.items():
            if len(items) < 2:
                _fail(table, f"{corner} has one drain voltage, two are needed")
        self._complete(table, corners, "drain voltages", next(iter(corners.values())))
        return corners

    def _read_leakage(self, entries):
        table = "leakage"
        corners = {}
        for entry in entries:
            kind = _text(table, entry, "kind", KINDS)
            widths = _axis(table, entry, "w_um", positive=True)
            values = _series(table, entry, "a_per_um", len(widths), positive=True)
            items = corners.setdefault(entry["corner"], {})
            if kind in items:
                _fail(table, f"{kind} is given twice at {entry['corner']}")
            items[kind] = ([math.log(width) for width in widths], values)
        self._complete(table, corners, "kinds", KINDS)
        return corners

    def _read_passives(self, entries):
        table = "passives"
        keys = ("rppd_ohm", "rppd_typ_ohm", "rppd_ratio", "cmim_f", "cmim_typ_f", "cmim_ratio")
        return _keyed(table, (
            (entry["corner"], {key: _number(table, entry, key, positive=True) for key in keys})
            for entry in entries))

    # LOOKUP

    def _corner(self, table, corners, corner):
        if corner not in corners:
            raise TableError(f"{table}: no corner {corner!r} among {', '.join(self.corners)}")
        return corners[corner]

    def _diode_figure(self, corner, current, w, l, figure):
        """A figure of the W/L diode, interpolated in log(W) between the two nearest widths at J = I/W."""
        current = _positive("current", current)
        w = _positive("w", w)
        l = _positive("l", l)
        lengths = self._corner("nmos_diode", self._diode, corner)
        curves = lengths[_on_grid("l", l, sorted(lengths))]
        where = f"nmos_diode at {corner}, L = {l:g} um"
        widths = [math.log(width) for width, _ in curves]
        density = current / (w * 1e-6)

        def value(index):
            width, curve = curves[index]
            result = curve.at(density, figure, where)
            return result * w / width if figure == "gm_s" else result

        if len(curves) == 1:
            if abs(math.log(w) - widths[0]) > LOOKUP_TOLERANCE:
                raise TableError(f"{where}: w = {w:g} um is outside the table ({curves[0][0]:g} um only)")
            return value(0)
        index, fraction = _locate(widths, math.log(w), where, f"w = {w:g} um",
                                  f"{curves[0][0]:g} to {curves[-1][0]:g} um")
        if fraction <= LOOKUP_TOLERANCE:
            return value(index)
        if fraction >= 1 - LOOKUP_TOLERANCE:
            return value(index + 1)
        if figure == "gm_s":
            narrow, wide = math.log(value(index)), math.log(value(index + 1))
            return math.exp(narrow + fraction * (wide - narrow))
        narrow, wide = value(index), value(index + 1)
        return narrow + fraction * (wide - narrow)

    def nmos_vgs(self, corner, current, w, l):
        """Gate-source voltage of an lv NMOS diode carrying current, in V."""
        return self._diode_figure(corner, current, w, l, "vgs_v")

    def nmos_gm(self, corner, current, w, l):
        """Transconductance of an lv NMOS diode carrying current, in S.

        log(gm) is taken linear in log(W) between the simulated widths.
        """
        return self._diode_figure(corner, current, w, l, "gm_s")

    def ron(self, kind, corner, w, l, vg, vs):
        """On-resistance of a single switch in ohm, log(Ron) bilinear in gate and source voltage.

        Ron times W is taken linear in W between the simulated widths and constant beyond them.
        """
        if kind not in KINDS:
            raise TableError(f"switch kind {kind!r} is not one of {KINDS}")
        w = _positive("w", w)
        l = _positive("l", l)
        vg = _finite("vg", vg)
        vs = _finite("vs", vs)
        switches = self._corner("switch_ron", self._ron, corner)
        widths = sorted(width for switch_kind, width in switches if switch_kind == kind)
        if not widths:
            raise TableError(f"switch_ron: no {kind} switch at {corner}")
        _on_grid("l", l, sorted({switches[(kind, width)]["l"] for width in widths}))

        def product(width):
            switch = switches[(kind, width)]
            where = f"switch_ron {kind} at {corner}"
            row = _locate(switch["gates"], vg, where, f"vg = {vg:g} V",
                          f"{switch['gates'][0]:g} to {switch['gates'][-1]:g} V")
            column = _locate(switch["sources"], vs, where, f"vs = {vs:g} V",
                             f"{switch['sources'][0]:g} to {switch['sources'][-1]:g} V")
            grid = switch["log_ron"]
            lower = _between(grid[row[0]], column)
            upper = _between(grid[row[0] + 1], column)
            return math.exp(lower + row[1] * (upper - lower)) * width

        if w <= widths[0]:
            return product(widths[0]) / w
        if w >= widths[-1]:
            return product(widths[-1]) / w
        index = bisect.bisect_right(widths, w) - 1
        narrow, wide = widths[index], widths[index + 1]
        fraction = (w - narrow) / (wide - narrow)
        return (product(narrow) + fraction * (product(wide) - product(narrow))) / w

    def pmos_pair(self, corner, density, vd):
        """Pair PMOS at a current density in A/m and drain voltage vd.

        gm and gds are per metre of width, vsg and vdsat in V.
        """
        density = _positive("density", density)
        vd = _finite("vd", vd)
        curves = self._corner("pmos_pair", self._pair, corner)
        drains = sorted(curves)
        position = _locate(drains, vd, f"pmos_pair at {corner}", f"vd = {vd:g} V",
                           f"{drains[0]:g} to {drains[-1]:g} V")
        result = {}
        for name, figure, per_width in (("vsg", "vsg_v", False), ("gm", "gm_s", True),
                                        ("gds", "gds_s", True), ("vdsat", "vdsat_v", False)):
            values = []
            for drain in drains[position[0]:position[0] + 2]:
                curve = curves[drain]
                value = curve.at(density, figure, f"pmos_pair at {corner}")
                values.append(value / (curve.width * 1e-6) if per_width else value)
            result[name] = _between(values, (0, position[1]))
        return result

    def leakage(self, kind, corner, w=None):
        """Off-state drain current in A per um of width, Vgs = 0 and |Vds| = VDD.

        Without w, the largest figure over the simulated widths; with w, log-log
        interpolated between them.
        """
        if kind not in KINDS:
            raise TableError(f"leakage kind {kind!r} is not one of {KINDS}")
        widths, values = self._corner("leakage", self._leakage, corner)[kind]
        if w is None:
            return max(values)
        w = _positive("w", w)
        position = _locate(widths, math.log(w), f"leakage {kind} at {corner}", f"w = {w:g} um",
                           f"{math.exp(widths[0]):g} to {math.exp(widths[-1]):g} um")
        return math.exp(_between([math.log(value) for value in values], position))

    def rppd_ratio(self, corner):
        return self._corner("passives", self._passives, corner)["rppd_ratio"]

    def cmim_ratio(self, corner):
        return self._corner("passives", self._passives, corner)["cmim_ratio"]

    def rppd_value(self, corner):
        """Resistance of the test rppd (w = 0.5 um, l = 50 um, b = 0) in ohm."""
        return self._corner("passives", self._passives, corner)["rppd_ohm"]

    def cmim_value(self, corner):
        """Capacitance of the test cap_cmim (20 x 20 um) in F."""
        return self._corner("passives", self._passives, corner)["cmim_f"]


def load_tables(folder=TABLES_FOLDER):
    return Tables(folder)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pulden.characterise")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--out", default=str(TABLES_FOLDER))
    parser.add_argument("--workers", type=int, default=2)
    options = parser.parse_args(argv)
    try:
        tables = characterise(options.limits, options.out, options.workers)
    except (SimulationError, TableError, ValueError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    out = Path(options.out)
    for table in TABLES:
        entries = json.loads((out / f"{table}.json").read_text())
        print(f"{table}: {len(entries)} entries over {len(tables.corners)} corners in {out / table}.json")
    return 0


if __name__ == "__main__":
    sys.exit(main())

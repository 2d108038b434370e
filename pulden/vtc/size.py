import math
from dataclasses import dataclass, field
from pathlib import Path

from pulden import noise
from pulden.characterise import CMIM_SIDE_UM, RPPD_B, RPPD_L_UM, RPPD_W_UM
from pulden.devices import GRID_UM, RPPD_B_MAX, RPPD_L_MIN_UM as RPPD_L_MIN, CapCmim, DeviceError, Nmos, Pmos, Rppd
from pulden.vtc import core, isrc
from pulden.writers.spice import write_spice


@dataclass(frozen=True)
class Targets:
    """Pulden's design targets for the VTC, set inside the specification's rows."""
    noise: float = 190e-6  # V rms at the end of a full-scale slope
    comparator_share: float = 125e-6  # V rms, comparator with the replica
    replica_share: float = 80e-6  # V rms of the replica node, inside the comparator's share
    replica_first_factor: float = 0.75  # first estimate of the replica node's noise in kT/C, the diode alone
    bits: int = 9
    span: float = 0.5  # V, full-scale input
    ramp: float = 0.72e-6  # s, nominal full-scale ramp
    track: float = 0.6e-6  # s, SMP fall after EN rise
    level_shift: float = 0.1e-6  # s
    amplifier_floor: float = 0.2  # V, lowest output of the reference amplifier
    vota_floor: float = 0.15  # V, lowest Vota over the corners
    saturation_margin: float = 0.05  # V, ramp PMOS source-drain beyond its vdsat
    switch_drop: float = 0.01  # V, largest drop of the ramp current across a closed switch
    sample_time_constants: float = 10.0  # within the track time
    settle_time_constants: float = 7.0  # 0.1%, within the level shift
    first_input: float = 0.05  # V, bottom of the INL range, the earliest crossing
    replica_settling: float = 3.0  # replica time constants before the earliest crossing
    precharge_floor: float = 0.03  # V, least PRE above CMP_N, beyond the comparator's offset


CS_STEP = 0.2  # um, side of the square capacitors
CS_START = 19.0  # um, first trial side (0.55 pF)
MN1_L = 2.0  # um
MN1_W_STEP = 0.1
MN1_W_RANGE = (0.5, 10.0)  # the widths of the diode table
SWITCH_L = 0.13
SWITCH_W = 0.3  # smallest switch with a contact across its width
SWITCH_W_STEP = 0.1
SIZING_ITERATIONS = 12
GATE_CORNER = "ss_0"  # the gate-line and saturation checks
CHAIN_SEGMENT = 13.0  # um, longest rppd segment of the replica chain, the room under the capacitors
CHAIN_BENDS = 3  # fewest bends of a chain section, odd so that both ends lie on one side
CHAIN_SWITCH = Pmos(w=1.0, l=0.13)


@dataclass(frozen=True)
class Check:
    name: str
    corner: str
    value: float
    limit: float
    sense: str  # "max" or "min"

    @property
    def met(self):
        return self.value <= self.limit if self.sense == "max" else self.value >= self.limit

    def as_dict(self):
        return {"name": self.name, "corner": self.corner, "value": self.value,
                "limit": self.limit, "sense": self.sense, "met": self.met}


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Trial:
    """One sampling capacitor with the pair, MN1 and the source noise that follow from it."""
    cs: CapCmim
    pair: object
    reference: object  # vtc_ref devices sized from the pair
    currents: dict
    mn1: Nmos
    votas: dict
    sources: dict
    needed: dict  # nominal capacitance that meets the target at each corner

    @property
    def worst_corner(self):
        return worst(self.needed)[0]

    @property
    def capacitance(self):
        return worst(self.needed)[1]

    @property
    def meets(self):
        return self.cs.capacitance >= self.capacitance


@dataclass(frozen=True)
class VtcSizing:
    devices: core.CoreDevices
    reference: object  # vtc_ref devices
    targets: Targets
    corners: dict  # name: figures at that corner
    worst_corner: str
    checks: tuple = field(default_factory=tuple)

    @property
    def misses(self):
        return [check for check in self.checks if not check.met]


def square_cap(side):
    return CapCmim(w=side, l=side)


def smallest_square(capacitance, start=CS_STEP * 6):
    """Smallest square cap_cmim on the CS_STEP grid holding at least capacitance F."""
    if isinstance(capacitance, bool) or not isinstance(capacitance, (int, float)) or not (
            math.isfinite(capacitance) and capacitance > 0):
        raise DeviceError(f"capacitance = {capacitance!r} must be a positive number of F")
    # area term alone gives an upper estimate of the side
    side = math.ceil(math.sqrt(capacitance / 1.5e-3) * 1e6 / CS_STEP) * CS_STEP
    side = max(side, start)
    while side - CS_STEP >= start and square_cap(round(side - CS_STEP, 3)).capacitance >= capacitance:
        side -= CS_STEP
    return square_cap(round(side, 3))


def worst(values):
    """Name and value of the largest entry of {name: value}; ties go to the first name."""
    if not values:
        raise ValueError("no corner values to pick a worst from")
    name = max(values, key=lambda key: values[key])
    return name, values[name]


# DEVICE RULES

def size_mn1(tables, currents, targets):
    """Widest MN1 of length MN1_L whose diode voltage stays above the floor at every corner."""
    def lowest(width):
        return min(tables.nmos_vgs(name, current, width, MN1_L) for name, current in currents.items())

    steps = range(round(MN1_W_RANGE[1] / MN1_W_STEP), round(MN1_W_RANGE[0] / MN1_W_STEP) - 1, -1)
    for step in steps:
        width = round(step * MN1_W_STEP, 3)
        if lowest(width) >= targets.vota_floor:
            return Nmos(w=width, l=MN1_L)
    return Nmos(w=MN1_W_RANGE[0], l=MN1_L)


def _switch_width(resistance_of, limit):
    """Smallest switch width on the grid whose resistance meets limit (ohm), or the widest tried."""
    width = SWITCH_W
    while width <= 10.0:
        if resistance_of(width) <= limit:
            return width
        width = round(width + SWITCH_W_STEP, 3)
    return round(width - SWITCH_W_STEP, 3)


def _parallel(first, second):
    return first * second / (first + second)


# SIZING

def size_vtc(corners, tables, source_noise, replica_noise, size_reference, targets=Targets()):
    """Sizes the sample-and-ramp core and its reference from the noise bound and the device tables.

    corners: the specification's Corner objects. tables: characterised device
    tables. size_reference(pair, tables) sizes vtc_ref for a pair.
    source_noise(corner, pair, reference, vota) runs .noise of the degenerated
    source with that reference holding SREF and returns a dict with density
    (A^2/Hz), band (Hz), current (A) and vcur (V). replica_noise(corner, pair,
    reference, replica, decoupling, vota) returns a dict with the rms (V) of the
    replica node. A missed target is returned among the checks, never raised.
    """
    names = [corner.name for corner in corners]
    missing = [name for name in names if name not in tables.corners]
    if missing:
        raise SizingError(f"the device tables lack the corners {', '.join(missing)}")
    vdd = corners[0].vdd
    vin = targets.span

    def evaluate(cs):
        pair = isrc.size_isrc(cs=cs.capacitance, ramp_time=targets.ramp, vdd=vdd)
        reference = size_reference(pair, tables)
        currents = {c.name: _corner_current(pair, tables, c) for c in corners}
        mn1 = size_mn1(tables, currents, targets)
        votas = {name: tables.nmos_vgs(name, current, mn1.w, mn1.l) for name, current in currents.items()}
        sources = {c.name: source_noise(c, pair, reference, votas[c.name]) for c in corners}
        needed = {
            c.name: noise.capacitance_for(targets.noise, c.temp, vin, sources[c.name]["vcur"])
            / capacitance_scale(tables, c.name)
            for c in corners
        }
        return Trial(cs, pair, reference, currents, mn1, votas, sources, needed)

    # A larger Cs lowers R and moves the rppd bypass out of the band, so Vcur grows with Cs.
    # The drawn Cs is the smallest side on the grid that meets its own bound; it is found by
    # bisection between a side that misses and one that meets.
    trial = evaluate(square_cap(CS_START))
    missing_side, meeting = None, None
    for _ in range(SIZING_ITERATIONS):
        if trial.meets:
            meeting = trial
            if missing_side is None:
                missing_side = CS_STEP * 5
        else:
            missing_side = trial.cs.w
            if meeting is None:
                trial = evaluate(smallest_square(trial.capacitance))
                continue
        if round(meeting.cs.w - missing_side, 3) <= CS_STEP:
            break
        steps = round((meeting.cs.w - missing_side) / CS_STEP)
        trial = evaluate(square_cap(round(missing_side + steps // 2 * CS_STEP, 3)))
    else:
        raise SizingError(f"no sampling capacitor found in {SIZING_ITERATIONS} trials")
    cs, pair, reference, currents, mn1, votas, sources = (meeting.cs, meeting.pair, meeting.reference,
                                                          meeting.currents, meeting.mn1, meeting.votas,
                                                          meeting.sources)
    worst_corner = meeting.worst_corner

    # REPLICA AND ITS DECOUPLING
    # The replica node's noise from .noise, in units of kT/C, is above the diode's own,
    # because the reference branch also carries its PMOS noise and the amplifier's and
    # divider's noise as v/R, and it falls as C grows (flicker). The capacitor grows
    # until every corner meets the share.
    replica = mn1

    def replica_capacitance(factors):
        return worst({
            c.name: factors[c.name] * noise.BOLTZMANN * noise.kelvin(c.temp)
            / targets.replica_share ** 2 / capacitance_scale(tables, c.name)
            for c in corners
        })[1]

    decoupling = smallest_square(replica_capacitance({c.name: targets.replica_first_factor for c in corners}))
    for _ in range(SIZING_ITERATIONS):
        replica_rms = {c.name: replica_noise(c, pair, reference, replica, decoupling, votas[c.name])["rms"]
                       for c in corners}
        if all(value <= targets.replica_share for value in replica_rms.values()):
            break
        factors = {
            c.name: replica_rms[c.name] ** 2 * decoupling.capacitance * capacitance_scale(tables, c.name)
            / (noise.BOLTZMANN * noise.kelvin(c.temp))
            for c in corners
        }
        larger = smallest_square(replica_capacitance(factors))
        if larger.w <= decoupling.w:
            larger = square_cap(round(decoupling.w + CS_STEP, 3))
        decoupling = larger
    else:
        raise SizingError(f"no replica capacitor meets {targets.replica_share * 1e6:g} uV "
                          f"in {SIZING_ITERATIONS} trials")

    # SWITCHES
    gate = GATE_CORNER
    cs_gate = cs.capacitance * capacitance_scale(tables, gate)
    sample_limit = targets.track / targets.sample_time_constants / cs_gate

    def sample_pair(width):
        return (tables.ron("nmos", gate, width, SWITCH_L, vdd, vin)
                + tables.ron("nmos", gate, width, SWITCH_L, vdd, 0.0))

    sample_w = _switch_width(sample_pair, sample_limit)
    sample = Nmos(w=sample_w, l=SWITCH_L)
    bottom = Nmos(w=sample_w, l=SWITCH_L)
    level_shift = Nmos(w=SWITCH_W, l=SWITCH_L)
    diode = Nmos(w=SWITCH_W, l=SWITCH_L)
    # The ramp switch carries the ramp current from Vota to Vota + Vin.
    vota_gate = votas[gate]
    levels = (vota_gate, vota_gate + vin / 2, min(vota_gate + vin, vdd))

    def ramp_drop(width):
        return currents[gate] * max(
            _parallel(tables.ron("nmos", gate, width, SWITCH_L, vdd, level),
                      tables.ron("pmos", gate, width, SWITCH_L, 0.0, level))
            for level in levels)

    ramp_w = _switch_width(ramp_drop, targets.switch_drop)
    ramp_n = Nmos(w=ramp_w, l=SWITCH_L)
    ramp_p = Pmos(w=ramp_w, l=SWITCH_L)
    input_n = Nmos(w=SWITCH_W, l=SWITCH_L)
    input_p = Pmos(w=SWITCH_W, l=SWITCH_L)

    # REPLICA BOOST
    boost, boost_figures = size_boost(tables, {
        c.name: {"vdd_v": vdd, "current_a": currents[c.name],
                 "cs_f": cs.capacitance * capacitance_scale(tables, c.name),
                 "decoupling_f": decoupling.capacitance * capacitance_scale(tables, c.name),
                 "vota_v": votas[c.name]}
        for c in corners}, replica, pair.unit_resistance, targets)

    devices = core.CoreDevices(
        pair=pair, cs=cs, decoupling=decoupling, mn1=mn1, replica=replica,
        sample=sample, bottom=bottom, level_shift=level_shift, diode=diode,
        ramp_n=ramp_n, ramp_p=ramp_p, input_n=input_n, input_p=input_p, boost=boost,
    )

    # FIGURES AND CHECKS
    figures = {}
    checks = []
    for c in corners:
        name = c.name
        current = currents[name]
        capacitance = cs.capacitance * capacitance_scale(tables, name)
        vcur = sources[name]["vcur"]
        sigma = noise.bound(capacitance, c.temp, vin, vcur)
        density = current / (2 * pair.finger.w * 1e-6)
        pmos = tables.pmos_pair(name, density, _clamp(votas[name], 0.2, 0.4))
        source = vdd * isrc.SOURCE_FRACTION
        figures[name] = {
            "temp_c": c.temp,
            "current_a": current,
            "resistance_ohm": pair.unit_resistance * resistance_scale(tables, name),
            "cs_f": capacitance,
            "ramp_s": capacitance * vin / current,
            "vota_v": votas[name],
            "vcur_v": vcur,
            "band_hz": list(sources[name]["band"]),
            "si_a2_per_hz": sources[name]["density"],
            "bound_v": sigma,
            "gate_line_v": source - pmos["vsg"],
            "pmos_vsd_v": source - votas[name],
            "pmos_vdsat_v": pmos["vdsat"],
        }
        checks.append(Check("vota_floor", name, votas[name], targets.vota_floor, "min"))
        figures[name]["replica_rms_v"] = replica_rms[name]
        figures[name].update(boost_figures[name])
        checks.append(Check("replica_noise", name, replica_rms[name], targets.replica_share, "max"))

    checks += noise_checks(cs, corners, tables, sources, targets)
    edge = math.hypot(targets.noise, targets.comparator_share)
    checks.append(Check("edge_target", "all", edge, noise.quantisation_noise(targets.bits, targets.span), "max"))

    checks += gate_line_checks(figures[gate], gate, targets)

    # switches at ss 0 C
    checks.append(Check("sample_time_constant", gate, sample_pair(sample.w) * cs_gate,
                        targets.track / targets.sample_time_constants, "max"))
    vota = votas[gate]
    current = currents[gate]
    level_shift_ron = tables.ron("nmos", gate, level_shift.w, SWITCH_L, vdd, vota)
    checks.append(Check("level_shift_settling", gate, level_shift_ron * cs_gate * targets.settle_time_constants,
                        targets.level_shift, "max"))
    checks.append(Check("diode_switch_drop", gate,
                        current * tables.ron("nmos", gate, diode.w, SWITCH_L, vdd, vota), targets.switch_drop, "max"))
    checks.append(Check("ramp_switch_drop", gate, ramp_drop(ramp_w), targets.switch_drop, "max"))

    return VtcSizing(devices, reference, targets, figures, worst_corner, tuple(checks))


def size_boost(tables, corners, finger, unit_resistance, targets=Targets()):
    """Extra replica fingers on CMP_N, their rppd chain from VDD and its tap PRE.

    corners: {name: {"vdd_v", "current_a", "cs_f", "decoupling_f", "vota_v"}}, with
    the ramp current, which the replica also carries, and Cs and the replica's
    decoupling at that corner. finger: MN1's device. unit_resistance: the pair's
    unit, nominal; the ramp current is VDD / 3 across it.

    The replica node settles with C / gm, and the kick it takes at START must have
    decayed by targets.replica_settling time constants when the earliest input of
    the INL range crosses, so fingers are added to raise gm. The chain carries their
    current from VDD, at MN1's density, and a short part at its bottom end puts PRE a
    fixed fraction of VDD - Vota above CMP_N. That is targets.first_input where the
    difference is greatest, so that the earliest conversion sees almost no step of
    CMP_P at START, and no less than targets.precharge_floor anywhere. Returns the
    devices and each corner's predicted figures.
    """
    if not isinstance(corners, dict) or not corners:
        raise SizingError("size_boost needs the core's figures at one corner or more")
    for name, entry in corners.items():
        for key in ("vdd_v", "current_a", "cs_f", "decoupling_f", "vota_v"):
            value = entry.get(key) if isinstance(entry, dict) else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise SizingError(f"{key} = {value!r} at {name} is not a positive number")
        if entry["vota_v"] + targets.first_input >= entry["vdd_v"]:
            raise SizingError(f"Vota = {entry['vota_v']:g} V at {name} leaves the replica chain no headroom")
    missing = [name for name in corners if name not in tables.corners]
    if missing:
        raise SizingError(f"the device tables lack the corners {', '.join(missing)}")

    # FINGERS
    def alone(name, entry):
        return entry["decoupling_f"] / tables.nmos_gm(name, entry["current_a"], finger.w, finger.l)

    def first(entry):
        return targets.first_input * entry["cs_f"] / entry["current_a"]

    slowest = max(alone(name, entry) / first(entry) for name, entry in corners.items())
    count = max(1, math.ceil(targets.replica_settling * slowest - 1))

    # CHAIN
    # The nominal chain that carries count times the ramp current, averaged over the
    # corners; the rppd corner scales both currents alike.
    wanted = sum(unit_resistance * 3 * (entry["vdd_v"] - entry["vota_v"]) / (count * entry["vdd_v"])
                 for entry in corners.values()) / len(corners)
    fraction = targets.first_input / max(entry["vdd_v"] - entry["vota_v"] for entry in corners.values())
    longest = Rppd(w=RPPD_W_UM, l=CHAIN_SEGMENT, b=RPPD_B_MAX - 1 + RPPD_B_MAX % 2).resistance()
    sections = math.ceil(wanted * (1 - fraction) / longest)
    chain = _chain_section(wanted * (1 - fraction) / sections)
    tap = _chain_section(chain.resistance() * sections * fraction / (1 - fraction))
    total = chain.resistance() * sections + tap.resistance()

    # PREDICTION
    figures = {}
    for name, entry in corners.items():
        across = entry["vdd_v"] - entry["vota_v"]
        multiple = 3 * across / entry["vdd_v"] * unit_resistance / total
        figures[name] = {
            "boost_chain_a": multiple * entry["current_a"],
            "boost_multiple": multiple,
            "precharge_step_v": across * tap.resistance() / total,
            "replica_tau_s": alone(name, entry) / (1 + multiple),
            "replica_tau_alone_s": alone(name, entry),
            "first_crossing_s": first(entry),
        }
    least = min(figures[name]["precharge_step_v"] for name in figures)
    if least < targets.precharge_floor:
        raise SizingError(f"PRE lies {least * 1e3:.1f} mV above CMP_N at one corner, less than "
                          f"{targets.precharge_floor * 1e3:g} mV")
    devices = core.BoostDevices(finger=finger, count=count, chain=chain, sections=sections, tap=tap,
                                chain_switch=CHAIN_SWITCH, precharge=Nmos(w=SWITCH_W, l=SWITCH_L))
    return devices, figures


def _chain_section(resistance):
    """A serpentine rppd of about the given nominal resistance, with segments no longer than CHAIN_SEGMENT.

    Its bend count is odd, so that both ends lie on one side, and the smallest that
    reaches the resistance; the segment length is then solved, the model being linear in l.
    """
    bends = CHAIN_BENDS
    while Rppd(w=RPPD_W_UM, l=CHAIN_SEGMENT, b=bends).resistance() < resistance:
        bends += 2
        if bends > RPPD_B_MAX:
            raise SizingError(f"a chain of {resistance / 1e3:.1f} kohm needs more than {RPPD_B_MAX} bends")
    short = Rppd(w=RPPD_W_UM, l=CHAIN_SEGMENT / 2, b=bends).resistance()
    long = Rppd(w=RPPD_W_UM, l=CHAIN_SEGMENT, b=bends).resistance()
    length = CHAIN_SEGMENT / 2 + (resistance - short) / (long - short) * CHAIN_SEGMENT / 2
    if not RPPD_L_MIN <= length <= CHAIN_SEGMENT + GRID_UM:
        raise SizingError(f"a chain section of {resistance / 1e3:.1f} kohm needs {length:.2f} um segments")
    return Rppd(w=RPPD_W_UM, l=round(round(length / GRID_UM) * GRID_UM, 3), b=bends)


def noise_checks(cs, corners, tables, sources, targets):
    """The bound with the drawn Cs against the noise target at every corner."""
    return [
        Check("noise_bound", c.name,
              noise.bound(cs.capacitance * capacitance_scale(tables, c.name), c.temp, targets.span, sources[c.name]["vcur"]),
              targets.noise, "max")
        for c in corners
    ]


def gate_line_checks(figures, corner, targets):
    """Gate line above the amplifier's floor, ramp PMOS saturated with its drain at Vota."""
    return [
        Check("gate_line", corner, figures["gate_line_v"], targets.amplifier_floor, "min"),
        Check("ramp_pmos_saturation", corner, figures["pmos_vsd_v"],
              figures["pmos_vdsat_v"] + targets.saturation_margin, "min"),
    ]


def resistance_scale(tables, corner):
    """rppd at the corner, its temperature included, against Pulden's nominal model of the same device."""
    return tables.rppd_value(corner) / Rppd(w=RPPD_W_UM, l=RPPD_L_UM, b=RPPD_B).resistance()


def capacitance_scale(tables, corner):
    """cap_cmim at the corner against Pulden's nominal model of the same device."""
    return tables.cmim_value(corner) / CapCmim(w=CMIM_SIDE_UM, l=CMIM_SIDE_UM).capacitance


def _clamp(value, low, high):
    return min(max(value, low), high)


def _corner_current(pair, tables, corner):
    """Ramp current with SREF held at its fraction of VDD and the corner's rppd."""
    return corner.vdd * (1 - isrc.SOURCE_FRACTION) / (pair.unit_resistance * resistance_scale(tables, corner.name))


def _netlists(folder, pair, reference, reference_schematic, purpose):
    pair_netlist = folder / "vtc_isrc.spice"
    reference_netlist = folder / "vtc_ref.spice"
    write_spice(isrc.schematic(pair), pair_netlist, source=f"pulden.vtc.size for {purpose}")
    write_spice(reference_schematic(reference), reference_netlist, source=f"pulden.vtc.size for {purpose}")
    return pair_netlist, reference_netlist


def replica_noise_runner(folder, reference_schematic):
    """A replica_noise callable that writes the pair's and the reference's netlists and runs .noise at CMP_N."""
    folder = Path(folder)

    def run(corner, pair, reference, replica, decoupling, vota):
        netlist, reference_netlist = _netlists(folder, pair, reference, reference_schematic, "the replica's .noise")
        return noise.measure_replica(netlist, corner, vota, replica, decoupling, folder / corner.name,
                                     reference=reference_netlist)

    return run


def source_noise_runner(folder, reference_schematic):
    """A source_noise callable that writes the pair's and the reference's netlists and runs .noise in folder."""
    folder = Path(folder)

    def run(corner, pair, reference, vota):
        netlist, reference_netlist = _netlists(folder, pair, reference, reference_schematic, "the source's .noise")
        return noise.measure_source(netlist, corner, vota, pair.ramp_time, folder / corner.name,
                                    reference=reference_netlist)

    return run


# PREDICTION

def prediction(sizing, limits):
    devices = sizing.devices
    targets = sizing.targets
    worst_corner = sizing.corners[sizing.worst_corner]
    return {
        "generator": "python3 -m pulden build (pulden.vtc.size)",
        "limits": str(limits),
        "targets": {
            "noise_uv": targets.noise * 1e6,
            "comparator_share_uv": targets.comparator_share * 1e6,
            "edge_target_uv": math.hypot(targets.noise, targets.comparator_share) * 1e6,
            "quantisation_uv": noise.quantisation_noise(targets.bits, targets.span) * 1e6,
            "replica_share_uv": targets.replica_share * 1e6,
            "full_scale_v": targets.span,
            "nominal_ramp_s": targets.ramp,
        },
        "bound": {
            "corner": sizing.worst_corner,
            "vin_v": targets.span,
            "cs_f": worst_corner["cs_f"],
            "vcur_v": worst_corner["vcur_v"],
            "band_hz": worst_corner["band_hz"],
            "si_a2_per_hz": worst_corner["si_a2_per_hz"],
            "sigma_uv": worst_corner["bound_v"] * 1e6,
        },
        "corners": sizing.corners,
        "devices": {
            name: getattr(devices, name).spice_params()
            for name in ("cs", "decoupling", "mn1", "replica", "sample", "bottom", "level_shift",
                         "diode", "ramp_n", "ramp_p", "input_n", "input_p")
        } | {
            "pair_finger": devices.pair.finger.spice_params(),
            "pair_section": devices.pair.section.spice_params(),
            "pair_unit_ohm": devices.pair.unit_resistance,
            "cs_nominal_f": devices.cs.capacitance,
            "decoupling_nominal_f": devices.decoupling.capacitance,
            "rppd_area_um2": devices.pair.rppd_area_um2,
            "boost": {
                "fingers": devices.boost.count, "finger": devices.boost.finger.spice_params(),
                "chain": devices.boost.chain.spice_params(), "sections": devices.boost.sections,
                "tap": devices.boost.tap.spice_params(),
                "chain_ohm": devices.boost.chain.resistance() * devices.boost.sections,
                "tap_ohm": devices.boost.tap.resistance(),
            },
        },
        "checks": [check.as_dict() for check in sizing.checks],
        "misses": [f"{check.name} at {check.corner}: {check.value:.4g} against {check.sense} {check.limit:.4g}"
                   for check in sizing.misses],
    }


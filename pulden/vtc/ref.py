import math
from dataclasses import dataclass

from pulden.characterise import RPPD_B, RPPD_L_UM, RPPD_W_UM
from pulden.circuit import Cell, Instance
from pulden.devices import GRID_UM, DeviceError, Nmos, Pmos, Rppd
from pulden.layout.channel import Pin, depth, route
from pulden.layout.guard_ring import RING_WIDTH, ptap_ring
from pulden.layout.mos import ACTIVE_BEYOND_GATE, GATE_PAD_LOW, gate_contact_above, mos_pins
from pulden.layout.placement import Placement, snap
from pulden.vtc import isrc

PORTS = ("VDD", "VSS", "EN", "PB", "SREF")

# Sizing constants
TAIL_CURRENT = 1.6e-6  # A, lowest over the corners with SREF at its target
DIVIDER_CURRENT = 3e-6  # A, at the nominal sheet resistance
LEG_SECTIONS = 2  # series parts of each leg, placed ABCCBA
SECTION_SEGMENTS = 4  # segments of a leg section, even so that both ends face the channel
RESISTOR_W = 0.5
INPUT = Nmos(w=10.0, l=1.0)  # one of two fingers a side; its gate loads SREF
LOAD = Pmos(w=6.0, l=0.5)  # one of two fingers a side, diode; short for the mirror pole
OUTPUT_P = Pmos(w=6.0, l=0.5)  # one of OUTPUT_FINGERS a side, as a load finger
OUTPUT_FINGERS = 2
OUTPUT_N = Nmos(w=1.0, l=4.0)  # long, so its noise and the output floor stay low
TAIL_SWITCH = Nmos(w=1.0, l=0.13)
SWITCH = Nmos(w=0.3, l=0.13)
PULL_UP = Pmos(w=0.3, l=0.13)
DIVIDER_SWITCH_L = 0.13
DIVIDER_SWITCH_W_MAX = 10.0
DIVIDER_ERROR = 1e-3  # largest tap error from the divider switch, relative (0.2% of the ramp current)

# Rppd body capacitance of the kit's model card (ca, cp), for the divider time constant
RPPD_AREA_CAP = 90e-18  # F/um2
RPPD_PERIMETER_CAP = 25e-18  # F/um


@dataclass(frozen=True)
class RefDevices:
    pair: isrc.IsrcSizing
    vdd: float
    input: Nmos
    load: Pmos
    output_p: Pmos
    output_n: Nmos
    tail: Rppd
    tail_switch: Nmos
    section: Rppd  # one of LEG_SECTIONS series parts of a divider leg
    dummy_resistor: Rppd
    divider_switch: Nmos
    switch: Nmos
    pull_up: Pmos
    tail_current: float  # A, design value at the lowest corner

    @property
    def leg_resistance(self):
        return LEG_SECTIONS * self.section.resistance()

    @property
    def mirror_ratio(self):
        return OUTPUT_FINGERS * self.output_p.w / (2 * self.load.w)

    @property
    def divider_current(self):
        """Nominal divider current with EN high, in A."""
        return self.vdd / (3 * self.leg_resistance)

    def report(self):
        return {
            "tail_current_a": self.tail_current,
            "tail_ohm": self.tail.resistance(),
            "leg_ohm": self.leg_resistance,
            "divider_current_a": self.divider_current,
            "mirror_ratio": self.mirror_ratio,
            "devices": {name: getattr(self, name).spice_params() for name in (
                "input", "load", "output_p", "output_n", "tail", "tail_switch", "section",
                "dummy_resistor", "divider_switch", "switch", "pull_up")},
        }


def rppd_scale(tables, corner):
    """rppd at the corner against Pulden's nominal model of the same device."""
    return tables.rppd_value(corner) / Rppd(w=RPPD_W_UM, l=RPPD_L_UM, b=RPPD_B).resistance()


def tail_voltage(tables, corner, current, vdd, source=None):
    """Common source of the input pair with each side carrying current / 2, in V."""
    source = vdd * isrc.SOURCE_FRACTION if source is None else source
    return source - tables.nmos_vgs(corner, current / 4, INPUT.w, INPUT.l)


def size_ref(pair, tables, tail_current=TAIL_CURRENT, divider_current=DIVIDER_CURRENT, vdd=None):
    """Devices of vtc_ref for the pair, from the device tables and hand rules.

    The tail resistor gives at least tail_current at every corner of the tables,
    and the divider draws divider_current at the nominal sheet resistance.
    """
    vdd = pair.vdd if vdd is None else vdd
    for name, value in (("tail_current", tail_current), ("divider_current", divider_current), ("vdd", vdd)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise DeviceError(f"size_ref {name} = {value!r} must be a positive number")
    if not tables.corners:
        raise DeviceError("size_ref needs device tables with at least one corner")

    # DIVIDER LEGS
    # The legs follow the divider's current, not the pair's R, so the switch below fits every pair.
    section = _rppd(vdd / (3 * divider_current * LEG_SECTIONS), SECTION_SEGMENTS, None)
    dummy = Rppd(w=RESISTOR_W, l=section.l, b=0)

    # TAIL
    # The tail is a resistor to VSS, so that its current rises while SREF starts at VDD.
    tail_ohm = min(tail_voltage(tables, corner, tail_current, vdd) / (tail_current * rppd_scale(tables, corner))
                   for corner in tables.corners)
    tail = _rppd(tail_ohm, None, section.l)

    # DIVIDER SWITCH
    # Its on-resistance sits in series with the two lower legs and lifts the tap by Ron / (6 Rleg).
    leg = LEG_SECTIONS * section.resistance()
    divider_switch = None
    width = 1.0
    while width <= DIVIDER_SWITCH_W_MAX:
        worst = max(tables.ron("nmos", corner, width, DIVIDER_SWITCH_L, vdd, 0.0)
                    / (6 * leg * rppd_scale(tables, corner)) for corner in tables.corners)
        if worst <= DIVIDER_ERROR:
            divider_switch = Nmos(w=width, l=DIVIDER_SWITCH_L)
            break
        width = round(width + 0.5, 3)
    if divider_switch is None:
        raise DeviceError(f"no divider switch up to {DIVIDER_SWITCH_W_MAX:g} um keeps the tap within "
                          f"{DIVIDER_ERROR:g} with legs of {leg:.4g} ohm")

    return RefDevices(
        pair=pair, vdd=vdd, input=INPUT, load=LOAD, output_p=OUTPUT_P, output_n=OUTPUT_N,
        tail=tail, tail_switch=TAIL_SWITCH, section=section, dummy_resistor=dummy,
        divider_switch=divider_switch, switch=SWITCH, pull_up=PULL_UP, tail_current=tail_current)


def _rppd(target, segments, segment_l):
    """Rppd of width RESISTOR_W meeting target ohm, given its segment count or its segment length.

    With a segment length, the segment count is the even number nearest to it, and the
    length is then trimmed; the model is linear in the segment length.
    """
    if segments is None:
        per_segment = Rppd(w=RESISTOR_W, l=segment_l).resistance()
        segments = max(2, 2 * round(target / per_segment / 2))
    short = Rppd(w=RESISTOR_W, l=10.0, b=segments - 1).resistance()
    long = Rppd(w=RESISTOR_W, l=20.0, b=segments - 1).resistance()
    length = 10.0 + (target - short) / (long - short) * 10.0
    return Rppd(w=RESISTOR_W, l=round(round(length / GRID_UM) * GRID_UM, 3), b=segments - 1)


# SCHEMATIC

# Input pair and load rows, A on SREF's side and B on the tap's side
INPUT_ROW = "DABBAD"
LOAD_ROW = "DABBAD"
# Divider sections: legs 1 (VDD to TAP), 2 and 3 (TAP to VSS), common centroid with end dummies
DIVIDER_ROW = "D123321D"


def divider_chains():
    """Nets of every section of each leg, in series order."""
    ends = {"1": ("VDD", "TAP"), "2": ("TAP", "DIV1"), "3": ("DIV1", "DIVB")}
    chains = {}
    for leg, (first, last) in ends.items():
        nets = [first] + [f"L{leg}_{index}" for index in range(1, LEG_SECTIONS)] + [last]
        chains[leg] = list(zip(nets[:-1], nets[1:]))
    return chains


def schematic(devices):
    instances = []

    # INPUT PAIR
    counts = {"A": 0, "B": 0, "D": 0}
    for kind in INPUT_ROW:
        counts[kind] += 1
        if kind == "D":
            instances.append(Instance(f"MND{counts[kind]}", devices.input, ("VSS", "VSS", "VSS", "VSS")))
        else:
            drain, gate = ("N1", "SREF") if kind == "A" else ("N2", "TAP")
            instances.append(Instance(f"MN{kind}{counts[kind]}", devices.input, (drain, gate, "TAIL", "VSS")))

    # LOADS
    counts = {"A": 0, "B": 0, "D": 0}
    for kind in LOAD_ROW:
        counts[kind] += 1
        if kind == "D":
            instances.append(Instance(f"MPD{counts[kind]}", devices.load, ("VDD", "VDD", "VDD", "VDD")))
        else:
            net = "N1" if kind == "A" else "N2"
            instances.append(Instance(f"MP{kind}{counts[kind]}", devices.load, (net, net, "VDD", "VDD")))

    # OUTPUT BRANCHES
    # Odd fingers copy side A into the NMOS mirror, even ones source side B into PB.
    for finger in range(OUTPUT_FINGERS):
        instances += [
            Instance(f"MPO{2 * finger + 1}", devices.output_p, ("N3", "N1", "VDD", "VDD")),
            Instance(f"MPO{2 * finger + 2}", devices.output_p, ("PB", "N2", "VDD", "VDD")),
        ]
    instances += [
        Instance("MNO1", devices.output_n, ("N3", "N3", "VSS", "VSS")),
        Instance("MNO2", devices.output_n, ("PB", "N3", "VSS", "VSS")),
    ]

    # TAIL AND DIVIDER
    instances += [
        Instance("RT", devices.tail, ("TAIL", "TAILB", "VSS")),
        Instance("MTAIL", devices.tail_switch, ("TAILB", "EN", "VSS", "VSS")),
        Instance("MDIV", devices.divider_switch, ("DIVB", "EN", "VSS", "VSS")),
    ]
    used = {leg: 0 for leg in "123"}
    chains = divider_chains()
    dummies = 0
    for kind in DIVIDER_ROW:
        if kind == "D":
            dummies += 1
            instances.append(Instance(f"RD{dummies}", devices.dummy_resistor, ("VSS", "VSS", "VSS")))
            continue
        first, last = chains[kind][used[kind]]
        used[kind] += 1
        instances.append(Instance(f"RL{kind}{used[kind]}", devices.section, (first, last, "VSS")))

    # POWER-DOWN
    # With EN low the loads and the gate line go to VDD and the NMOS mirror to VSS.
    instances += [
        Instance("MPU1", devices.pull_up, ("N1", "EN", "VDD", "VDD")),
        Instance("MPU2", devices.pull_up, ("N2", "EN", "VDD", "VDD")),
        Instance("MPU3", devices.pull_up, ("PB", "EN", "VDD", "VDD")),
        Instance("MNPD", devices.switch, ("N3", "ENB", "VSS", "VSS")),
        Instance("MPI", devices.pull_up, ("ENB", "EN", "VDD", "VDD")),
        Instance("MNI", devices.switch, ("ENB", "EN", "VSS", "VSS")),
    ]
    return Cell("vtc_ref", PORTS, tuple(instances))


# LAYOUT

NMOS_ROW = ("MND1", "MNA1", "MNB1", "MNB2", "MNA2", "MND2", "MNO1", "MNO2", "MTAIL", "MDIV", "MNPD", "MNI")
PMOS_ROW = ("MPD1", "MPA1", "MPB1", "MPB2", "MPA2", "MPD2", "MPO1", "MPO2", "MPO4", "MPO3", "MPU1", "MPU2", "MPU3",
            "MPI")
RESISTOR_ROW = ("RT", "RD1", "RL11", "RL21", "RL31", "RL32", "RL22", "RL12", "RD2")
DEVICE_GAP = 1.0  # between the actives of the row
RING_CLEARANCE = 1.0  # from the rows and channels to the ptap ring
WELL_GAP = 2.0  # from the ptap ring to the PMOS devices
WELL_MARGIN = 0.6  # N-well beyond the PMOS actives
RESISTOR_GAP = 1.0  # from the lower channel to the resistor pins
BUS_PITCH = 2.0  # Metal3 columns that join the two channels
BUS_GAP = 1.5  # from the ring to the first column
WIRE = 0.3
PSD_BEYOND_RING = 0.03  # pSD of the ptap PCell beyond its active
BUS_NETS = ("N1", "N2", "N3", "ENB", "TAP")
INNER_LABELS = ("TAP",)  # nets that the benches probe
LABELS = PORTS + INNER_LABELS


def resistor_pins(device, x):
    """x of the first and last segment's contact of an rppd placed mirrored at x."""
    pitch = device.w + device.ps
    return x + 0.25, x + device.b * pitch + 0.25


def _resistor_width(device):
    return device.b * (device.w + device.ps) + device.w


def placement(devices, cell=None):
    cell = cell or schematic(devices)
    layout = Placement(cell.name)
    instances = {instance.name: instance for instance in cell.instances}
    dummies = {name for name in NMOS_ROW + PMOS_ROW if instances[name].nets[0] == instances[name].nets[2]}

    # NMOS ROW
    sources_drains, gates = [], []
    x = 0.0
    positions = {}
    for name in NMOS_ROW:
        positions[name] = x
        x += instances[name].device.l + ACTIVE_BEYOND_GATE + DEVICE_GAP
    nmos_right = x - DEVICE_GAP

    # RESISTOR ROW
    # The resistors hang below the lower channel inside the same ring, from the row's left end.
    resistor_x = {}
    x = 0.0
    for name in RESISTOR_ROW:
        resistor_x[name] = x
        x += _resistor_width(instances[name].device) + isrc.SECTION_SPACE
    resistors_right = x - isrc.SECTION_SPACE

    content_right = max(nmos_right, resistors_right)
    # Taps at both ends keep every PMOS within reach of the well tie (LU.a).
    left_tap_x = content_right + RING_CLEARANCE + RING_WIDTH + WELL_GAP
    x = left_tap_x + RING_WIDTH + WELL_MARGIN
    for name in PMOS_ROW:
        positions[name] = x
        x += instances[name].device.l + ACTIVE_BEYOND_GATE + DEVICE_GAP
    tap_x = x - DEVICE_GAP + WELL_MARGIN

    for name in NMOS_ROW + PMOS_ROW:
        instance = instances[name]
        device = instance.device
        x = positions[name]
        layout.pcell(name, device.pcell, device.pcell_params(), x, 0.0)
        pins = mos_pins(device, x)
        sources_drains.append(Pin(instance.net("s"), pins.source_x, 0.3, "Metal1"))
        sources_drains.append(Pin(instance.net("d"), pins.drain_x, 0.3, "Metal1"))
        if name in dummies:
            isrc._dummy_gate(layout, pins.gate_x, pins.drain_x, device.w)
            layout.rect("Metal1", pins.drain_x - 0.13, device.w - 0.3, pins.drain_x + 0.13, device.w + 0.51)
            continue
        gate_x, gate_y = gate_contact_above(layout, pins, device)
        gates.append(Pin(instance.net("g"), gate_x, gate_y, "Metal1"))

    tallest = max(instances[name].device.w for name in NMOS_ROW + PMOS_ROW)
    tallest_p = max(instances[name].device.w for name in PMOS_ROW)
    tap_height = max(tallest_p, RING_WIDTH)
    for name, x_tap in (("well_tap_left", left_tap_x), ("well_tap_right", tap_x)):
        layout.pcell(name, "ntap1", {"w": f"{RING_WIDTH}u", "l": f"{tap_height}u"}, x_tap, 0.0)
        sources_drains.append(Pin("VDD", x_tap + RING_WIDTH / 2, 0.3, "Metal1"))
    layout.rect("NWell", left_tap_x - WELL_MARGIN, -WELL_MARGIN, tap_x + RING_WIDTH + WELL_MARGIN,
                max(tallest_p - GATE_PAD_LOW, tap_height) + WELL_MARGIN)

    inner_left = snap(-RING_CLEARANCE)
    inner_right = snap(content_right + RING_CLEARANCE)
    ring_left_x = inner_left - RING_WIDTH / 2
    ring_right_x = inner_right + RING_WIDTH / 2
    columns = {net: snap(inner_left - RING_WIDTH - BUS_GAP - index * BUS_PITCH) for index, net in enumerate(BUS_NETS)}

    # RESISTOR PINS
    resistor_pins_list, dummy_bottoms = [], []
    for name in RESISTOR_ROW:
        instance = instances[name]
        first_x, last_x = resistor_pins(instance.device, resistor_x[name])
        if instance.device.b == 0:
            resistor_pins_list.append(Pin("VSS", first_x, None, "Metal3"))
            dummy_bottoms.append(resistor_x[name])
            continue
        resistor_pins_list.append(Pin(instance.net("1"), first_x, None, "Metal3"))
        resistor_pins_list.append(Pin(instance.net("2"), last_x, None, "Metal3"))

    # LOWER CHANNEL
    lower_extend = {"VSS": (ring_left_x, ring_right_x), "PB": (tap_x, tap_x), "VDD": (tap_x, tap_x)}
    upper_extend = {"EN": (tap_x, tap_x), "SREF": (tap_x, tap_x)}
    for net, x_column in columns.items():
        lower_extend[net] = (x_column, x_column)
        upper_extend[net] = (x_column, x_column)
    channel_top = -1.0
    all_lower = sources_drains + resistor_pins_list
    resistor_top = snap(channel_top - depth(all_lower, lower_extend) - RESISTOR_GAP)
    pins = [pin if pin.y is not None else Pin(pin.net, pin.x, resistor_top + 0.30, pin.side) for pin in all_lower]
    lower, lowest = route(layout, pins, channel_top, lower_extend)

    # RESISTORS
    for name in RESISTOR_ROW:
        device = instances[name].device
        layout.pcell(name, "rppd", device.pcell_params(), resistor_x[name], resistor_top, mirror=True)
    bottom = min(resistor_top - instances[name].device.l - isrc.section_overhang(instances[name].device) + 0.65
                 for name in RESISTOR_ROW)

    # UPPER CHANNEL
    upper, highest = route(layout, gates, tallest - GATE_PAD_LOW + 0.6, upper_extend, direction=1)

    # RING
    inner_bottom = snap(bottom - RING_CLEARANCE)
    inner_top = snap(highest + RING_CLEARANCE)
    outer = ptap_ring(layout, inner_left, inner_bottom, inner_right, inner_top)
    for x_ring in (ring_left_x, ring_right_x):
        layout.via("Metal1", "Metal2", x_ring, lower["VSS"][0])
    dummy_bottom_y = resistor_top - (devices.dummy_resistor.l + 0.28)
    for x_dummy in dummy_bottoms:
        layout.rect("Metal1", x_dummy + 0.02, inner_bottom - 0.5, x_dummy + 0.48, dummy_bottom_y + 0.15)

    # BUS
    for net, x_column in columns.items():
        points = (lower[net][0], upper[net][0])
        layout.rect("Metal3", x_column - WIRE / 2, min(points) - 0.1, x_column + WIRE / 2, max(points) + 0.1)
        for y in points:
            layout.via("Metal2", "Metal3", x_column, y)

    # LABELS AND PORTS
    for net in LABELS:
        if net == "VSS":
            layout.label("Metal1", net, ring_right_x, (inner_bottom + inner_top) / 2)
            continue
        y, low, high = lower[net] if net in lower else upper[net]
        layout.label("Metal2", net, (low + high) / 2, y)
    for net in ("VDD", "PB", "EN", "SREF"):
        y, low, high = lower[net] if net in lower else upper[net]
        layout.port(net, "Metal2", high - 0.3, y - 0.15, high, y + 0.15)
    layout.port("VSS", "Metal1", ring_right_x - 0.15, inner_top - 0.3, ring_right_x + 0.15, inner_top)
    layout.port("RING", "Metal1", outer[0], outer[1], outer[2], outer[3])

    # ORIGIN
    # The lower left of every drawn layer goes to the origin, so that the LEF and the GDS share coordinates.
    layout.shift(-(min(columns.values()) - WIRE / 2), -(outer[1] - PSD_BEYOND_RING))
    return layout


# PREDICTION

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15
# Charge per um2 of the pair's gate and per volt as the gate line falls from VDD to its
# level in 0.25 us, which SREF cannot follow. From a ramp of PB on vtc_isrc alone with
# both drains held: 0.31 pC at ss 0 C and 0.33 pC at ff 85 C over 160 um2 and 0.85 V.
GATE_LINE_CHARGE = 2.4e-15  # F/um2
OXIDE_CAPACITANCE = 15.4e-15  # F/um2, toxo 2.24 nm of the kit's lv model card
OUTPUT_CAPACITANCE = 55e-15  # F, the gate line's wire and the output drains, as extracted
SLOPE_FACTOR = 1.3  # weak-inversion n of the input pair
DESIGN_PHASE_MARGIN = 53.0  # degrees, the loop as drawn (ref_phase_margin row)
SETTLED = 1e-3  # relative error of the ramp current


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + ZERO_CELSIUS) / CHARGE


def _pair_gate_area(pair):
    fingers = sum(1 for kind in isrc.PMOS_ROW if kind != "D")
    return fingers * pair.finger.w * pair.finger.l


def rppd_body_capacitance(device):
    """Body capacitance of one rppd in F, from the model card's area and perimeter terms."""
    area = device.leff * device.w
    return RPPD_AREA_CAP * area + RPPD_PERIMETER_CAP * 2 * device.leff


def settling_parts(devices, tables, corner, vota=0.25, phase_margin=DESIGN_PHASE_MARGIN):
    """The terms of the predicted settling time after EN rise at a corner, in s and V."""
    name = corner.name
    vdd = corner.vdd
    pair = devices.pair
    scale = rppd_scale(tables, name)
    source = vdd * isrc.SOURCE_FRACTION

    # PAIR AT ITS OPERATING POINT
    current = (vdd - source) / (pair.unit_resistance * scale)
    width = pair.finger.w * 1e-6
    fingers = sum(1 for kind in isrc.PMOS_ROW if kind == "A")
    figures = tables.pmos_pair(name, current / (fingers * width), min(max(vota, 0.2), 0.4))
    gate_line = source - figures["vsg"]
    gm_pair = figures["gm"] * fingers * width
    follower = gm_pair * pair.unit_resistance * scale / (1 + gm_pair * pair.unit_resistance * scale)

    # DIVIDER
    # Half the body of each leg at the tap lies behind the Thevenin resistance of the legs.
    leg = devices.leg_resistance * scale
    tap_resistance = leg * 2 * leg / (3 * leg)
    tap_capacitance = LEG_SECTIONS * rppd_body_capacitance(devices.section)
    divider = math.log(1 / SETTLED) * tap_resistance * tap_capacitance

    # TAIL, STEADY AND WHILE SREF STARTS AT VDD
    tail_ohm = devices.tail.resistance() * scale
    tail = devices.tail_current
    for _ in range(4):
        tail = tail_voltage(tables, name, tail, vdd) / tail_ohm
    boosted = tail
    for _ in range(4):
        boosted = (vdd - tables.nmos_vgs(name, boosted / 2, devices.input.w, devices.input.l)) / tail_ohm
    gm_input = 2 * tables.nmos_gm(name, tail / 4, devices.input.w, devices.input.l)

    # START
    # With EN high the side A diodes fall from VDD and the output branch then charges the
    # NMOS mirror's gates from VSS to their steady Vgs, before the gate line can move.
    side_a = 2 * devices.load.w * devices.load.l + OUTPUT_FINGERS * devices.output_p.w * devices.output_p.l
    load_vsg = tables.pmos_pair(name, boosted / (2 * devices.load.w * 1e-6), vdd - source)["vsg"]
    mirror = 2 * devices.output_n.w * devices.output_n.l
    mirror_vgs = tables.nmos_vgs(name, devices.mirror_ratio * tail / 2, devices.output_n.w, devices.output_n.l)
    start = OXIDE_CAPACITANCE * (side_a * load_vsg / boosted + mirror * mirror_vgs / (devices.mirror_ratio * boosted))

    # SLEW
    # The NMOS mirror sinks the tail times the mirror ratio until the input pair leaves
    # its limit, near twice n kT/q of input difference. SREF stays at VDD, and the tail
    # boosted, until the gate line is within the source's drop of its level. From there
    # SREF follows the gate line and the tail falls linearly to its steady value.
    capacitance = GATE_LINE_CHARGE * _pair_gate_area(pair) + OUTPUT_CAPACITANCE
    rate = devices.mirror_ratio * boosted / capacitance
    linear = 2 * SLOPE_FACTOR * thermal_voltage(corner.temp)
    upper = max(source - gate_line, 0.0)
    lower = max(vdd - source - linear / follower, 0.0)
    falling = math.log(boosted / tail) / (boosted - tail) if boosted > tail else 1 / tail
    slew = capacitance * (upper / boosted + lower * falling) / devices.mirror_ratio

    # LOOP
    # The loop is an integrator with one lumped higher pole that gives phase_margin.
    # Its crossing lies below the integrator's unity gain, and the closed-loop poles
    # decay at half the higher pole.
    transconductance = devices.mirror_ratio * gm_input
    integrator = transconductance * follower / capacitance
    crossing = integrator * math.sin(math.radians(phase_margin))
    second = crossing * math.tan(math.radians(phase_margin))
    natural = math.sqrt(integrator * second)
    damping = second / (2 * natural)
    decay = damping * natural if damping < 1 else natural * (damping - math.sqrt(damping ** 2 - 1))

    # OVERSHOOT AND RECOVERY
    # The output keeps slewing for about one time constant of the higher pole after the
    # input reaches the linear range, so the gate line overshoots by rate / second. The
    # ramp current's error then decays from its share of the source-to-VDD drop.
    overshoot = rate / second
    error = follower * max(overshoot, linear / follower) / (vdd - source)
    loop = math.log(max(error, SETTLED * math.e) / SETTLED) / decay
    return {
        "divider_s": divider,
        "slew_s": slew,
        "loop_s": loop,
        "start_s": start,
        "settling_s": max(divider, start + slew) + loop,
        "gate_line_v": gate_line,
        "tail_a": tail,
        "boosted_tail_a": boosted,
        "unity_hz": crossing / (2 * math.pi),
        "second_pole_hz": second / (2 * math.pi),
        "overshoot_v": overshoot,
        "phase_margin_deg": phase_margin,
    }


def predict_settling(devices, tables, corner, vota=0.25, phase_margin=DESIGN_PHASE_MARGIN):
    """Predicted time from EN rise until the ramp current stays within 0.1%, in s."""
    return settling_parts(devices, tables, corner, vota, phase_margin)["settling_s"]


def prediction(devices, tables, corners, votas=None):
    """Per-corner entries for build/vtc/prediction.json: corners[name] gains these keys."""
    votas = votas or {}
    result = {}
    for corner in corners:
        parts = settling_parts(devices, tables, corner, votas.get(corner.name, 0.25))
        result[corner.name] = {
            "ref_settling_s": parts["settling_s"],
            "ref_divider_s": parts["divider_s"],
            "ref_slew_s": parts["slew_s"],
            "ref_loop_s": parts["loop_s"],
            "ref_unity_hz": parts["unity_hz"],
            "ref_tail_a": parts["tail_a"],
        }
    return result

import math
from dataclasses import dataclass

from pulden.circuit import Cell, Instance
from pulden.devices import GRID_UM, DeviceError, Pmos, Rppd
from pulden.layout.channel import Pin, depth, route
from pulden.layout.guard_ring import RING_WIDTH, WELL_OVERHANG, ntap_ring
from pulden.layout.placement import Placement, snap

PORTS = ("VDD", "PB", "SREF", "DREF", "DRAMP")

# Sizing constants of the pair
SWING = 0.5  # full-scale input, V
SOURCE_FRACTION = 2 / 3  # SREF as a fraction of VDD, held by the reference amplifier
FINGER_L = 4.0  # long for matching and output resistance, um
CURRENT_DENSITY = 0.048  # A/m of finger width; keeps Vsg near 0.52 V at ss 0 C
FINGER_W_MIN = 2.0
FINGER_W_MAX = 10.0
RESISTOR_W = 0.5
SEGMENT_MAX = 100.0  # um
SECTIONS = 4  # series parts of each rppd unit, interleaved ABBAABBA

# Row patterns, A the reference branch and B the ramp branch
PMOS_ROW = "DABBAD"
RESISTOR_ROW = "ABBAABBA"

# Layout spacing
PMOS_GAP = 1.2  # between the actives of two PMOS fingers
RING_CLEARANCE = 1.2  # from the drawn devices to the tap's active
# A section's PCell box beyond its segment length (heads and bends) for an odd bend
# count, read from the rppd PCell at w = 0.5 um and ps = 0.18 um; the box also reaches
# RESISTOR_BOX_MARGIN beyond the outer segments.
SECTION_OVERHANGS = {1: 1.31, 3: 1.675, 5: 1.785, 7: 1.87, 9: 1.915}
SECTION_OVERHANG_MAX = 1.95
RESISTOR_BOX_MARGIN = 0.2
EXIT_LENGTH = 1.0  # ports beyond the ring's outer edge
SECTION_SPACE = 0.85  # poly space between resistor sections: their SalBlock, pSD and EXTBlock keep apart (Sal.b, Sal.d, Sal.e)


@dataclass(frozen=True)
class IsrcSizing:
    cs: float  # F
    ramp_time: float  # s
    vdd: float  # V
    current: float  # A
    resistance: float  # target of one degeneration unit, ohm
    finger: Pmos  # one of two fingers per branch
    section: Rppd  # one of SECTIONS series parts per unit
    dummy_resistor: Rppd

    @property
    def unit_resistance(self):
        return SECTIONS * self.section.resistance()

    @property
    def ramp_estimate(self):
        """Full-scale ramp time with the drawn resistor, nominal sheet resistance."""
        current = self.vdd * (1 - SOURCE_FRACTION) / self.unit_resistance
        return self.cs * SWING / current

    @property
    def rppd_area_um2(self):
        """Bounding box of the resistor row with its dummies, as placed."""
        starts, width = resistor_row(self)
        return (width + 2 * RESISTOR_BOX_MARGIN) * (self.section.l + section_overhang(self.section))


def size_isrc(cs=0.55e-12, ramp_time=0.72e-6, vdd=1.2):
    for name, value in (("cs", cs), ("ramp_time", ramp_time), ("vdd", vdd)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise DeviceError(f"size_isrc {name} = {value!r} must be a positive number")

    current = cs * SWING / ramp_time
    resistance = vdd * (1 - SOURCE_FRACTION) / current

    # FINGERS
    finger_w = math.floor(current / CURRENT_DENSITY * 1e7) / 10
    finger_w = min(max(finger_w, FINGER_W_MIN), FINGER_W_MAX)
    finger = Pmos(w=finger_w, l=FINGER_L)

    # RESISTOR SECTIONS
    # An even number of segments puts both ends of a section on the same side,
    # next to the routing channel.
    target = resistance / SECTIONS
    per_segment = Rppd(w=RESISTOR_W, l=SEGMENT_MAX, b=1).resistance() / 2
    segments = 2 * max(1, math.ceil(target / per_segment / 2))
    section = _section(target, segments)
    dummy = Rppd(w=RESISTOR_W, l=section.l, b=0)
    return IsrcSizing(cs, ramp_time, vdd, current, resistance, finger, section, dummy)


def _grid_down(value_um):
    return round(math.floor(value_um / GRID_UM + 1e-9) * GRID_UM, 3)


def _section(target, segments):
    """Segment length on grid for which one section meets target; the rppd model is linear in l."""
    short = Rppd(w=RESISTOR_W, l=SEGMENT_MAX / 2, b=segments - 1).resistance()
    long = Rppd(w=RESISTOR_W, l=SEGMENT_MAX, b=segments - 1).resistance()
    length = SEGMENT_MAX / 2 + (target - short) / (long - short) * SEGMENT_MAX / 2
    return Rppd(w=RESISTOR_W, l=round(round(length / GRID_UM) * GRID_UM, 3), b=segments - 1)


# SCHEMATIC

def schematic(sizing):
    instances = []
    fingers = {"A": 0, "B": 0}
    for position, kind in enumerate(PMOS_ROW):
        instances.append(_pmos_instance(sizing, kind, position, fingers))

    for kind, chain in _resistor_chains().items():
        for index, (first, last) in enumerate(chain):
            instances.append(Instance(f"R{kind}{index + 1}", sizing.section, (first, last, "VDD")))
    instances.append(Instance("RD1", sizing.dummy_resistor, ("VDD", "VDD", "VDD")))
    instances.append(Instance("RD2", sizing.dummy_resistor, ("VDD", "VDD", "VDD")))
    return Cell("vtc_isrc", PORTS, tuple(instances))


def _pmos_instance(sizing, kind, position, fingers):
    if kind == "D":
        name = "MD1" if position == 0 else "MD2"
        return Instance(name, sizing.finger, ("VDD", "VDD", "VDD", "VDD"))
    fingers[kind] += 1
    source, drain = ("SREF", "DREF") if kind == "A" else ("SRAMP", "DRAMP")
    return Instance(f"M{kind}{fingers[kind]}", sizing.finger, (drain, "PB", source, "VDD"))


def _resistor_chains():
    ends = {"A": "SREF", "B": "SRAMP"}
    chains = {}
    for kind, end in ends.items():
        nets = ["VDD"] + [f"R{kind}{index}" for index in range(1, SECTIONS)] + [end]
        chains[kind] = list(zip(nets[:-1], nets[1:]))
    return chains


# LAYOUT

def placement(sizing, cell=None):
    cell = cell or schematic(sizing)
    layout = Placement(cell.name)
    finger = sizing.finger
    width = finger.w
    active_length = finger.l + 0.68
    pitch = active_length + PMOS_GAP
    row_width = (len(PMOS_ROW) - 1) * pitch + active_length
    row_x = snap(-row_width / 2)

    resistor_pitch = sizing.section.w + sizing.section.ps
    per_section = sizing.section.b + 1
    starts, resistor_width = resistor_row(sizing)
    resistor_x = starts[0]

    content_left = min(row_x - 0.31, resistor_x - 0.2)
    content_right = max(row_x + row_width + 0.31, resistor_x + resistor_width + 0.2)
    inner_left = snap(content_left - RING_CLEARANCE)
    inner_right = snap(content_right + RING_CLEARANCE)
    ring_left_x = inner_left - RING_WIDTH / 2
    ring_right_x = inner_right + RING_WIDTH / 2

    lower_pins, upper_pins, dummy_drains = [], [], []

    # PMOS ROW
    for position, kind in enumerate(PMOS_ROW):
        x = row_x + position * pitch
        name = cell.instances[position].name
        layout.pcell(name, "pmos", finger.pcell_params(), x, 0.0)
        source_x = x + 0.15
        drain_x = x + finger.l + 0.53
        gate_x = x + 0.34 + finger.l / 2
        instance = cell.instances[position]

        lower_pins.append(Pin(instance.net("s"), source_x, 0.3, "Metal1"))
        if kind == "D":
            _dummy_gate(layout, gate_x, drain_x, width)
            dummy_drains.append(drain_x)
        else:
            upper_pins.append(Pin(instance.net("d"), drain_x, width - 0.3, "Metal1"))
            layout.rect("Cont", gate_x - 0.08, -0.46, gate_x + 0.08, -0.30)
            layout.rect("Metal1", gate_x - 0.13, -0.51, gate_x + 0.13, -0.25)
            lower_pins.append(Pin("PB", gate_x, -0.38, "Metal1"))

    first_gate = row_x + pitch + 0.34
    last_gate = row_x + (len(PMOS_ROW) - 2) * pitch + 0.34 + finger.l
    layout.rect("GatPoly", first_gate, -0.58, last_gate, -0.13)

    # RESISTOR PINS
    pins_y = 0.30
    chains = _resistor_chains()
    used = {"A": 0, "B": 0}
    sections = []
    for index, kind in enumerate(RESISTOR_ROW):
        x = starts[index + 1]
        first, last = chains[kind][used[kind]]
        used[kind] += 1
        name = f"R{kind}{used[kind]}"
        sections.append((name, x))
        lower_pins.append(Pin(first, x + 0.25, None, "Metal3"))
        lower_pins.append(Pin(last, x + (per_section - 1) * resistor_pitch + 0.25, None, "Metal3"))
    dummies_x = (starts[0], starts[-1])
    for x in dummies_x:
        lower_pins.append(Pin("VDD", x + 0.25, None, "Metal3"))

    # LOWER CHANNEL
    # The ports leave the ring on Metal2 to the right, where a parent cell meets them.
    exit_x = inner_right + RING_WIDTH + EXIT_LENGTH
    channel_top = -1.1
    extend = {"VDD": (ring_left_x, exit_x), "PB": (exit_x, exit_x), "SREF": (exit_x, exit_x)}
    resistor_top = snap(channel_top - depth(lower_pins, extend) - 1.0)
    pins = _with_y(lower_pins, resistor_top + pins_y)
    tracks, lowest = route(layout, pins, channel_top, extend)

    # RESISTORS
    for name, x in sections:
        layout.pcell(name, "rppd", sizing.section.pcell_params(), x, resistor_top, mirror=True)
    bottom_pin_y = resistor_top - (sizing.dummy_resistor.l + 0.28)
    for name, x in zip(("RD1", "RD2"), dummies_x):
        layout.pcell(name, "rppd", sizing.dummy_resistor.pcell_params(), x, resistor_top, mirror=True)
    resistor_bottom = resistor_top - sizing.section.l - section_overhang(sizing.section) + 0.65

    # UPPER CHANNEL
    drains, highest = route(layout, upper_pins, width + 1.0,
                            {"DREF": (exit_x, exit_x), "DRAMP": (exit_x, exit_x)}, direction=1)

    # RING
    inner_bottom = snap(resistor_bottom - RING_CLEARANCE)
    inner_top = snap(highest + RING_CLEARANCE)
    outer = ntap_ring(layout, inner_left, inner_bottom, inner_right, inner_top)

    for x in dummy_drains:
        layout.rect("Metal1", x - 0.13, width - 0.3, x + 0.13, inner_top + 0.5)
    for x in dummies_x:
        layout.rect("Metal1", x + 0.02, inner_bottom - 0.5, x + 0.48, bottom_pin_y + 0.15)
    for x in (ring_left_x, ring_right_x):
        layout.via("Metal1", "Metal2", x, tracks["VDD"][0])

    # LABELS
    layout.label("Metal1", "VDD", ring_left_x, (inner_bottom + inner_top) / 2)
    for net in ("PB", "SREF"):
        y, low, high = tracks[net]
        layout.label("Metal2", net, (low + high) / 2, y)
    for net in ("DREF", "DRAMP"):
        y, low, high = drains[net]
        layout.label("Metal2", net, (low + high) / 2, y)

    for net, (y, low, high) in list(tracks.items()) + list(drains.items()):
        if net in PORTS:
            layout.port(net, "Metal2", high - 0.3, y - 0.15, high, y + 0.15)

    # The well's corner goes to the origin, so that the LEF and the GDS share coordinates.
    layout.shift(-(outer[0] - WELL_OVERHANG), -(outer[1] - WELL_OVERHANG))
    return layout


def section_overhang(section):
    return SECTION_OVERHANGS.get(section.b, SECTION_OVERHANG_MAX)


def resistor_row(sizing):
    """Left ends of the dummy, the sections and the dummy, centred on x = 0, and the row width."""
    section = sizing.section
    section_width = section.b * (section.w + section.ps) + section.w
    widths = [sizing.dummy_resistor.w] + [section_width] * len(RESISTOR_ROW) + [sizing.dummy_resistor.w]
    width = sum(widths) + (len(widths) - 1) * SECTION_SPACE
    starts = []
    x = -width / 2
    for element in widths:
        starts.append(snap(x))
        x += element + SECTION_SPACE
    return starts, width


def _with_y(pins, resistor_pin_y):
    return [pin if pin.y is not None else Pin(pin.net, pin.x, resistor_pin_y, pin.side) for pin in pins]


def _dummy_gate(layout, gate_x, drain_x, width):
    layout.rect("GatPoly", gate_x - 0.2, width + 0.13, gate_x + 0.2, width + 0.58)
    layout.rect("Cont", gate_x - 0.08, width + 0.30, gate_x + 0.08, width + 0.46)
    layout.rect("Metal1", gate_x - 0.13, width + 0.25, drain_x + 0.13, width + 0.51)

import copy
import json
import math
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from pulden.circuit import Cell, Instance
from pulden.devices import GRID_UM, Nmos, Pmos
from pulden.layout.channel import Pin, route
from pulden.layout.guard_ring import RING_WIDTH, WELL_OVERHANG, ntap_ring, ptap_ring, side_length
from pulden.layout.mos import GATE_PAD_HIGH, GATE_PAD_LOW, gate_contact_above, mos_pins
from pulden.layout.placement import Placement, snap
from pulden.writers.files import replace_atomically
from pulden.writers.gds import write_gds
from pulden.writers.lef import run_dump, write_lef
from pulden.writers.spice import write_spice

PORTS = ("VDD", "VSS", "EN", "CMP_P", "CMP_N", "CROSSED")
SOURCE = "pulden (pulden.vtc.cmp.write_cmp_views)"

# Input pair, A on CMP_P and B on CMP_N, common centroid with a dummy at each end
PAIR_ROW = "DABBAABBAD"
FINGERS = PAIR_ROW.count("A")

# Fixed parts of the cell
BIAS_N = Nmos(w=0.15, l=10.0)  # two in series, about 1 uA at ff 0 C
BIAS_P = Pmos(w=0.5, l=1.0)
SWITCH_N = Nmos(w=0.3, l=0.13)
SWITCH_P = Pmos(w=0.3, l=0.13)
INVERTER_N = Nmos(w=0.3, l=0.13)
INVERTER_P = Pmos(w=0.6, l=0.13)

# Pair table of the characterisation
TABLE_L = 4.0  # um
TABLE_DRAIN = 0.4  # V
DENSITY_STEPS = 200  # log steps over the table's density range


class CmpSizingError(ValueError):
    pass


@dataclass(frozen=True)
class CmpTargets:
    tail_ratio: int = 13  # tail width over the bias diode's, about 13 uA at ff 0 C
    gm_per_current: float = 23.5  # 1/V, the pair near weak inversion
    pair_l: float = 0.5  # um
    mirror_l: float = 4.0  # um, long for a low gm beside the pair's
    mirror_w_step: float = 0.5
    mirror_w_range: tuple = (2.5, 10.0)  # um, the narrowest within the diode table at 6.5 uA
    # The pair table's PMOS has its bulk 0.4 V above its source rather than 0.65 V,
    # so the table puts Vsg some 40 mV low and the margin is small on purpose.
    pair_margin: float = 0.03  # V, pair source-drain beyond its vdsat
    design_current: float = 13e-6  # A, tail current for the pair's width
    reference_corner: str = "tt_0"


@dataclass(frozen=True)
class CmpDevices:
    pair: Pmos  # one of FINGERS fingers per input
    tail: Pmos
    bias_p: Pmos  # diode of the bias line
    bias_n: Nmos  # two in series, triode, gates on EN; they set the bias current
    mirror: Nmos  # load of the first stage, diode and its copy
    gain: Nmos  # second stage
    load: Pmos  # second stage
    inverter_n: Nmos
    inverter_p: Pmos
    switch_n: Nmos  # enable inverter and pull-down
    switch_p: Pmos  # enable inverter and pull-ups


@dataclass(frozen=True)
class CmpSizing:
    devices: CmpDevices
    targets: CmpTargets
    corners: dict = field(default_factory=dict)  # name: pair headroom figures

    def as_dict(self):
        devices = {name: getattr(self.devices, name).spice_params()
                   for name in CmpDevices.__dataclass_fields__}
        return {"devices": devices, "pair_fingers_per_input": FINGERS, "corners": self.corners}


# SIZING

def size_cmp(tables, votas, targets=CmpTargets()):
    """Sizes the comparator from the pair and diode tables and the core's Vota at each corner.

    votas: {corner: V}. The pair's width puts it at targets.gm_per_current at the
    reference corner, and the mirror is the narrowest one that leaves the pair
    saturated with targets.pair_margin at every corner.
    """
    if not isinstance(votas, dict) or not votas:
        raise CmpSizingError("size_cmp needs the core's Vota at one corner or more")
    for name, vota in votas.items():
        if isinstance(vota, bool) or not isinstance(vota, (int, float)) or not math.isfinite(vota) or vota <= 0:
            raise CmpSizingError(f"Vota = {vota!r} at {name} is not a positive voltage")
    missing = [name for name in votas if name not in tables.corners]
    if missing:
        raise CmpSizingError(f"the device tables lack the corners {', '.join(missing)}")
    if targets.reference_corner not in tables.corners:
        raise CmpSizingError(f"the device tables lack the reference corner {targets.reference_corner}")

    # PAIR
    # Near weak inversion gm/I follows I L / W, so the table's density at L = 4 um
    # scales by 4 / L to the pair's length.
    table_density = pair_density(tables, targets.reference_corner, targets.gm_per_current)
    density = table_density * TABLE_L / targets.pair_l
    finger_w = _grid_down(targets.design_current / 2 / density * 1e6 / FINGERS)
    if finger_w < 0.3 or finger_w > 10.0:
        raise CmpSizingError(f"pair finger of {finger_w:g} um lies outside 0.3 to 10 um")
    pair = Pmos(w=finger_w, l=targets.pair_l)

    # MIRROR
    half = targets.design_current / 2
    corners = {}

    def headroom(name, width):
        figures = tables.pmos_pair(name, table_density, TABLE_DRAIN)
        first = tables.nmos_vgs(name, half, width, targets.mirror_l)
        return votas[name] + figures["vsg"] - first - figures["vdsat"], figures, first

    low, high = targets.mirror_w_range
    steps = range(round(low / targets.mirror_w_step), round(high / targets.mirror_w_step) + 1)
    for step in steps:
        width = round(step * targets.mirror_w_step, 3)
        if all(headroom(name, width)[0] >= targets.pair_margin for name in votas):
            break
    else:
        raise CmpSizingError(f"no mirror up to {high:g} um leaves the pair {targets.pair_margin:g} V of margin")
    for name in votas:
        margin, figures, first = headroom(name, width)
        corners[name] = {"vota_v": votas[name], "pair_vsg_v": figures["vsg"], "pair_vdsat_v": figures["vdsat"],
                         "first_v": first, "pair_margin_v": margin}
    mirror = Nmos(w=width, l=targets.mirror_l)

    # TAIL AND SECOND STAGE
    # The second stage runs at the bias current, its NMOS at the mirror's density,
    # so that it trips with the first stage balanced.
    tail = Pmos(w=round(BIAS_P.w * targets.tail_ratio, 3), l=BIAS_P.l)
    gain = Nmos(w=_grid_near(width * 2 / targets.tail_ratio), l=targets.mirror_l)
    devices = CmpDevices(pair=pair, tail=tail, bias_p=BIAS_P, bias_n=BIAS_N, mirror=mirror, gain=gain,
                         load=BIAS_P, inverter_n=INVERTER_N, inverter_p=INVERTER_P, switch_n=SWITCH_N,
                         switch_p=SWITCH_P)
    return CmpSizing(devices, targets, corners)


def pair_density(tables, corner, gm_per_current):
    """Density (A/m, table length) at which the table's PMOS reaches gm_per_current (1/V).

    gm/I falls as the density rises, so the highest density that still reaches
    the target is taken, on a log grid over the table's range.
    """
    low, high = 0.01, 0.316  # A/m, the characterised range
    best = None
    for step in range(DENSITY_STEPS + 1):
        density = low * (high / low) ** (step / DENSITY_STEPS)
        figures = tables.pmos_pair(corner, density, TABLE_DRAIN)
        if figures["gm"] / density >= gm_per_current:
            best = density
    if best is None:
        raise CmpSizingError(f"the pair table at {corner} never reaches gm/I = {gm_per_current:g} /V")
    return best


def _grid_down(value_um):
    return round(math.floor(value_um / GRID_UM + 1e-9) * GRID_UM, 3)


def _grid_near(value_um):
    return round(round(value_um / GRID_UM) * GRID_UM, 3)


# SCHEMATIC

def pair_instances(pair):
    instances = []
    count = {"A": 0, "B": 0, "D": 0}
    for kind in PAIR_ROW:
        count[kind] += 1
        nets = {"A": ("FIRST", "CMP_P", "TAIL", "VDD"), "B": ("MIRROR", "CMP_N", "TAIL", "VDD"),
                "D": ("VDD", "VDD", "VDD", "VDD")}[kind]
        instances.append(Instance(f"M{kind}{count[kind]}", pair, nets))
    return instances


def schematic(devices):
    d = devices
    instances = (
        *pair_instances(d.pair),
        Instance("MTAIL", d.tail, ("TAIL", "BIAS", "VDD", "VDD")),
        Instance("MBIASP", d.bias_p, ("BIAS", "BIAS", "VDD", "VDD")),
        Instance("MBIASN", d.bias_n, ("BIAS", "EN", "STACK", "VSS")),
        Instance("MBIASS", d.bias_n, ("STACK", "EN", "VSS", "VSS")),
        Instance("MMIR", d.mirror, ("MIRROR", "MIRROR", "VSS", "VSS")),
        Instance("MCOPY", d.mirror, ("FIRST", "MIRROR", "VSS", "VSS")),
        Instance("MGAIN", d.gain, ("SECOND", "FIRST", "VSS", "VSS")),
        Instance("MLOAD", d.load, ("SECOND", "BIAS", "VDD", "VDD")),
        Instance("MOUTN", d.inverter_n, ("CROSSED", "SECOND", "VSS", "VSS")),
        Instance("MOUTP", d.inverter_p, ("CROSSED", "SECOND", "VDD", "VDD")),
        # EN low pulls the bias line and SECOND up and FIRST down
        Instance("MENN", d.switch_n, ("ENB", "EN", "VSS", "VSS")),
        Instance("MENP", d.switch_p, ("ENB", "EN", "VDD", "VDD")),
        Instance("MOFFB", d.switch_p, ("BIAS", "EN", "VDD", "VDD")),
        Instance("MOFFS", d.switch_p, ("SECOND", "EN", "VDD", "VDD")),
        Instance("MOFFF", d.switch_n, ("FIRST", "ENB", "VSS", "VSS")),
    )
    return Cell("vtc_cmp", PORTS, instances)


# LAYOUT

# The mirror sits next to the pair and the gain stage next to the mirror, to keep FIRST short.
NMOS_ROW = ("MBIASN", "MBIASS", "MENN", "MOUTN", "MOFFF", "MGAIN", "MMIR", "MCOPY")
PMOS_AFTER_PAIR = ("MTAIL", "MBIASP", "MLOAD", "MOUTP", "MENP", "MOFFB", "MOFFS")
DEVICE_GAP = 1.0  # between the actives of a row
PAIR_GAP = 1.0  # between the pair's fingers
RING_CLEARANCE = 1.0  # from the row and its channels to a ring's tap
WELL_GAP = 1.4  # from the ptap ring to the N-well of the ntap ring
WIRE = 0.3
CONTACT_FINGER_W = 0.3  # narrower fingers get the PCell's widened source and drain
NARROW_ACTIVE_TOP = 0.3  # top of that widened active for a 0.15 um finger, from the PCell origin
GATE_TO_ACTIVE = 0.075  # GatPoly to Activ, 0.07 um (Gat.d) on the grid
LABELLED = ("VDD", "VSS", "EN", "CMP_P", "CMP_N", "CROSSED", "FIRST", "MIRROR", "TAIL", "SECOND", "BIAS",
            "ENB", "STACK")


def pmos_row(cell):
    return tuple(instance.name for instance in cell.instances[:len(PAIR_ROW)]) + PMOS_AFTER_PAIR


def placement(devices, cell=None):
    cell = cell or schematic(devices)
    layout = Placement(cell.name)
    instances = {instance.name: instance for instance in cell.instances}
    pmos_names = pmos_row(cell)

    # ROW
    sources_drains, gates = [], []
    x = 0.0
    nmos_right = pmos_left = None
    for name in NMOS_ROW + pmos_names:
        if name == pmos_names[0]:
            nmos_right = x - DEVICE_GAP
            x = nmos_right + 2 * (RING_CLEARANCE + RING_WIDTH) + WELL_GAP + WELL_OVERHANG
            pmos_left = x
        instance = instances[name]
        device = instance.device
        layout.pcell(name, device.pcell, device.pcell_params(), x, 0.0)
        pins = mos_pins(device, x)
        sources_drains.append(Pin(instance.net("s"), pins.source_x, 0.3, "Metal1"))
        sources_drains.append(Pin(instance.net("d"), pins.drain_x, 0.3, "Metal1"))
        if device.w < CONTACT_FINGER_W:
            gate_x, gate_y = _narrow_gate_contact(layout, pins, device)
        else:
            gate_x, gate_y = gate_contact_above(layout, pins, device)
        gates.append(Pin(instance.net("g"), gate_x, gate_y, "Metal1"))
        gap = PAIR_GAP if name in pmos_names[:len(PAIR_ROW)] else DEVICE_GAP
        x += pins.length + gap
    pmos_right = x - DEVICE_GAP
    tallest = max(instance.device.w for instance in cell.instances)

    # RING POSITIONS
    # The ptap ring holds the NMOS part of the row and the ntap ring the PMOS part;
    # both reach over the full height of the channels, which cross them on Metal2.
    nmos_inner = (snap(-RING_CLEARANCE), snap(nmos_right + RING_CLEARANCE))
    pmos_inner = (snap(pmos_left - RING_CLEARANCE), snap(pmos_right + RING_CLEARANCE))

    # COLUMNS
    # A net in both channels is joined by a Metal3 column over the row at its first
    # gate, so that neither track runs further than its pins.
    lower_nets = {pin.net for pin in sources_drains}
    both = sorted({pin.net for pin in gates} & lower_nets)
    columns = {net: next(pin.x for pin in gates if pin.net == net) for net in both}
    extend = {net: (x_column, x_column) for net, x_column in columns.items()}
    for net, (left, right) in (("VSS", nmos_inner), ("VDD", pmos_inner)):
        low, high = extend.get(net, (left, right))
        extend[net] = (min(low, left - RING_WIDTH / 2), max(high, right + RING_WIDTH / 2))

    # CHANNELS
    lower, lowest = route(layout, sources_drains, -1.0, dict(extend))
    upper, highest = route(layout, gates, tallest - GATE_PAD_LOW + 0.6, dict(extend), direction=1)
    for net, x_column in columns.items():
        ends = (lower[net][0], upper[net][0])
        layout.rect("Metal3", x_column - WIRE / 2, min(ends) - 0.1, x_column + WIRE / 2, max(ends) + 0.1)
        for y in ends:
            layout.via("Metal2", "Metal3", x_column, y)

    # RINGS
    inner_bottom = snap(lowest - RING_CLEARANCE)
    inner_top = snap(inner_bottom + side_length(highest + RING_CLEARANCE - inner_bottom))
    ptap = ptap_ring(layout, nmos_inner[0], inner_bottom, nmos_inner[1], inner_top, name="ptap")
    ntap = ntap_ring(layout, pmos_inner[0], inner_bottom, pmos_inner[1], inner_top, name="ntap")
    for x_ring in (nmos_inner[0] - RING_WIDTH / 2, nmos_inner[1] + RING_WIDTH / 2):
        _ring_via(layout, lower, "VSS", x_ring)
    for x_ring in (pmos_inner[0] - RING_WIDTH / 2, pmos_inner[1] + RING_WIDTH / 2):
        _ring_via(layout, lower, "VDD", x_ring)

    # LABELS
    for net in LABELLED:
        channel = lower if net in lower else upper
        y, low, high = channel[net]
        layout.label("Metal2", net, (low + high) / 2, y)
        if net in PORTS:
            layout.port(net, "Metal2", low, y - 0.15, high, y + 0.15)

    # ORIGIN
    return layout


def _narrow_gate_contact(layout, pins, device):
    """Gate contact above a finger narrower than a contact.

    The PCell widens such a finger's active to the contacts' size at source and
    drain, so the pad moves up to keep its space to that active (Gat.d).
    """
    half = max(device.l / 2, 0.15)
    bottom = NARROW_ACTIVE_TOP + GATE_TO_ACTIVE
    top = bottom + (GATE_PAD_HIGH - GATE_PAD_LOW)
    y = (bottom + top) / 2
    layout.rect("GatPoly", pins.gate_x - half, bottom, pins.gate_x + half, top)
    layout.rect("Cont", pins.gate_x - 0.08, y - 0.08, pins.gate_x + 0.08, y + 0.08)
    layout.rect("Metal1", pins.gate_x - 0.13, y - 0.13, pins.gate_x + 0.13, y + 0.13)
    return pins.gate_x, y


def _ring_via(layout, tracks, net, x):
    """A via from a ring side to its supply track, where the track crosses it."""
    y, low, high = tracks[net]
    if not low <= x <= high:
        raise ValueError(f"the {net} track ({low:g} to {high:g} um) does not reach the ring at {x:g} um")
    layout.via("Metal1", "Metal2", x, y)


# VIEWS

def write_cmp_views(out, tables, votas, targets=CmpTargets()):
    """Sizes the comparator and writes vtc_cmp.spice, .gds, .lef and sizing.json into out.

    Returns the sizing and the placement as written, its lower left at the origin.
    """
    out = Path(out)
    sizing = size_cmp(tables, votas, targets)
    cell = schematic(sizing.devices)
    write_spice(cell, out / f"{cell.name}.spice", source=SOURCE)
    layout = placement(sizing.devices, cell)
    out.mkdir(parents=True, exist_ok=True)

    # The LEF writer takes labels for pins, so it reads a copy of the GDS that
    # carries the port labels alone; the inner labels serve the benches. The
    # PCells' implants reach beyond the drawn boxes, so the copy's bounding box
    # gives the shift that puts the GDS corner at the origin, as the LEF has it.
    ports_only = copy.deepcopy(layout)
    ports_only.labels = [label for label in ports_only.labels if label["text"] in PORTS]
    with tempfile.TemporaryDirectory(dir=out, prefix=".lef.") as folder:
        gds = Path(folder) / f"{cell.name}.gds"
        write_gds(ports_only, gds)
        left, bottom = run_dump(gds, cell.name)["bbox"][:2]
        for item in (layout, ports_only):
            item.shift(-left, -bottom)
        write_gds(ports_only, gds)
        write_lef(gds, cell.name, out / f"{cell.name}.lef", PORTS)
    write_gds(layout, out / f"{cell.name}.gds")
    replace_atomically(out / "sizing.json", json.dumps(sizing.as_dict(), indent=1) + "\n")
    return sizing, layout

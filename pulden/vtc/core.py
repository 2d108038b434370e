from dataclasses import dataclass

from pulden.circuit import Cell, Instance
from pulden.devices import CapCmim, Nmos, Pmos, Rppd
from pulden.layout.channel import Pin, depth, route
from pulden.layout.guard_ring import RING_WIDTH, ptap_ring
from pulden.layout.mos import GATE_PAD_LOW, gate_contact_above, mos_pins
from pulden.layout.placement import Placement, snap
from pulden.vtc import isrc

PORTS = (
    "VDD", "VSS", "VIN",
    "SW_SMP", "SW_BOT", "SW_LS", "SW_DIO", "SW_RAMP", "SW_RAMPB", "SW_CIN", "SW_CINB", "SW_PRE", "ENB",
    "PB", "SREF", "CMP_P", "CMP_N",
    "TOP", "BOT", "GATE", "DRAIN", "PRE",
)


@dataclass(frozen=True)
class BoostDevices:
    """Replica fingers on CMP_N fed from VDD through an rppd chain, whose tap PRE holds CMP_P before START."""
    finger: Nmos  # MN1's finger, a diode on CMP_N
    count: int
    chain: Rppd  # the VDD side, serpentines in series from the chain switch to PRE
    sections: int
    tap: Rppd  # PRE to CMP_N
    chain_switch: Pmos  # ENB high opens the chain
    precharge: Nmos  # CMP_P to PRE while SW_PRE is high


@dataclass(frozen=True)
class CoreDevices:
    pair: isrc.IsrcSizing
    cs: CapCmim
    decoupling: CapCmim  # on the replica, CMP_N to VSS
    mn1: Nmos
    replica: Nmos
    sample: Nmos
    bottom: Nmos
    level_shift: Nmos
    diode: Nmos
    ramp_n: Nmos
    ramp_p: Pmos
    input_n: Nmos
    input_p: Pmos
    boost: BoostDevices


def schematic(devices):
    pair = isrc.schematic(devices.pair)
    instances = (
        # The reference branch's drain feeds the replica, so both PMOS drains sit at Vota.
        Instance("ISRC", pair, ("VDD", "PB", "SREF", "CMP_N", "GATE")),
        Instance("CS", devices.cs, ("TOP", "BOT")),
        Instance("CREP", devices.decoupling, ("CMP_N", "VSS")),
        Instance("MN1", devices.mn1, ("DRAIN", "GATE", "VSS", "VSS")),
        Instance("MREP", devices.replica, ("CMP_N", "CMP_N", "VSS", "VSS")),
        Instance("MSMP", devices.sample, ("TOP", "SW_SMP", "VIN", "VSS")),
        Instance("MBOT", devices.bottom, ("BOT", "SW_BOT", "VSS", "VSS")),
        Instance("MLS", devices.level_shift, ("GATE", "SW_LS", "BOT", "VSS")),
        Instance("MDIO", devices.diode, ("DRAIN", "SW_DIO", "GATE", "VSS")),
        Instance("MRN", devices.ramp_n, ("DRAIN", "SW_RAMP", "TOP", "VSS")),
        Instance("MRP", devices.ramp_p, ("DRAIN", "SW_RAMPB", "TOP", "VDD")),
        Instance("MCN", devices.input_n, ("CMP_P", "SW_CIN", "DRAIN", "VSS")),
        Instance("MCP", devices.input_p, ("CMP_P", "SW_CINB", "DRAIN", "VDD")),
        *boost_instances(devices.boost),
    )
    return Cell("vtc_core", PORTS, instances)


def boost_instances(boost):
    # CMP_P waits at PRE, a little above CMP_N, until the comparator input switch closes.
    fingers = [Instance(f"MRB{index}", boost.finger, ("CMP_N", "CMP_N", "VSS", "VSS"))
               for index in range(1, boost.count + 1)]
    nodes = chain_nodes(boost)
    sections = [Instance(f"RCH{index}", boost.chain, (nodes[index - 1], nodes[index], "VSS"))
                for index in range(1, boost.sections + 1)]
    return (*fingers,
            Instance("MCHAIN", boost.chain_switch, ("CHAIN", "ENB", "VDD", "VDD")),
            *sections,
            Instance("RTAP", boost.tap, ("PRE", "CMP_N", "VSS")),
            Instance("MPRE", boost.precharge, ("CMP_P", "SW_PRE", "PRE", "VSS")))


def chain_nodes(boost):
    return ["CHAIN", *(f"CHAIN_{index}" for index in range(1, boost.sections)), "PRE"]


# LAYOUT

NMOS_ROW = ("MREP", "MN1", "MDIO", "MLS", "MBOT", "MSMP", "MRN", "MCN", "MPRE")
PMOS_ROW = ("MRP", "MCP", "MCHAIN")
DEVICE_GAP = 1.0  # between the actives of the switch row
RING_CLEARANCE = 1.0  # from the row and its channels to the ptap ring
WELL_GAP = 2.0  # from the ptap ring to the PMOS devices
WELL_MARGIN = 0.6  # N-well beyond the PMOS actives
BUS_PITCH = 1.0  # Metal3 columns that join the channels and the pair's exits
BUS_GAP = 1.5  # from the pair's exits and from the ring to the columns
EXIT_CLEARANCE = 1.5  # from the ring's top to the lowest exit of the pair
CAP_GAP = 3.0  # between the two MIM capacitors
TAB_REACH = 2.0  # from a plate's edge to its via
WIRE = 0.3  # Metal3 columns and tabs
BUS_NETS = ("VDD", "GATE", "CMP_N")
CHAIN_NETS = ("CHAIN", "PRE", "CMP_N")  # leave the replica chain under the capacitors
CHAIN_RISE = 2.0  # um, from the decoupling capacitor's left edge to the first rise
CHAIN_RISE_PITCH = 1.2  # um, between the rises, which pass under the decoupling capacitor
CHAIN_GAP = 1.0  # um, from the capacitors' lower edge to the chain's channel
CHAIN_CHANNEL_GAP = 0.6  # um, from the heads' contact row to the channel
RESISTOR_HEAD = 0.3  # um, contact row above a mirrored rppd's origin
RESISTOR_SPACE = 0.85  # poly space between two rppd (Sal.b, Sal.d, Sal.e)
HEAD_DRIFT = 0.4  # um, how much further out a long serpentine's far head may lie


def nmos_row(devices):
    """The switch row's NMOS, the replica's extra fingers beside it."""
    return tuple(f"MRB{index}" for index in range(1, devices.boost.count + 1)) + NMOS_ROW


def placement(devices, cell=None):
    cell = cell or schematic(devices)
    layout = Placement(cell.name)
    instances = {instance.name: instance for instance in cell.instances}

    # SWITCH ROW
    sources_drains, gates = [], []
    x = 0.0
    row = nmos_row(devices) + PMOS_ROW
    for name in row:
        if name == PMOS_ROW[0]:
            nmos_right = x - DEVICE_GAP
            x = nmos_right + RING_CLEARANCE + RING_WIDTH + WELL_GAP
            pmos_left = x
        instance = instances[name]
        device = instance.device
        layout.pcell(name, device.pcell, device.pcell_params(), x, 0.0)
        pins = mos_pins(device, x)
        sources_drains.append(Pin(instance.net("s"), pins.source_x, 0.3, "Metal1"))
        sources_drains.append(Pin(instance.net("d"), pins.drain_x, 0.3, "Metal1"))
        gate_x, gate_y = gate_contact_above(layout, pins, device)
        gates.append(Pin(instance.net("g"), gate_x, gate_y, "Metal1"))
        x += pins.length + DEVICE_GAP
    tap_x = x - DEVICE_GAP + WELL_MARGIN
    tallest = max(instances[name].device.w for name in row)
    tap_height = max(tallest, RING_WIDTH)
    layout.pcell("well_tap", "ntap1", {"w": f"{RING_WIDTH}u", "l": f"{tap_height}u"}, tap_x, 0.0)
    sources_drains.append(Pin("VDD", tap_x + RING_WIDTH / 2, 0.3, "Metal1"))
    layout.rect("NWell", pmos_left - WELL_MARGIN, -WELL_MARGIN, tap_x + RING_WIDTH + WELL_MARGIN,
                max(tallest - GATE_PAD_LOW, tap_height) + WELL_MARGIN)

    inner_left = snap(-RING_CLEARANCE)
    inner_right = snap(nmos_right + RING_CLEARANCE)
    ring_left_x = inner_left - RING_WIDTH / 2
    ring_right_x = inner_right + RING_WIDTH / 2

    # CAPACITORS AND BUS COLUMNS
    # The capacitors sit below the ring and reach the source-drain channel on Metal3 tabs.
    cs_x = inner_left - RING_WIDTH
    decoupling_x = cs_x + devices.cs.w + CAP_GAP
    tabs = {
        "TOP": cs_x + devices.cs.w * 0.25,
        "BOT": cs_x + devices.cs.w * 0.75,
        "CMP_N": decoupling_x + devices.decoupling.w * 0.25,
        "VSS": decoupling_x + devices.decoupling.w * 0.75,
    }
    bus_right = inner_left - RING_WIDTH - BUS_GAP
    columns = {net: snap(bus_right - index * BUS_PITCH) for index, net in enumerate(BUS_NETS)}

    rises = {net: snap(decoupling_x + CHAIN_RISE + index * CHAIN_RISE_PITCH) for index, net in enumerate(CHAIN_NETS)}

    lower_extend = {"VSS": (ring_left_x, max(ring_right_x, tabs["VSS"]))}
    for net, x_tab in list(tabs.items()) + list(rises.items()):
        low, high = lower_extend.get(net, (x_tab, x_tab))
        lower_extend[net] = (min(low, x_tab), max(high, x_tab))
    for net in BUS_NETS:
        low, high = lower_extend.get(net, (columns[net], columns[net]))
        lower_extend[net] = (min(low, columns[net]), high)
    upper_extend = {net: (columns[net], columns[net]) for net in ("GATE", "CMP_N")}

    # CHANNELS
    lower, lowest = route(layout, sources_drains, -1.0, lower_extend)
    upper, highest = route(layout, gates, tallest - GATE_PAD_LOW + 0.6, upper_extend, direction=1)

    # RING
    inner_bottom = snap(lowest - RING_CLEARANCE)
    inner_top = snap(highest + RING_CLEARANCE)
    outer = ptap_ring(layout, inner_left, inner_bottom, inner_right, inner_top)
    for x_ring in (ring_left_x, ring_right_x):
        layout.via("Metal1", "Metal2", x_ring, lower["VSS"][0])

    # CAPACITORS
    plate_top = outer[1] - TAB_REACH - 1.5
    for name, device, x_cap, top_net, bottom_net in (
            ("CS", devices.cs, cs_x, "TOP", "BOT"),
            ("CREP", devices.decoupling, decoupling_x, "CMP_N", "VSS")):
        y_cap = plate_top - device.l
        layout.pcell(name, device.pcell, device.pcell_params(), x_cap, y_cap)
        _top_plate_tab(layout, tabs[top_net], plate_top, lower[top_net][0])
        _bottom_plate_tab(layout, tabs[bottom_net], plate_top, lower[bottom_net][0])

    # REPLICA CHAIN
    # The chain and its tap lie below the capacitors, heads up. The rppd PCell puts a
    # long serpentine's far head up to 0.35 um further out than its first (at 69
    # bends), so Metal1 bridges as tall as that join each far head to the next first
    # head; PRE is taken at the tap's first head. A channel above the heads brings
    # CHAIN, PRE and CMP_N to Metal3 rises under the decoupling capacitor, whose lower
    # plate is VSS, and never under Cs.
    boost = devices.boost
    caps_bottom = plate_top - max(devices.cs.l, devices.decoupling.l)
    resistors = [(f"RCH{index}", boost.chain) for index in range(1, boost.sections + 1)] + [("RTAP", boost.tap)]
    placed, x_resistor = [], cs_x
    for name, device in resistors:
        pitch = device.w + device.ps
        placed.append((name, device, x_resistor, x_resistor + device.w / 2,
                       x_resistor + device.b * pitch + device.w / 2))
        x_resistor += (device.b + 1) * pitch - device.ps + RESISTOR_SPACE
    pins = [("CHAIN", placed[0][3]), ("PRE", placed[-1][3]), ("CMP_N", placed[-1][4])]
    extend = {net: (x, x) for net, x in rises.items()}
    channel_depth = depth([Pin(net, x, None, "Metal3") for net, x in pins], extend)
    heads = snap(caps_bottom - CHAIN_GAP - channel_depth - CHAIN_CHANNEL_GAP - RESISTOR_HEAD)
    chain_tracks, _ = route(layout, [Pin(net, x, heads + RESISTOR_HEAD, "Metal3") for net, x in pins],
                            heads + RESISTOR_HEAD + CHAIN_CHANNEL_GAP, extend, direction=1)
    for (name, device, x, _, last), following in zip(placed, placed[1:] + [None]):
        layout.pcell(name, "rppd", device.pcell_params(), x, heads, mirror=True)
        if following is not None:
            layout.rect("Metal1", last - 0.28, heads + 0.10, following[3] + 0.28, heads + HEAD_DRIFT + 0.50)
    chain_bottom = heads - max(device.l + isrc.section_overhang(device) for _, device in resistors)
    for net, x_rise in rises.items():
        y_low, y_high = chain_tracks[net][0], lower[net][0]
        layout.rect("Metal3", x_rise - WIRE / 2, y_low - 0.1, x_rise + WIRE / 2, y_high + 0.1)
        layout.via("Metal2", "Metal3", x_rise, y_low)
        layout.via("Metal2", "Metal3", x_rise, y_high)

    # PAIR
    pair = isrc.placement(devices.pair)
    pair_box = pair.bbox()
    exit_bottom = min(port["box"][1] for port in pair.ports.values())
    dx = bus_right - (len(BUS_NETS) - 1) * BUS_PITCH - BUS_GAP - pair_box[2]
    dy = outer[3] + EXIT_CLEARANCE - exit_bottom
    exits = layout.place(pair, dx, dy, "ISRC")
    joined = {"VDD": "VDD", "GATE": "DRAMP", "CMP_N": "DREF"}

    # BUS
    for net, x_column in columns.items():
        box = exits[joined[net]]["box"]
        y_exit = (box[1] + box[3]) / 2
        layout.rect("Metal2", box[0], box[1], x_column + 0.145, box[3])
        points = [y_exit, lower[net][0]] + ([upper[net][0]] if net in upper else [])
        layout.rect("Metal3", x_column - WIRE / 2, min(points) - 0.1, x_column + WIRE / 2, max(points) + 0.1)
        for y in points:
            layout.via("Metal2", "Metal3", x_column, y)

    # LABELS
    for net in ("VIN", "TOP", "BOT", "GATE", "DRAIN", "CMP_P", "CMP_N", "VDD", "PRE"):
        y, low, high = lower[net]
        layout.label("Metal2", net, (low + high) / 2, y)
    for net in PORTS:
        if net.startswith("SW_") or net == "ENB":
            y, low, high = upper[net]
            layout.label("Metal2", net, (low + high) / 2, y)
    for net in ("PB", "SREF"):
        box = exits[net]["box"]
        layout.label("Metal2", net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    layout.label("Metal1", "VSS", ring_right_x, (inner_bottom + inner_top) / 2)

    # PORTS
    # Whole tracks, so that the block above can pick its own place on them
    for net, (y, low, high) in list(lower.items()) + list(upper.items()):
        if net in PORTS and net not in layout.ports:
            layout.port(net, "Metal2", low, y - 0.15, high, y + 0.15)
    for net in ("PB", "SREF"):
        layout.ports[net] = dict(exits[net])
    box = exits["VDD"]["box"]
    layout.port("VDD_BUS", "Metal3", columns["VDD"] - WIRE / 2, lower["VDD"][0], columns["VDD"] + WIRE / 2,
                (box[1] + box[3]) / 2 + 0.1)
    layout.port("RING", "Metal1", ring_left_x - RING_WIDTH / 2, outer[1], ring_right_x + RING_WIDTH / 2, outer[3])

    # ORIGIN
    left = min(dx, cs_x - 0.6)
    bottom = min(dy, chain_bottom - 0.6)
    layout.shift(-left, -bottom)
    return layout


def _top_plate_tab(layout, x, plate_top, track_y):
    """TopMetal1 from the top plate over the plate's edge to a via stack, then Metal3 to the track."""
    via_y = plate_top + TAB_REACH
    layout.rect("TopMetal1", x - 0.82, plate_top - 1.5, x + 0.82, via_y + 0.82)
    layout.via("Metal3", "TopMetal1", x, via_y)
    _metal4_pad(layout, x, via_y)
    layout.rect("Metal3", x - WIRE / 2, via_y, x + WIRE / 2, track_y)
    layout.via("Metal2", "Metal3", x, track_y)


def _bottom_plate_tab(layout, x, plate_top, track_y):
    """Metal5 from the bottom plate to a via stack, then Metal3 to the track."""
    via_y = plate_top + TAB_REACH
    layout.rect("Metal5", x - WIRE, plate_top, x + WIRE, via_y + 0.2)
    layout.via("Metal3", "Metal5", x, via_y)
    _metal4_pad(layout, x, via_y)
    layout.rect("Metal3", x - WIRE / 2, via_y, x + WIRE / 2, track_y)
    layout.via("Metal2", "Metal3", x, track_y)


def _metal4_pad(layout, x, y):
    """The via stack's own Metal4 is below the minimum area (M4.d)."""
    layout.rect("Metal4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

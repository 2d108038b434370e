from dataclasses import dataclass

from pulden.layout.channel import Pin, route
from pulden.layout.guard_ring import RING_WIDTH, WELL_OVERHANG
from pulden.layout.mos import mos_pins
from pulden.layout.placement import snap

POWER = ("VDD", "VSS")

# Vertical stack of a row, from the NMOS active's bottom edge at y = 0
MIDDLE = 1.2  # NMOS active top to PMOS active bottom, the gate contacts in between
WELL_EDGE = 0.31  # NWell to either active
TAP_GAP = 0.6  # active to its tap strip
TAP_WIDTH = RING_WIDTH
CHANNEL_GAP = 0.6  # tap strip to the first track

# Horizontal rules of the columns
STUB_SPACE = 0.51  # centre to centre of two Metal3 stubs or their Metal2 landing pads
ACTIVE_SPACE = 0.3
GATE_PAD_SPACE = 0.47  # a gate stub's Metal1 pad to the next gate contact, centre to centre
POLY_HALF = 0.15
CONTACT_HALF = 0.08
CONTACT_PAD_HALF = 0.13
IMPLANT_SIDE = 0.18  # pSD beyond the PMOS active, as the PCell draws it
IMPLANT_END = 0.3


class RowError(ValueError):
    pass


@dataclass(frozen=True)
class Column:
    """An NMOS and a PMOS on one gate net, one above the other, either may be missing."""
    nmos: object = None  # Instance
    pmos: object = None

    @property
    def gate(self):
        return (self.nmos or self.pmos).net("g")

    @property
    def length(self):
        return (self.nmos or self.pmos).device.l


def pair_columns(cell):
    """Columns in the order of the cell's instances, pairing MN<tag> with MP<tag>."""
    order, pairs = [], {}
    for instance in cell.instances:
        kind, tag = instance.name[:2], instance.name[2:]
        if kind not in ("MN", "MP"):
            raise RowError(f"instance {instance.name} is no MN or MP device of a logic row")
        if tag not in pairs:
            order.append(tag)
            pairs[tag] = {}
        pairs[tag][kind] = instance
    columns = []
    for tag in order:
        nmos, pmos = pairs[tag].get("MN"), pairs[tag].get("MP")
        if nmos is not None and pmos is not None:
            if nmos.net("g") != pmos.net("g"):
                raise RowError(f"MN{tag} and MP{tag} have different gates")
            if nmos.device.l != pmos.device.l:
                raise RowError(f"MN{tag} and MP{tag} have different lengths")
        columns.append(Column(nmos, pmos))
    return columns


def _sides(instance, flipped):
    """Nets on the left and right contact of a device, the source left unless flipped."""
    if instance is None:
        return None, None
    source, drain = instance.net("s"), instance.net("d")
    return (drain, source) if flipped else (source, drain)


def _stub(net):
    return net is not None and net not in POWER


def orient(column):
    """Flips of the NMOS and PMOS so that no contact column carries two different stubbed nets.

    Returns (nmos sides, pmos sides), or None when no flip fits.
    """
    for nmos_flip in (False, True):
        for pmos_flip in (False, True):
            lower = _sides(column.nmos, nmos_flip)
            upper = _sides(column.pmos, pmos_flip)
            if all(not (_stub(a) and _stub(b) and a != b) for a, b in zip(lower, upper)):
                return lower, upper
    return None


def split(columns):
    """Columns with a fitting flip, a pair that has none split into an NMOS and a PMOS column."""
    result = []
    for column in columns:
        if column.nmos is not None and column.pmos is not None and orient(column) is None:
            result.extend((Column(column.nmos, None), Column(None, column.pmos)))
        else:
            result.append(column)
    return result


def logic_row(layout, cell, left_ports=(), right_ports=(), port_pitch=0.6):
    """Draws the cell's MN/MP devices as one row of columns over a channel of Metal2 tracks.

    From the bottom: the channel, a ptap strip (VSS), the NMOS, the gate contacts, the
    PMOS and an ntap strip (VDD) in its N-well. Every net but the supplies reaches the
    channel on a Metal3 stub. Nets in left_ports and right_ports get tracks that run
    past the row's ends, one port position each, so that a parent can drop onto them
    clear of the row's own stubs. Returns the tracks and the outline.
    """
    columns = split(pair_columns(cell))
    if not columns:
        raise RowError(f"cell {cell.name} has no devices")
    widest_n = max((c.nmos.device.w for c in columns if c.nmos), default=0.3)
    widest_p = max((c.pmos.device.w for c in columns if c.pmos), default=0.3)
    p_bottom = snap(widest_n + MIDDLE)
    y_gate = snap(widest_n + MIDDLE / 2)
    ptap_top = -TAP_GAP
    ptap_bottom = ptap_top - TAP_WIDTH
    ntap_bottom = snap(p_bottom + widest_p + TAP_GAP)
    ntap_top = ntap_bottom + TAP_WIDTH
    rails = {"VSS": ptap_top - 0.3, "VDD": ntap_bottom + 0.3}

    # COLUMNS
    pins, x, previous, placed = [], 0.0, None, []
    first_x = None
    for column in columns:
        lower, upper = orient(column)
        device = (column.nmos or column.pmos).device
        probe = mos_pins(device, 0.0)
        left_stub = _stub(lower[0]) or _stub(upper[0])
        if previous is not None:
            right_active, gate_stub = previous
            x = max(right_active + ACTIVE_SPACE,
                    gate_stub + GATE_PAD_SPACE - probe.gate_x,
                    (gate_stub + STUB_SPACE - probe.source_x) if left_stub else 0.0)
            x = snap(x + 0.0025)
        first_x = x if first_x is None else first_x
        spots = mos_pins(device, x)

        if column.nmos is not None:
            layout.pcell(column.nmos.name, device.pcell, column.nmos.device.pcell_params(), x, 0.0)
            _contacts(layout, pins, lower, spots, column.nmos.device.w / 2, rails, "VSS")
        if column.pmos is not None:
            layout.pcell(column.pmos.name, column.pmos.device.pcell, column.pmos.device.pcell_params(),
                         x, p_bottom)
            _contacts(layout, pins, upper, spots, p_bottom + column.pmos.device.w / 2, rails, "VDD")

        # GATE
        bottom = column.nmos.device.w if column.nmos else y_gate - 0.3
        top = p_bottom if column.pmos else y_gate + 0.3
        layout.rect("GatPoly", spots.gate_x - device.l / 2, bottom, spots.gate_x + device.l / 2, top)
        half = max(device.l / 2, POLY_HALF)
        layout.rect("GatPoly", spots.gate_x - half, y_gate - POLY_HALF, spots.gate_x + half, y_gate + POLY_HALF)
        layout.rect("Cont", spots.gate_x - CONTACT_HALF, y_gate - CONTACT_HALF,
                    spots.gate_x + CONTACT_HALF, y_gate + CONTACT_HALF)
        gate_stub = snap(spots.drain_x + STUB_SPACE)
        layout.rect("Metal1", spots.gate_x - CONTACT_PAD_HALF, y_gate - CONTACT_PAD_HALF,
                    gate_stub, y_gate + CONTACT_PAD_HALF)
        pins.append(Pin(column.gate, gate_stub, y_gate, "Metal3"))
        previous = (x + spots.length, gate_stub)
        placed.append((x, column))
    last_x = previous[1]

    # STRIPS
    left = snap(first_x - 1.0)
    right = snap(last_x + 1.0)
    ports = list(left_ports) + list(right_ports)
    port_x = {}
    for index, net in enumerate(left_ports):
        port_x[net] = snap(left - 0.5 - index * port_pitch)
    for index, net in enumerate(right_ports):
        port_x[net] = snap(right + 0.5 + index * port_pitch)
    if ports:
        left = min([left] + [value - 0.5 for value in port_x.values()])
        right = max([right] + [value + 0.5 for value in port_x.values()])
    length = snap(right - left)
    layout.pcell("ptap_strip", "ptap1", {"w": f"{TAP_WIDTH}u", "l": f"{length}u"}, right, ptap_bottom,
                 rotation=90)
    layout.pcell("ntap_strip", "ntap1", {"w": f"{TAP_WIDTH}u", "l": f"{length}u"}, right, ntap_bottom,
                 rotation=90)
    # The PMOS PCells' pSD lie closer than the pSD space (pSD.b), so one strip joins them.
    p_columns = [x_p for x_p, column in placed if column.pmos is not None]
    p_right = max(x_p + mos_pins(column.pmos.device, x_p).length for x_p, column in placed if column.pmos)
    layout.rect("pSD", min(p_columns) - IMPLANT_SIDE, p_bottom - IMPLANT_END, p_right + IMPLANT_SIDE,
                p_bottom + widest_p + IMPLANT_END)
    layout.rect("NWell", left - WELL_OVERHANG, p_bottom - WELL_EDGE - 0.09, right + WELL_OVERHANG,
                ntap_top + WELL_OVERHANG)

    # CHANNEL
    unknown = [net for net in ports if net not in {pin.net for pin in pins}]
    if unknown:
        raise RowError(f"ports {', '.join(unknown)} of {cell.name} reach no device")
    extend = {net: (value, value) for net, value in port_x.items()}
    tracks, lowest = route(layout, pins, snap(ptap_bottom - CHANNEL_GAP), extend)
    for net, value in port_x.items():
        y = tracks[net][0]
        layout.port(net, "Metal2", value - 0.15, y - 0.15, value + 0.15, y + 0.15)
    layout.port("VSS", "Metal1", left, ptap_bottom, right, ptap_bottom + TAP_WIDTH)
    layout.port("VDD", "Metal1", left, ntap_bottom, right, ntap_top)
    outline = (snap(left - WELL_OVERHANG), snap(lowest), snap(right + WELL_OVERHANG),
               snap(ntap_top + WELL_OVERHANG))
    return tracks, outline


def _contacts(layout, pins, sides, spots, y, rails, supply):
    """Stubs of one device's contacts: its supply on Metal1 to the strip, the rest to the channel."""
    for net, x in zip(sides, (spots.source_x, spots.drain_x)):
        if net in POWER:
            if net != supply:
                raise RowError(f"a contact on {net} where only {supply} can be reached")
            layout.rect("Metal1", x - CONTACT_PAD_HALF, y, x + CONTACT_PAD_HALF, rails[net])
        else:
            # a narrow contact column with its via pad stays under the Metal1 area (M1.d)
            layout.rect("Metal1", x - CONTACT_PAD_HALF, y - 0.2, x + CONTACT_PAD_HALF, y + 0.2)
            pins.append(Pin(net, x, y, "Metal3"))

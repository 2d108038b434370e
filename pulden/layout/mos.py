from dataclasses import dataclass

# Offsets of the kit's nmos and pmos PCells with one finger, from the origin at the
# lower left of the active: contact columns and the gate poly.
SOURCE_X = 0.15
DRAIN_FROM_GATE_END = 0.19
GATE_START = 0.34
ACTIVE_BEYOND_GATE = 0.68  # active length minus the gate length
GATE_PAD_LOW = -0.58  # the poly pad that takes the gate contact, below the active
GATE_PAD_HIGH = -0.13
GATE_CONTACT_Y = -0.38


@dataclass(frozen=True)
class MosPins:
    source_x: float
    drain_x: float
    gate_x: float
    length: float  # of the active, along x


def mos_pins(device, x):
    gate_end = x + GATE_START + device.l
    return MosPins(
        source_x=x + SOURCE_X,
        drain_x=gate_end + DRAIN_FROM_GATE_END,
        gate_x=x + GATE_START + device.l / 2,
        length=device.l + ACTIVE_BEYOND_GATE,
    )


def gate_contact_below(layout, pins, device):
    """Poly pad, contact and Metal1 below a one-finger gate; returns the contact's centre."""
    half = max(device.l / 2, 0.15)
    layout.rect("GatPoly", pins.gate_x - half, GATE_PAD_LOW, pins.gate_x + half, GATE_PAD_HIGH)
    layout.rect("Cont", pins.gate_x - 0.08, GATE_CONTACT_Y - 0.08, pins.gate_x + 0.08, GATE_CONTACT_Y + 0.08)
    layout.rect("Metal1", pins.gate_x - 0.13, GATE_CONTACT_Y - 0.13, pins.gate_x + 0.13, GATE_CONTACT_Y + 0.13)
    return pins.gate_x, GATE_CONTACT_Y


def gate_contact_above(layout, pins, device):
    """Poly pad, contact and Metal1 above a one-finger gate; returns the contact's centre."""
    half = max(device.l / 2, 0.15)
    top = device.w
    layout.rect("GatPoly", pins.gate_x - half, top - GATE_PAD_HIGH, pins.gate_x + half, top - GATE_PAD_LOW)
    y = top - GATE_CONTACT_Y
    layout.rect("Cont", pins.gate_x - 0.08, y - 0.08, pins.gate_x + 0.08, y + 0.08)
    layout.rect("Metal1", pins.gate_x - 0.13, y - 0.13, pins.gate_x + 0.13, y + 0.13)
    return pins.gate_x, y

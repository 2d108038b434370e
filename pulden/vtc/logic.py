from dataclasses import dataclass

from pulden.circuit import Cell, Instance
from pulden.devices import Nmos, Pmos
from pulden.layout.cmos import logic_row
from pulden.layout.placement import Placement

PORTS = ("VDD", "VSS", "EN", "SMP", "START", "CROSSED",
         "SW_SMP", "SW_BOT", "SW_LS", "SW_DIO", "SW_RAMP", "SW_RAMPB", "SW_PRE", "ENB", "OUT")
SWITCHES = ("SW_DIO", "SW_LS", "SW_BOT", "SW_SMP", "SW_RAMP", "SW_RAMPB", "SW_PRE", "ENB")
INPUTS = ("EN", "SMP", "START", "CROSSED", "OUT")


@dataclass(frozen=True)
class LogicDevices:
    nmos: Nmos = Nmos(w=0.3, l=0.13)
    pmos: Pmos = Pmos(w=0.6, l=0.13)
    delay_nmos: Nmos = Nmos(w=0.3, l=1.5)  # slow stages give the switches' non-overlap
    delay_pmos: Pmos = Pmos(w=0.3, l=1.5)
    margin_nmos: Nmos = Nmos(w=0.3, l=1.0)  # a few tenths of a nanosecond where less will do
    margin_pmos: Pmos = Pmos(w=0.3, l=1.0)
    driver_nmos: Nmos = Nmos(w=0.6, l=0.13)  # OUT leaves the block
    driver_pmos: Pmos = Pmos(w=1.2, l=0.13)


# GATES
# Each input of a gate is one column, an NMOS MN<tag> under a PMOS MP<tag>. Nodes
# between series devices are named STACK_*; with both devices off they carry no
# logic level, only what leakage leaves there.

def inverter(d, name, a, y, nmos=None, pmos=None):
    return [Instance(f"MN{name}", nmos or d.nmos, (y, a, "VSS", "VSS")),
            Instance(f"MP{name}", pmos or d.pmos, (y, a, "VDD", "VDD"))]


def nor(d, name, inputs, y):
    instances = []
    upper = "VDD"
    for index, a in enumerate(inputs):
        lower = y if index == len(inputs) - 1 else f"STACK_{name}_{index}"
        instances.append(Instance(f"MN{name}_{index}", d.nmos, (y, a, "VSS", "VSS")))
        instances.append(Instance(f"MP{name}_{index}", d.pmos, (lower, a, upper, "VDD")))
        upper = lower
    return instances


def and_or_invert(d, name, a, b, c, y):
    """y = not (a and b or c)."""
    stack, pull_up = f"STACK_{name}_N", f"STACK_{name}_P"
    return [Instance(f"MN{name}_A", d.nmos, (y, a, stack, "VSS")),
            Instance(f"MP{name}_A", d.pmos, (pull_up, a, "VDD", "VDD")),
            Instance(f"MN{name}_B", d.nmos, (stack, b, "VSS", "VSS")),
            Instance(f"MP{name}_B", d.pmos, (pull_up, b, "VDD", "VDD")),
            Instance(f"MN{name}_C", d.nmos, (y, c, "VSS", "VSS")),
            Instance(f"MP{name}_C", d.pmos, (y, c, pull_up, "VDD"))]


def latch(d, name, set_a, set_b, clear):
    """Q set by set_a and set_b together, cleared by clear, which wins."""
    q, qb = name, f"{name}B"
    return and_or_invert(d, qb, set_a, set_b, q, qb) + nor(d, q, (clear, qb), q)


# SCHEMATIC

def schematic(devices=LogicDevices()):
    d = devices
    instances = (
        # clear: EN low or SMP high
        *inverter(d, "ENB", "EN", "ENB"),
        *nor(d, "CLRB", ("ENB", "SMP"), "CLRB"),
        *inverter(d, "CLR", "CLRB", "CLR"),

        # track and hold: SW_BOT opens before SW_SMP, SW_LS closes after both and
        # opens before SW_BOT closes. Slow stages set each gap, because one gate
        # delay was 0.14 ns at ff 85 C.
        *inverter(d, "SMPB", "SMP", "SMPB"),
        *nor(d, "LS", ("SMP", "SMPF"), "SW_LS"),
        *nor(d, "BOT", ("SMPB", "LSX"), "SW_BOT"),
        *inverter(d, "LSD", "SW_LS", "LSD", d.margin_nmos, d.margin_pmos),
        *inverter(d, "LSX", "LSD", "LSX"),
        *inverter(d, "SMPD", "SW_BOT", "SMPD", d.delay_nmos, d.delay_pmos),
        *inverter(d, "SMP", "SMPD", "SW_SMP"),
        *inverter(d, "SMPE", "SW_SMP", "SMPE", d.delay_nmos, d.delay_pmos),
        *inverter(d, "SMPF", "SMPE", "SMPF"),

        # arming on the START edge: READY once START was low after the clear
        *inverter(d, "STARTB", "START", "STARTB"),
        *latch(d, "READY", "STARTB", "CLRB", "CLR"),
        *latch(d, "ARM", "START", "READY", "CLR"),
        *latch(d, "DONE", "ARM", "CROSSED", "CLR"),
        *inverter(d, "OUTB", "DONE", "OUTB"),
        *inverter(d, "OUT", "OUTB", "OUT", d.driver_nmos, d.driver_pmos),

        # ramp: SW_DIO and SW_PRE open before SW_RAMP closes, and close after it opens
        # SW_DIO waits for SW_RAMPB, so that the PMOS half of the ramp switch is off too.
        # SW_PRE, the core's precharge of CMP_P, follows SW_DIO by two fast
        # gates and SW_RAMP by a slow one.
        *nor(d, "RAMP", ("ARMB", "DONE"), "RAMP"),
        *inverter(d, "RAMPB", "RAMP", "RAMPB"),
        *nor(d, "DIO", ("RAMP", "RAMPX"), "SW_DIO"),
        *inverter(d, "HOLDB", "SW_DIO", "HOLDB"),
        *inverter(d, "PRE", "HOLDB", "SW_PRE"),
        *inverter(d, "HOLD", "HOLDB", "HOLD", d.delay_nmos, d.delay_pmos),
        *nor(d, "RSW", ("RAMPB", "HOLD"), "SW_RAMP"),
        *inverter(d, "RSWB", "SW_RAMP", "SW_RAMPB"),
        *inverter(d, "RAMPX", "SW_RAMPB", "RAMPX", d.margin_nmos, d.margin_pmos),
    )
    return Cell("vtc_logic", PORTS, instances)


# LAYOUT

def placement(devices=LogicDevices(), cell=None):
    cell = cell or schematic(devices)
    layout = Placement(cell.name)
    tracks, outline = logic_row(layout, cell, left_ports=SWITCHES, right_ports=INPUTS)
    for net, (y, low, high) in tracks.items():
        layout.label("Metal2", net, (low + high) / 2, y)
    layout.label("Metal1", "VSS", outline[0] + 1.0, layout.ports["VSS"]["box"][1] + 0.5)
    layout.label("Metal1", "VDD", outline[0] + 1.0, layout.ports["VDD"]["box"][1] + 0.5)
    layout.shift(-outline[0], -outline[1])
    return layout


def inner_nets(cell):
    """Nets of the cell that are no ports; the layout labels them for the benches."""
    return tuple(net for net in cell.nets if net not in cell.ports)

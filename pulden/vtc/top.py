from pulden.circuit import Cell, Instance, flatten
from pulden.layout.placement import Placement, snap
from pulden.vtc import cmp, core, logic, ref

PORTS = ("VDD", "VSS", "VIN", "EN", "SMP", "START", "OUT")

# The comparator input switch shares the ramp switch's phases.
CORE_NETS = {**{net: net for net in core.PORTS}, "SW_CIN": "SW_RAMP", "SW_CINB": "SW_RAMPB"}
PROBES = ("TOP", "BOT", "GATE", "DRAIN", "CMP_P", "CMP_N", "PB", "SREF", "CROSSED") + logic.SWITCHES


# SCHEMATIC

def schematic(core_cell, ref_cell, cmp_cell, logic_cell):
    """One flat subcircuit; the core keeps its names, the other cells' inner nets and devices get a prefix."""
    parts = (
        (core_cell, "", CORE_NETS),
        (ref_cell, "REF", {net: net for net in ref.PORTS}),
        (cmp_cell, "CMP", {net: net for net in cmp.PORTS}),
        (logic_cell, "LOGIC", {net: net for net in logic.PORTS}),
    )
    instances = []
    for cell, prefix, nets in parts:
        for instance in flatten(cell).instances:
            mapped = tuple(nets.get(net, f"{prefix}_{net}" if prefix else net) for net in instance.nets)
            name = f"{prefix}_{instance.name}" if prefix else instance.name
            instances.append(Instance(name, instance.device, mapped))
    return Cell("vtc", PORTS, tuple(instances))


# ROUTING

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
WIRE = 0.3
PAD = (0.3, 0.5)  # a via stack's pad on a layer it only passes, above the minimum area


class RouteError(ValueError):
    pass


def stack(layout, x, y, bottom, top):
    """Via stack from bottom to top metal, with a pad on every layer in between."""
    low, high = sorted((METALS.index(bottom), METALS.index(top)))
    layout.via(METALS[low], METALS[high], x, y)
    for layer in METALS[low + 1:high]:
        layout.rect(layer, x - PAD[0] / 2, y - PAD[1] / 2, x + PAD[0] / 2, y + PAD[1] / 2)


def wire(layout, layer, points):
    """Manhattan path through points, WIRE wide, reaching half a width past its ends."""
    half = WIRE / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise RouteError(f"{layer} segment from ({x1}, {y1}) to ({x2}, {y2}) is not straight")
        layout.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def occupied(layout, layer):
    """Boxes on one metal: rectangles, via pads and PCell-free areas are not known here."""
    boxes = [item["box"] for item in layout.rects if item["layer"] == layer]
    index = METALS.index(layer)
    for item in layout.vias:
        if METALS.index(item["bottom"]) <= index <= METALS.index(item["top"]):
            half_x = 0.145 + 0.2 * (item["columns"] - 1)
            half_y = 0.105 + 0.2 * (item["rows"] - 1)
            boxes.append([item["x"] - half_x, item["y"] - half_y, item["x"] + half_x, item["y"] + half_y])
    return boxes


def clear_x(layout, y, low, high, layers, margin=0.5, step=0.05, prefer="low"):
    """An x between low and high where no box of the layers comes within margin of (x, y)."""
    boxes = [box for layer in layers for box in occupied(layout, layer)]
    count = int(round((high - low) / step))
    order = range(count + 1) if prefer == "low" else range(count, -1, -1)
    for index in order:
        x = snap(low + index * step)
        if all(box[2] < x - margin or box[0] > x + margin or box[3] < y - margin or box[1] > y + margin
               for box in boxes):
            return x
    raise RouteError(f"no clear place on {', '.join(layers)} at y = {y:g} between x = {low:g} and {high:g}")


def centre(box):
    return snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)


# LAYOUT

CELL_GAP = 2.0  # between the outlines of placed cells
BRIDGE_GAP = 0.75  # from the core's ring to the first bridge track, centre
TRACK_PITCH = 0.6
LOGIC_GAP = 0.6
INPUT_SPACE = 2.4  # between the comparator's two input lines


def placement(core_layout, core_size, ref_layout, ref_size, cmp_layout, cmp_size, logic_layout, logic_size):
    """The block from its cells' placements, each with the size of its GDS outline (width, height).

    The core sits at the origin, the logic above the core's switch row, and the
    reference over the comparator to the right, both flipped so that their ports
    face the core.
    """
    layout = Placement("vtc")
    core_ports = layout.place(core_layout, 0.0, 0.0, "CORE")
    ring_top = core_ports["RING"]["box"][3]

    # BRIDGE
    # The logic's switch outputs leave its channel at its left end, and one Metal2
    # track each carries them over to the core's switch tracks.
    bridge = {net: snap(ring_top + BRIDGE_GAP + index * TRACK_PITCH) for index, net in enumerate(logic.SWITCHES)}
    logic_y = snap(max(bridge.values()) + WIRE / 2 + LOGIC_GAP)
    logic_x = snap(max(box["box"][2] for net, box in core_ports.items() if net in ("PB", "SREF")) + 4.3)
    logic_ports = layout.place(logic_layout, logic_x, logic_y, "LOGIC")
    targets = {net: [net] for net in logic.SWITCHES}
    targets["SW_RAMP"].append("SW_CIN")
    targets["SW_RAMPB"].append("SW_CINB")
    for net, y_bridge in bridge.items():
        x_port, y_port = centre(logic_ports[net]["box"])
        xs = [centre(core_ports[target]["box"])[0] for target in targets[net]]
        wire(layout, "Metal2", [(x_port, y_bridge), (max(xs), y_bridge)])
        wire(layout, "Metal3", [(x_port, y_port), (x_port, y_bridge)])
        stack(layout, x_port, y_port, "Metal2", "Metal3")
        stack(layout, x_port, y_bridge, "Metal2", "Metal3")
        for target, x in zip(targets[net], xs):
            y_core = centre(core_ports[target]["box"])[1]
            wire(layout, "Metal3", [(x, y_bridge), (x, y_core)])
            stack(layout, x, y_bridge, "Metal2", "Metal3")
            stack(layout, x, y_core, "Metal2", "Metal3")

    # RIGHT COLUMN
    top = snap(logic_y + logic_size[1])
    right_x = snap(max(core_size[0], logic_x + logic_size[0]) + CELL_GAP)
    ref_x = snap(right_x + ref_size[0])
    ref_y = snap(top - ref_size[1])
    ref_ports = layout.place(ref_layout, ref_x, ref_y, "REF", mirror=True)
    # The comparator is the wider cell, and under the reference it may reach back
    # under the logic, so the two share their right edge.
    cmp_x = ref_x
    if cmp_x - cmp_size[0] < core_size[0] + 8.0:
        raise RouteError("the comparator leaves no room for the columns beside the core")
    cmp_ports = layout.place(cmp_layout, cmp_x, 0.0, "CMP", mirror=True)
    if cmp_size[1] + CELL_GAP > ref_y:
        raise RouteError(f"the comparator ({cmp_size[1]:g} um) and the reference do not fit under each other")

    # GAP COLUMNS
    # Metal5 runs up and down beside the core, Metal4 across.
    # VSS also rises into the logic's ptap strip, at a place clear of the logic's stubs.
    gap_low = snap(core_size[0] + 1.0)
    # CMP_P and CMP_N keep the supplies between them, because CMP_P steps at START
    # and any coupling onto the replica node CMP_N shifts the crossing.
    x_last = min(centre(logic_ports[net]["box"])[0] for net in logic.INPUTS) - INPUT_SPACE - 1.0
    x_vss = clear_x(layout, centre(logic_ports["VSS"]["box"])[1], snap(gap_low + INPUT_SPACE / 2),
                    snap(x_last), ("Metal2", "Metal3", "Metal4"), margin=0.45)
    columns = {"CMP_N": gap_low, "VSS": x_vss, "VDD": snap(x_vss + INPUT_SPACE / 2),
               "CMP_P": snap(x_vss + INPUT_SPACE)}

    # REFERENCE LINES
    # SREF and PB rise beside the pair's exits and run over the logic's ntap strip.
    pb_exit, sref_exit = centre(core_ports["PB"]["box"]), centre(core_ports["SREF"]["box"])
    rail = logic_ports["VDD"]["box"]
    pb_y, sref_y = snap(rail[1] + 0.2), snap(rail[3] - 0.2)
    pb_x = snap(pb_exit[0] + 0.6)
    ref_pb, ref_sref = centre(ref_ports["PB"]["box"]), centre(ref_ports["SREF"]["box"])
    pb_column = snap(right_x - 1.0)
    stack(layout, sref_exit[0], sref_exit[1], "Metal2", "Metal4")
    wire(layout, "Metal4", [sref_exit, (sref_exit[0], sref_y), (ref_sref[0], sref_y), ref_sref])
    stack(layout, ref_sref[0], ref_sref[1], "Metal2", "Metal4")
    wire(layout, "Metal2", [pb_exit, (pb_x, pb_exit[1])])
    stack(layout, pb_x, pb_exit[1], "Metal2", "Metal4")
    wire(layout, "Metal4", [(pb_x, pb_exit[1]), (pb_x, pb_y), (pb_column, pb_y)])
    stack(layout, pb_column, pb_y, "Metal4", "Metal5")
    wire(layout, "Metal5", [(pb_column, pb_y), (pb_column, ref_pb[1])])
    stack(layout, pb_column, ref_pb[1], "Metal4", "Metal5")
    wire(layout, "Metal4", [(pb_column, ref_pb[1]), ref_pb])
    stack(layout, ref_pb[0], ref_pb[1], "Metal2", "Metal4")

    # COMPARATOR INPUTS
    # Each leaves its core track upwards on Metal4, clear of the lower channel's tabs,
    # crosses to its column and reaches the comparator's input track, CMP_P from the
    # side along its own height and CMP_N from above, so that the two never run side by side.
    # CMP_N turns across below CMP_P's turn, so CMP_P must rise to the left of CMP_N.
    y_switches = centre(core_ports["SW_DIO"]["box"])[1]
    x_right = None
    for net, y_across in (("CMP_N", snap(y_switches - 5.0)), ("CMP_P", snap(y_switches - 5.0 + INPUT_SPACE))):
        box = core_ports[net]["box"]
        y_track = centre(box)[1]
        high = box[2] - 0.5 if x_right is None else min(box[2] - 0.5, x_right - INPUT_SPACE)
        x_take = clear_x(layout, y_track, box[0] + 0.5, high, ("Metal3", "Metal4"), prefer="high")
        x_right = x_take
        stack(layout, x_take, y_track, "Metal2", "Metal4")
        wire(layout, "Metal4", [(x_take, y_track), (x_take, y_across), (columns[net], y_across)])
        stack(layout, columns[net], y_across, "Metal4", "Metal5")
    _drop_on_track(layout, cmp_ports["CMP_P"]["box"], columns["CMP_P"], snap(y_switches - 5.0 + INPUT_SPACE))
    box = cmp_ports["CMP_N"]["box"]
    y_above = snap(cmp_size[1] + 1.0)
    x_take = clear_x(layout, centre(box)[1], box[0] + 0.5, box[2] - 0.5, ("Metal3", "Metal4"), prefer="high")
    wire(layout, "Metal5", [(columns["CMP_N"], snap(y_switches - 5.0)), (columns["CMP_N"], y_above)])
    stack(layout, columns["CMP_N"], y_above, "Metal4", "Metal5")
    wire(layout, "Metal4", [(columns["CMP_N"], y_above), (x_take, y_above), (x_take, centre(box)[1])])
    stack(layout, x_take, centre(box)[1], "Metal2", "Metal4")

    # LOGIC PINS
    # EN, SMP, START and OUT rise to the top edge on Metal5; EN and CROSSED also run
    # down beside the comparator.
    pins = {}
    for net in ("EN", "SMP", "START", "OUT", "CROSSED"):
        x_port, y_port = centre(logic_ports[net]["box"])
        stack(layout, x_port, y_port, "Metal2", "Metal5")
        if net != "CROSSED":
            wire(layout, "Metal5", [(x_port, y_port), (x_port, top - WIRE / 2)])
            pins[net] = ("Metal5", x_port, top - 0.5)
    for net in ("EN", "CROSSED"):
        x_port, y_port = centre(logic_ports[net]["box"])
        _drop_on_track(layout, cmp_ports[net]["box"], x_port, y_port)
    x_en, _ = centre(logic_ports["EN"]["box"])
    ref_en = centre(ref_ports["EN"]["box"])
    stack(layout, x_en, ref_en[1], "Metal4", "Metal5")
    wire(layout, "Metal4", [(x_en, ref_en[1]), ref_en])
    stack(layout, ref_en[0], ref_en[1], "Metal2", "Metal4")

    # INPUT
    # VIN leaves the lower channel downwards, passes above the capacitors and runs
    # down between the pair and Cs to the bottom edge.
    vin = centre(core_ports["VIN"]["box"])
    y_above_caps = snap(core_ports["BOT"]["box"][1] - 1.5)
    x_down = snap(core_ports["PB"]["box"][2] + 2.1)
    stack(layout, vin[0], vin[1], "Metal2", "Metal4")
    wire(layout, "Metal4", [vin, (vin[0], y_above_caps), (x_down, y_above_caps), (x_down, WIRE / 2)])
    pins["VIN"] = ("Metal4", x_down, 0.5)

    # SUPPLIES
    # Two Metal5 columns carry VSS and VDD from the bottom edge. The logic's ntap strip
    # lies under SREF and PB, so it takes VDD from the core's VDD bus beside it instead.
    strip = centre(logic_ports["VSS"]["box"])[1]
    for net in ("VSS", "VDD"):
        box = core_ports[net]["box"]
        y_track = centre(box)[1]
        x_take = clear_x(layout, y_track, box[0] + 0.5, box[2] - 0.5, ("Metal3", "Metal4"), prefer="high")
        stack(layout, x_take, y_track, "Metal2", "Metal4")
        wire(layout, "Metal4", [(x_take, y_track), (columns[net], y_track)])
        stack(layout, columns[net], y_track, "Metal4", "Metal5")
        pins[net] = ("Metal5", columns[net], 0.5)
    wire(layout, "Metal5", [(columns["VSS"], WIRE / 2), (columns["VSS"], strip)])
    stack(layout, columns["VSS"], strip, "Metal1", "Metal5")
    ref_vdd = centre(ref_ports["VDD"]["box"])
    wire(layout, "Metal5", [(columns["VDD"], WIRE / 2), (columns["VDD"], ref_vdd[1])])
    bus = core_ports["VDD_BUS"]["box"]
    x_bus = centre(bus)[0]
    y_strip = centre(logic_ports["VDD"]["box"])[1]
    x_strip = snap(logic_ports["VDD"]["box"][0] + 0.4)
    wire(layout, "Metal3", [(x_bus, bus[3] - WIRE / 2), (x_bus, y_strip), (x_strip, y_strip)])
    stack(layout, x_strip, y_strip, "Metal1", "Metal3")
    stack(layout, columns["VDD"], ref_vdd[1], "Metal4", "Metal5")
    wire(layout, "Metal4", [(columns["VDD"], ref_vdd[1]), ref_vdd])
    stack(layout, ref_vdd[0], ref_vdd[1], "Metal2", "Metal4")
    ring = ref_ports["RING"]["box"]
    y_ring = snap(ring[1] + 0.5)
    x_ring = clear_x(layout, y_ring, ring[0] + 1.0, ring[2] - 1.0, ("Metal2", "Metal3", "Metal4"))
    stack(layout, columns["VSS"], y_ring, "Metal4", "Metal5")
    wire(layout, "Metal4", [(columns["VSS"], y_ring), (x_ring, y_ring)])
    stack(layout, x_ring, y_ring, "Metal1", "Metal4")
    y_low = snap(centre(cmp_ports["VDD"]["box"])[1] - 1.0)
    for net, y_across in (("VDD", None), ("VSS", y_low)):
        box = cmp_ports[net]["box"]
        y_track = centre(box)[1]
        x_take = clear_x(layout, y_track, box[0] + 0.5, box[2] - 0.5, ("Metal3", "Metal4"))
        y_across = y_track if y_across is None else y_across
        stack(layout, columns[net], y_across, "Metal4", "Metal5")
        wire(layout, "Metal4", [(columns[net], y_across), (x_take, y_across), (x_take, y_track)])
        stack(layout, x_take, y_track, "Metal2", "Metal4")

    # LABELS
    # Every net that a bench probes, with the flat schematic's names
    core_names = {net: net for net in core.PORTS if net not in ("VDD", "VSS", "VIN", "SW_CIN", "SW_CINB")}
    _copy_labels(layout, core_layout, 0.0, 0.0, False, core_names)
    _copy_labels(layout, ref_layout, ref_x, ref_y, True, {"TAP": "REF_TAP"})
    cmp_inner = {label["text"] for label in cmp_layout.labels} - set(cmp.PORTS)
    _copy_labels(layout, cmp_layout, cmp_x, 0.0, True,
                 {"CROSSED": "CROSSED", **{net: f"CMP_{net}" for net in cmp_inner}})
    logic_inner = {label["text"] for label in logic_layout.labels} - set(logic.PORTS)
    _copy_labels(layout, logic_layout, logic_x, logic_y, False, {net: f"LOGIC_{net}" for net in logic_inner})
    for net, (layer, x, y) in pins.items():
        layout.label(layer, net, x, y)

    return layout, {"top": top, "right": ref_x, "pins": pins,
                    "core": core_ports, "logic": logic_ports, "ref": ref_ports, "cmp": cmp_ports}


def _copy_labels(layout, child, dx, dy, mirror, names):
    sign = -1 if mirror else 1
    for label in child.labels:
        if label["text"] in names:
            layout.label(label["layer"], names[label["text"]], sign * label["x"] + dx, label["y"] + dy)


def _drop_on_track(layout, box, x_column, y_from):
    """Metal5 down the column to the track's height, Metal4 across onto the track."""
    y_track = centre(box)[1]
    x_take = clear_x(layout, y_track, box[0] + 0.5, box[2] - 0.5, ("Metal3", "Metal4"))
    stack(layout, x_column, y_from, "Metal4", "Metal5")
    wire(layout, "Metal5", [(x_column, y_from), (x_column, y_track)])
    stack(layout, x_column, y_track, "Metal4", "Metal5")
    wire(layout, "Metal4", [(x_column, y_track), (x_take, y_track)])
    stack(layout, x_take, y_track, "Metal2", "Metal4")

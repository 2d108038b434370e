from dataclasses import dataclass, field

GRID = 0.005

DRAWN = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "NWell": (31, 0),
    "pSD": (14, 0),
}
PIN_LAYERS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2),
              "Metal5": (67, 2), "TopMetal1": (126, 2)}

# via_stack cut plus enclosure, as the kit's via PCell draws one cut
VIA_PAD = {"Metal1": (0.29, 0.21), "Metal2": (0.29, 0.20), "Metal3": (0.29, 0.20)}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


@dataclass
class Placement:
    cell: str
    pcells: list = field(default_factory=list)
    rects: list = field(default_factory=list)
    vias: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    ports: dict = field(default_factory=dict)  # net: {"layer", "box"}, where a parent connects

    def pcell(self, name, device_or_pcell, params, x, y, rotation=0, mirror=False):
        self.pcells.append({
            "name": name,
            "pcell": device_or_pcell,
            "params": params,
            "x": snap(x),
            "y": snap(y),
            "rotation": rotation,
            "mirror": mirror,
        })

    def rect(self, layer, x1, y1, x2, y2):
        if layer not in DRAWN:
            raise ValueError(f"unknown layer {layer}")
        box = [snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))]
        if box[0] == box[2] or box[1] == box[3]:
            raise ValueError(f"empty {layer} rectangle {box}")
        self.rects.append({"layer": layer, "box": box})

    def via(self, bottom, top, x, y, columns=1, rows=1):
        self.vias.append({
            "bottom": bottom, "top": top, "x": snap(x), "y": snap(y),
            "columns": columns, "rows": rows,
        })

    def label(self, layer, text, x, y, size=0.2):
        if layer not in PIN_LAYERS:
            raise ValueError(f"labels go on metal, not {layer}")
        half = size / 2
        self.labels.append({
            "layer": layer, "text": text, "x": snap(x), "y": snap(y),
            "box": [snap(x - half), snap(y - half), snap(x + half), snap(y + half)],
        })

    def port(self, net, layer, x1, y1, x2, y2):
        self.ports[net] = {"layer": layer, "box": [snap(min(x1, x2)), snap(min(y1, y2)),
                                                   snap(max(x1, x2)), snap(max(y1, y2))]}

    def shift(self, dx, dy):
        for item in self.pcells + self.vias + self.labels:
            item["x"] = snap(item["x"] + dx)
            item["y"] = snap(item["y"] + dy)
        for item in self.rects + self.labels + list(self.ports.values()):
            x1, y1, x2, y2 = item["box"]
            item["box"] = [snap(x1 + dx), snap(y1 + dy), snap(x2 + dx), snap(y2 + dy)]

    def place(self, child, dx, dy, prefix, mirror=False):
        """Copies a child placement, moved by (dx, dy), without its labels; returns its ports moved.

        With mirror, the child is flipped about its y axis first (x becomes -x).
        """
        sign = -1 if mirror else 1

        def box(item):
            x1, y1, x2, y2 = item["box"]
            x1, x2 = sorted((sign * x1, sign * x2))
            return x1 + dx, y1 + dy, x2 + dx, y2 + dy

        for item in child.pcells:
            rotation, flipped = item["rotation"], item["mirror"]
            if mirror:
                # a flip about the y axis is a rotation by 180 degrees after KLayout's mirror at x
                rotation, flipped = (180 - rotation) % 360, not flipped
            self.pcell(f"{prefix}_{item['name']}", item["pcell"], item["params"], sign * item["x"] + dx,
                       item["y"] + dy, rotation, flipped)
        for item in child.rects:
            self.rect(item["layer"], *box(item))
        for item in child.vias:
            self.via(item["bottom"], item["top"], sign * item["x"] + dx, item["y"] + dy,
                     item["columns"], item["rows"])
        ports = {}
        for net, item in child.ports.items():
            ports[net] = {"layer": item["layer"], "box": [snap(value) for value in box(item)]}
        return ports

    def bbox(self, layers=None):
        boxes = [item["box"] for item in self.rects if layers is None or item["layer"] in layers]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))

    def to_dict(self):
        return {
            "cell": self.cell,
            "layers": DRAWN,
            "pin_layers": PIN_LAYERS,
            "pcells": self.pcells,
            "rects": self.rects,
            "vias": self.vias,
            "labels": self.labels,
        }

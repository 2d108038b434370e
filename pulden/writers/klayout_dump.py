import json
import os
import sys

import pya

METALS = (
    ("Metal1", 8),
    ("Metal2", 10),
    ("Metal3", 30),
    ("Metal4", 50),
    ("Metal5", 67),
    ("TopMetal1", 126),
    ("TopMetal2", 134),
)
DRAWING = 0
PIN = 2
TEXT = 25


def fail(message):
    sys.stderr.write(f"klayout_dump: {message}\n")
    sys.stderr.flush()
    sys.exit(1)


def argument(name):
    value = globals().get(name)
    if not value:
        fail(f"missing argument -rd {name}=...")
    return str(value)


def layer_indices(layout, number, datatypes):
    indices = []
    for datatype in datatypes:
        index = layout.find_layer(number, datatype)
        if index is not None:
            indices.append(index)
    return indices


def micron(value, dbu):
    return round(value * dbu, 9)


def shape_entry(polygon, dbu):
    boxes = []
    polygons = []
    for piece in polygon.decompose_convex(pya.Polygon.PO_horizontal):
        if piece.is_box():
            box = piece.bbox()
            boxes.append([micron(box.left, dbu), micron(box.bottom, dbu),
                          micron(box.right, dbu), micron(box.top, dbu)])
        else:
            polygons.append([[micron(point.x, dbu), micron(point.y, dbu)]
                             for point in piece.each_point()])
    return {"boxes": boxes, "polygons": polygons}


def dump(gds_path, cell_name, out_path):
    if not os.path.isfile(gds_path):
        fail(f"GDS {gds_path} not found")

    layout = pya.Layout()
    try:
        layout.read(gds_path)
    except Exception as error:
        fail(f"cannot read {gds_path}: {error}")

    top = layout.cell(cell_name)
    if top is None:
        fail(f"cell {cell_name} not found in {gds_path}")
    box = top.bbox()
    if box.empty():
        fail(f"cell {cell_name} in {gds_path} is empty")
    dbu = layout.dbu

    # MERGED METAL
    shapes = {}
    polygons_by_layer = {}
    for name, number in METALS:
        region = pya.Region()
        for index in layer_indices(layout, number, (DRAWING, PIN)):
            region += pya.Region(top.begin_shapes_rec(index))
        merged = list(region.merged().each())
        polygons_by_layer[name] = merged
        if merged:
            shapes[name] = [shape_entry(polygon, dbu) for polygon in merged]

    # TOP CELL LABELS
    # Subcell labels are skipped because the kit PCells carry labels of their own.
    labels = []
    for name, number in METALS:
        for index in layer_indices(layout, number, (PIN, TEXT)):
            for shape in top.shapes(index).each():
                if not shape.is_text():
                    continue
                text = shape.text
                point = pya.Point(text.x, text.y)
                on_shape = None
                for position, polygon in enumerate(polygons_by_layer[name]):
                    if polygon.inside(point):
                        on_shape = position
                        break
                labels.append({
                    "text": text.string,
                    "layer": name,
                    "x": micron(text.x, dbu),
                    "y": micron(text.y, dbu),
                    "shape": on_shape,
                })

    result = {
        "cell": cell_name,
        "dbu": dbu,
        "bbox": [micron(box.left, dbu), micron(box.bottom, dbu),
                 micron(box.right, dbu), micron(box.top, dbu)],
        "labels": labels,
        "shapes": shapes,
    }
    try:
        with open(out_path, "w") as stream:
            json.dump(result, stream)
    except OSError as error:
        fail(f"cannot write {out_path}: {error}")


try:
    dump(argument("gds"), argument("cell"), argument("out"))
except SystemExit:
    raise
except Exception as error:
    fail(f"{type(error).__name__}: {error}")

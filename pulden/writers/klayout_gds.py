import json
import sys

import pya


def fail(message):
    sys.stderr.write(f"klayout_gds: {message}\n")
    sys.exit(1)


def pcell_variant(layout, library, name, params):
    cell = layout.create_cell(name, library.name(), params)
    if cell is None:
        fail(f"the kit library has no PCell {name}")
    if cell.bbox().empty():
        fail(f"PCell {name} {params} drew nothing")
    return cell


def build(spec, gds_path):
    library = pya.Library.library_by_name("SG13_dev", "sg13g2")
    if library is None:
        fail("library SG13_dev not found; KLAYOUT_PATH must name the kit's klayout folder")

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell(spec["cell"])

    # PCELLS
    for item in spec["pcells"]:
        cell = pcell_variant(layout, library, item["pcell"], item["params"])
        trans = pya.DCplxTrans(1.0, item["rotation"], item["mirror"], item["x"], item["y"])
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    # VIAS
    for item in spec["vias"]:
        params = {
            "b_layer": item["bottom"], "t_layer": item["top"],
            "vn_columns": item["columns"], "vn_rows": item["rows"],
        }
        cell = pcell_variant(layout, library, "via_stack", params)
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(item["x"], item["y"])))

    # WIRES
    for item in spec["rects"]:
        if item["layer"] not in spec["layers"]:
            fail(f"unknown layer {item['layer']}")
        index = layout.layer(*spec["layers"][item["layer"]])
        top.shapes(index).insert(pya.DBox(*item["box"]))

    # LABELS
    for item in spec["labels"]:
        if item["layer"] not in spec["pin_layers"]:
            fail(f"no pin layer for {item['layer']}")
        index = layout.layer(*spec["pin_layers"][item["layer"]])
        top.shapes(index).insert(pya.DBox(*item["box"]))
        top.shapes(index).insert(pya.DText(item["text"], pya.DTrans(item["x"], item["y"])))

    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(gds_path, options)


try:
    with open(placement) as stream:  # noqa: F821, given with -rd
        build(json.load(stream), gds)  # noqa: F821, given with -rd
except SystemExit:
    raise
except Exception as error:
    fail(f"{type(error).__name__}: {error}")

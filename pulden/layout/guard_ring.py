from pulden.layout.placement import snap

RING_WIDTH = 1.0  # at least 1 um, so that the PCell's buried layer meets NBL.a
WELL_OVERHANG = 0.24  # NWell beyond the tap, as the ntap1 PCell draws it


def ntap_ring(placement, x1, y1, x2, y2, name="ring"):
    """Closed ntap ring around the box (x1, y1, x2, y2); returns its outer box."""
    width = RING_WIDTH
    outer = (snap(x1 - width), snap(y1 - width), snap(x2 + width), snap(y2 + width))
    length = snap(outer[2] - outer[0])
    height = snap(y2 - y1)

    # SIDES
    # The horizontal pieces run the full width and the vertical ones fit between them,
    # so that no two pieces overlap and their contacts keep their spacing.
    for suffix, y in (("bottom", outer[1]), ("top", y2)):
        params = {"w": f"{width}u", "l": f"{length}u"}
        placement.pcell(f"{name}_{suffix}", "ntap1", params, outer[0] + length, y, rotation=90)
    for suffix, x in (("left", outer[0]), ("right", x2)):
        params = {"w": f"{width}u", "l": f"{height}u"}
        placement.pcell(f"{name}_{suffix}", "ntap1", params, x, y1)

    # CORNER STRAPS
    for x in (outer[0], x2):
        for y in (y1, y2):
            placement.rect("Metal1", x + 0.08, y - 0.3, x + width - 0.08, y + 0.3)

    placement.rect("NWell", outer[0] - WELL_OVERHANG, outer[1] - WELL_OVERHANG,
                   outer[2] + WELL_OVERHANG, outer[3] + WELL_OVERHANG)
    return outer

"""Block LEF written from a cell's GDS.

Pins come from the text labels on the metal text datatype in the top cell.
Each label claims the merged drawing metal it sits on, and the rest of the
metal of the flattened cell becomes OBS. Shapes are written as sorted
rectangles, so the same GDS always gives the same bytes.
"""

from pathlib import Path

import klayout.db as kdb

from . import Error

METALS = [
    ("Metal1", 8),
    ("Metal2", 10),
    ("Metal3", 30),
    ("Metal4", 50),
    ("Metal5", 67),
    ("TopMetal1", 126),
    ("TopMetal2", 134),
]
DRAWING = 0
TEXT = 25
BOUNDARY = (189, 4)

OUTPUTS = {"Y", "Y_N", "Q", "Q_N"}
BIAS = {"VCS", "VBB"}
BIAS_MAKERS = {"bias_vcs": {"VCS"}, "bias_vbb": {"VBB"}, "abut_array": {"VCS"}}


def microns(value, dbu):
    nanometres = value * dbu * 1000.0
    whole = round(nanometres)
    if abs(nanometres - whole) > 1e-6:
        raise Error(f"coordinate {value * dbu:.6f} um is off the 1 nm grid")
    sign = "-" if whole < 0 else ""
    whole = abs(whole)
    return f"{sign}{whole // 1000}.{whole % 1000:03d}"


def where(point, dbu):
    return f"({microns(point.x, dbu)}, {microns(point.y, dbu)})"


def rectangles(polygon):
    # Slabs with the same x span in consecutive bands are joined, so a
    # plain box stays one rectangle.
    verticals = []
    for edge in polygon.each_edge():
        if edge.p1.x == edge.p2.x and edge.p1.y != edge.p2.y:
            verticals.append((edge.p1.x, min(edge.p1.y, edge.p2.y), max(edge.p1.y, edge.p2.y)))
    heights = sorted({y for _, low, high in verticals for y in (low, high)})

    found = []
    running = {}
    for bottom, top in zip(heights, heights[1:]):
        xs = sorted(x for x, low, high in verticals if low <= bottom and high >= top)
        if len(xs) % 2:
            raise Error("polygon with an odd crossing count, cannot cut it into rectangles")

        spans = []
        for left, right in zip(xs[0::2], xs[1::2]):
            if spans and spans[-1][1] == left:
                spans[-1] = (spans[-1][0], right)
            else:
                spans.append((left, right))

        for span in list(running):
            if span not in spans:
                found.append((span[0], running.pop(span), span[1], bottom))
        for span in spans:
            running.setdefault(span, bottom)

    for span, bottom in running.items():
        found.append((span[0], bottom, span[1], heights[-1]))
    return found


def read_layout(gds):
    gds = Path(gds)
    if not gds.is_file():
        raise Error(f"no GDS at {gds}")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        first = str(error).strip().splitlines()[0] if str(error).strip() else "unreadable"
        raise Error(f"cannot read {gds}: {first}") from None
    return layout


def top_cell(layout, gds, cell):
    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = ", ".join(sorted(top.name for top in tops)) or "none"
        raise Error(f"{gds} must hold exactly one top cell, it holds {names}")
    if tops[0].name != cell:
        raise Error(f"{gds} has top cell {tops[0].name}, expected {cell}")
    return tops[0]


def outline(layout, top, gds):
    index = layout.find_layer(kdb.LayerInfo(*BOUNDARY))
    if index is None:
        raise Error(f"{gds} has no prBoundary layer {BOUNDARY[0]}/{BOUNDARY[1]}")
    shapes = [shape for shape in top.shapes(index).each() if not shape.is_text()]
    if len(shapes) != 1:
        raise Error(f"{gds} needs one prBoundary shape in {top.name}, found {len(shapes)}")
    polygon = shapes[0].polygon
    box = polygon.bbox()
    if not polygon.is_box() or box.empty():
        raise Error(f"prBoundary of {top.name} is not a rectangle")
    if box.left != 0 or box.bottom != 0:
        raise Error(
            f"prBoundary of {top.name} starts at {where(box.p1, layout.dbu)}, not at the origin"
        )
    return box


def direction(pin, makers):
    # An array names each row's copy of a rail or bias track with a suffix (VCC_B, VCS_M).
    family = pin.split("_")[0]
    if family == "VCC":
        return "INOUT", "POWER"
    if family == "VEE":
        return "INOUT", "GROUND"
    if family in BIAS:
        return ("OUTPUT" if family in makers else "INPUT"), "ANALOG"
    if pin in OUTPUTS:
        return "OUTPUT", "SIGNAL"
    return "INPUT", "SIGNAL"


def from_gds(gds, cell, ports, makers=None):
    """LEF text of one cell, with its pins in CDL port order (ports)."""
    if makers is None:
        makers = BIAS_MAKERS.get(cell, set())
    layout = read_layout(gds)
    dbu = layout.dbu
    top = top_cell(layout, gds, cell)
    box = outline(layout, top, gds)

    # merged metal and labels per layer
    metal = {}
    labels = []
    for name, number in METALS:
        drawing = layout.find_layer(kdb.LayerInfo(number, DRAWING))
        merged = []
        if drawing is not None:
            region = kdb.Region(top.begin_shapes_rec(drawing)).merged()
            bent = region.non_rectilinear()
            if not bent.is_empty():
                corner = bent.bbox().p1
                raise Error(f"non-Manhattan {name} in {cell} near {where(corner, dbu)}")
            merged = list(region.each())
        metal[name] = merged

        text = layout.find_layer(kdb.LayerInfo(number, TEXT))
        if text is not None:
            for shape in top.shapes(text).each(kdb.Shapes.STexts):
                labels.append((name, shape.text_string, kdb.Point(shape.text.x, shape.text.y)))

    # labels claim the metal they touch
    claimed = {}
    pins = {}
    for layer, pin, point in labels:
        if pin not in ports:
            raise Error(f"label {pin} on {layer} at {where(point, dbu)} is not a port of {cell}")
        touched = [index for index, polygon in enumerate(metal[layer]) if polygon.inside(point)]
        if not touched:
            raise Error(f"label {pin} on {layer} at {where(point, dbu)} touches no {layer}")
        for index in touched:
            owner = claimed.setdefault((layer, index), pin)
            if owner != pin:
                raise Error(f"labels {owner} and {pin} sit on the same {layer} shape in {cell}")
            pins.setdefault(pin, {}).setdefault(layer, set()).add(index)

    missing = [port for port in ports if port not in pins]
    if len(missing) == 1:
        raise Error(f"CDL port {missing[0]} of {cell} has no label")
    if missing:
        raise Error(f"CDL ports {', '.join(missing)} of {cell} have no label")

    def rects(layer, indices):
        found = []
        for index in indices:
            found.extend(rectangles(metal[layer][index]))
        return [
            " ".join(microns(value, dbu) for value in rect)
            for rect in sorted(found, key=lambda rect: (rect[1], rect[0], rect[3], rect[2]))
        ]

    lines = [
        f"# Generated by apexcml from {cell}.gds. Rebuild it with "
        f'"python3 -m apexcml build {cell} --out build" and copy build/lef/{cell}.lef to lef/.',
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {microns(box.width(), dbu)} BY {microns(box.height(), dbu)} ;",
        "  SYMMETRY X Y ;",
    ]

    for pin in ports:
        pin_direction, use = direction(pin, makers)
        lines += [
            f"  PIN {pin}",
            f"    DIRECTION {pin_direction} ;",
            f"    USE {use} ;",
            "    PORT",
        ]
        for layer, _ in METALS:
            if layer in pins[pin]:
                lines.append(f"      LAYER {layer} ;")
                lines += [f"        RECT {rect} ;" for rect in rects(layer, pins[pin][layer])]
        lines += ["    END", f"  END {pin}"]

    obstruction = []
    for layer, _ in METALS:
        free = [index for index in range(len(metal[layer])) if (layer, index) not in claimed]
        if free:
            obstruction.append(f"    LAYER {layer} ;")
            obstruction += [f"      RECT {rect} ;" for rect in rects(layer, free)]
    if obstruction:
        lines += ["  OBS", *obstruction, "  END"]

    lines += [f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)

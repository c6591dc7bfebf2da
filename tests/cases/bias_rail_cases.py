"""Copies of built cells with one template fault each, for the bias-rail deck tests (klayout.db, nm)."""

import klayout.db as kdb

HEIGHT = 48300
TRACKS = {"VCS": (6920, 7720), "VBB": (29450, 30250)}
RAIL = 2000
BOUNDARY = (189, 4)
METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1 = (
    8, 19, 10, 29, 30, 49, 50, 66, 67, 125, 126)
DRAWING, PIN, TEXT = 0, 2, 25
CUT = 190


def layer(layout, number, datatype=DRAWING):
    return layout.layer(kdb.LayerInfo(number, datatype))


def load(path, cell=None):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.cell(cell) if cell else layout.top_cell()


def save(layout, top, path):
    options = kdb.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(str(path), options)
    return path


def box(cell, number, x1, y1, x2, y2, datatype=DRAWING):
    cell.shapes(layer(cell.layout(), number, datatype)).insert(kdb.Box(x1, y1, x2, y2))


def cut(cell, number, x, y):
    box(cell, number, x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2)


def centre(kind):
    low, high = TRACKS[kind]
    return (low + high) // 2


def boundary(cell):
    return kdb.Region(cell.shapes(layer(cell.layout(), *BOUNDARY))).bbox()


# track geometry
def reshape_track(source, target, kind, change):
    """Applies change(box) to the track's drawing and pin boxes."""
    layout, top = load(source)
    low, high = TRACKS[kind]
    found = 0
    for datatype in (DRAWING, PIN):
        for shape in top.shapes(layer(layout, METAL3, datatype)).each():
            if shape.is_box() and shape.box.bottom == low and shape.box.top == high:
                shape.box = change(shape.box)
                found += 1
    assert found == 2, f"{kind} track of {top.name} not found"
    return save(layout, top, target)


def moved(source, target, kind, step):
    return reshape_track(source, target, kind, lambda track: track.moved(0, step))


def widened(source, target, kind, step):
    return reshape_track(source, target, kind, lambda track: kdb.Box(track.left, track.bottom, track.right, track.top + step))


def cut_short(source, target, kind, left=0, right=0):
    return reshape_track(
        source, target, kind, lambda track: kdb.Box(track.left + left, track.bottom, track.right - right, track.top))


def unlabelled(source, target, name, metals=(METAL3,)):
    layout, top = load(source)
    erased = 0
    for metal in metals:
        shapes = top.shapes(layer(layout, metal, TEXT))
        texts = [shape for shape in shapes.each() if shape.is_text() and shape.text_string == name]
        for shape in texts:
            shapes.erase(shape)
        erased += len(texts)
    assert erased, f"no label {name} in {top.name}"
    return save(layout, top, target)


# straps from a track to a rail, each through other layers, in the empty strip at the cell's left edge
def strap_metal1(cell, kind, rail_y):
    y = centre(kind)
    cut(cell, VIA2, 450, y)
    box(cell, METAL2, 300, y - 150, 600, y + 150)
    cut(cell, VIA1, 450, y)
    box(cell, METAL1, 300, min(y, rail_y) - 150, 600, max(y, rail_y) + 150)


def strap_metal2(cell, kind, rail_y):
    y = centre(kind)
    cut(cell, VIA2, 450, y)
    box(cell, METAL2, 300, min(y, rail_y) - 150, 600, max(y, rail_y) + 150)


def strap_metal4(cell, kind, rail_y):
    y = centre(kind)
    cut(cell, VIA3, 750, y)
    box(cell, METAL4, 600, min(y, rail_y) - 150, 900, max(y, rail_y) + 150)
    cut(cell, VIA3, 750, rail_y)
    box(cell, METAL3, 600, rail_y - 150, 900, rail_y + 150)
    cut(cell, VIA2, 750, rail_y)


def strap_topmetal1(cell, kind, rail_y):
    for y in (centre(kind), rail_y):
        cut(cell, VIA3, 1000, y)
        box(cell, METAL4, 800, y - 200, 1200, y + 200)
        cut(cell, VIA4, 1000, y)
        box(cell, METAL5, 700, y - 300, 1300, y + 300)
        box(cell, TOPVIA1, 790, y - 210, 1210, y + 210)
    y = centre(kind)
    box(cell, TOPMETAL1, 200, min(y, rail_y) - 900, 1800, max(y, rail_y) + 900)
    box(cell, METAL3, 800, rail_y - 200, 1200, rail_y + 200)
    cut(cell, VIA2, 1000, rail_y)


STRAPS = {
    ("VCS", "VCC"): strap_metal1,
    ("VCS", "VEE"): strap_topmetal1,
    ("VBB", "VCC"): strap_metal4,
    ("VBB", "VEE"): strap_metal4,
}


def rail_centre(supply):
    return RAIL // 2 if supply == "VEE" else HEIGHT - RAIL // 2


def joined(source, target, kind, supply):
    layout, top = load(source)
    STRAPS[(kind, supply)](top, kind, rail_centre(supply))
    return save(layout, top, target)


def bridged(source, target):
    """VCS and VBB joined by a Metal4 column."""
    layout, top = load(source)
    for kind in TRACKS:
        cut(top, VIA3, 750, centre(kind))
    box(top, METAL4, 600, centre("VCS") - 150, 900, centre("VBB") + 150)
    return save(layout, top, target)


def vbb_on_vee(source, target):
    """Stand-in for the planted fault: a Metal2 strap from the VBB track down to the VEE rail."""
    layout, top = load(source)
    strap_metal2(top, "VBB", rail_centre("VEE"))
    return save(layout, top, target)


# unreadable or incomplete inputs
def truncated(source, target, size=3000):
    target.write_bytes(source.read_bytes()[:size])
    return target


def without_boundary(source, target):
    layout, top = load(source)
    top.shapes(layer(layout, *BOUNDARY)).clear()
    return save(layout, top, target)


def taller(source, target, step=5):
    layout, top = load(source)
    shapes = top.shapes(layer(layout, *BOUNDARY))
    outline = boundary(top)
    shapes.clear()
    shapes.insert(kdb.Box(outline.left, outline.bottom, outline.right, outline.top + step))
    return save(layout, top, target)


def with_second_top(source, target):
    layout, top = load(source)
    spare = layout.create_cell("spare")
    box(spare, METAL1, 0, 0, 100, 100)
    layout.write(str(target))
    return target


def no_cells(target):
    kdb.Layout().write(str(target))
    return target


def bare(target, width=18240):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bare")
    box(top, BOUNDARY[0], 0, 0, width, HEIGHT, datatype=BOUNDARY[1])
    return save(layout, top, target)


def labelled(source, target, name, kind):
    """Adds a Metal3 label at the middle of a track."""
    layout, top = load(source)
    top.shapes(layer(layout, METAL3, TEXT)).insert(kdb.Text(name, kdb.Trans(kdb.Vector(boundary(top).center().x, centre(kind)))))
    return save(layout, top, target)


# blocks: one row of the cells of a library GDS, abutted left to right
def row(source, target, names, mirrored=False, labels=True, label_upright=None, flipped=(), lifted=()):
    """A one-row block; labels go on the row's own track heights unless label_upright says otherwise.

    The cells at the indices in flipped take the other orientation, and those in lifted sit 5 nm high."""
    layout, _ = load(source)
    cells = {name: layout.cell(name) for name in set(names)}
    top = layout.create_cell("row_block")
    x = 0
    for index, name in enumerate(names):
        width = boundary(cells[name]).width()
        lift = 5 if index in lifted else 0
        if mirrored != (index in flipped):
            trans = kdb.Trans(kdb.Trans.M0, x, HEIGHT + lift)
        else:
            trans = kdb.Trans(x, lift)
        top.insert(kdb.CellInstArray(cells[name].cell_index(), trans))
        x += width
    box(top, BOUNDARY[0], 0, 0, x, HEIGHT, datatype=BOUNDARY[1])

    upright = not mirrored if label_upright is None else label_upright
    texts = top.shapes(layer(layout, METAL3, TEXT))
    if labels:
        for kind in TRACKS:
            y = centre(kind) if upright else HEIGHT - centre(kind)
            texts.insert(kdb.Text(f"{kind}_A", kdb.Trans(kdb.Vector(1000, y))))
    rails = top.shapes(layer(layout, METAL1, TEXT))
    low, high = ("VCC", "VEE") if mirrored else ("VEE", "VCC")
    rails.insert(kdb.Text(low, kdb.Trans(kdb.Vector(1000, RAIL // 2))))
    rails.insert(kdb.Text(high, kdb.Trans(kdb.Vector(1000, HEIGHT - RAIL // 2))))
    return save(layout, top, target)

"""Small GDS cells for the LEF writer tests, drawn with klayout.db."""

import random

import klayout.db as kdb

METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1 = 8, 10, 30, 50, 67, 126
DRAWING, PIN, TEXT = 0, 2, 25
BOUNDARY = (189, 4)


def layer(layout, number, datatype):
    return layout.layer(kdb.LayerInfo(number, datatype))


def label(cell, layout, number, name, x, y):
    cell.shapes(layer(layout, number, TEXT)).insert(kdb.Text(name, kdb.Trans(kdb.Point(x, y))))


def demo(cell="demo", boundary=True, stray_label=False, bent_metal=False):
    """A 2.88 x 4.80 um cell with pins A, Y, VCS, VCC and VEE (coordinates in nm)."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)

    if boundary:
        top.shapes(layer(layout, *BOUNDARY)).insert(kdb.Box(0, 0, 2880, 4800))

    # rails, VCC on Metal1 and TopMetal1
    top.shapes(layer(layout, METAL1, DRAWING)).insert(kdb.Box(0, 4300, 2880, 4800))
    label(top, layout, METAL1, "VCC", 1440, 4550)
    top.shapes(layer(layout, TOPMETAL1, DRAWING)).insert(kdb.Box(0, 3600, 2880, 4800))
    label(top, layout, TOPMETAL1, "VCC", 1440, 4200)
    top.shapes(layer(layout, METAL1, DRAWING)).insert(kdb.Box(0, 0, 2880, 500))
    label(top, layout, METAL1, "VEE", 1440, 250)

    # bias track
    top.shapes(layer(layout, METAL3, DRAWING)).insert(kdb.Box(0, 2400, 2880, 2600))
    label(top, layout, METAL3, "VCS", 100, 2500)

    # signal pins, A is an L shape
    points = [(500, 1000), (700, 1000), (700, 2000), (1200, 2000), (1200, 2200), (500, 2200)]
    top.shapes(layer(layout, METAL4, DRAWING)).insert(kdb.Polygon([kdb.Point(x, y) for x, y in points]))
    label(top, layout, METAL4, "A", 600, 1500)
    top.shapes(layer(layout, METAL4, DRAWING)).insert(kdb.Box(2000, 1000, 2200, 3000))
    top.shapes(layer(layout, METAL4, PIN)).insert(kdb.Box(2000, 1000, 2200, 3000))
    label(top, layout, METAL4, "Y", 2100, 2000)

    # obstruction, two overlapping Metal1 boxes
    top.shapes(layer(layout, METAL1, DRAWING)).insert(kdb.Box(200, 1000, 600, 1200))
    top.shapes(layer(layout, METAL1, DRAWING)).insert(kdb.Box(400, 1100, 800, 1400))

    # obstruction in a child cell, with a label the writer must ignore
    child = layout.create_cell("stub")
    child.shapes(layer(layout, METAL2, DRAWING)).insert(kdb.Box(0, 0, 1000, 500))
    label(child, layout, METAL2, "X", 500, 250)
    top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(kdb.Point(1000, 3000))))

    if stray_label:
        label(top, layout, METAL2, "VEE", 1440, 250)
    if bent_metal:
        triangle = [kdb.Point(1500, 1000), kdb.Point(1800, 1000), kdb.Point(1500, 1300)]
        top.shapes(layer(layout, METAL5, DRAWING)).insert(kdb.Polygon(triangle))
    return layout


def write(path, **options):
    demo(**options).write(str(path))
    return path


def garbage(path, size=4096, seed=13):
    path.write_bytes(random.Random(seed).randbytes(size))
    return path

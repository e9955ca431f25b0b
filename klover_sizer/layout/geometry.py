# ============================================================================
# geometry.py  boxes on the 5 nm grid in klayout.db cells
# ============================================================================

import klayout.db as kdb

from .layers import DBU, GRID, LABELS, LAYERS, PINS


class OffGrid(ValueError):
    pass


def nm(value):
    """Microns to database units, refusing anything off the manufacturing grid."""
    units = round(value / DBU)
    if abs(units * DBU - value) > 1e-6 or units % round(GRID / DBU):
        raise OffGrid(f"{value} um is off the {GRID} um grid")
    return units


def snap(value, up=True):
    """Round microns to the grid, outwards by default; a value already on the grid stays."""
    step = round(GRID / DBU)
    units = round(value / DBU, 3)
    steps = -(-units // step) if up else units // step
    return round(int(steps) * step * DBU, 4)


def new_layout():
    layout = kdb.Layout()
    layout.dbu = DBU
    return layout


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def box(cell, name, x1, y1, x2, y2):
    """Draw a rectangle in microns on a named layer and return it as a DBox."""
    left, right = sorted((x1, x2))
    bottom, top = sorted((y1, y2))
    shape = kdb.Box(nm(left), nm(bottom), nm(right), nm(top))
    cell.shapes(layer(cell.layout(), name)).insert(shape)
    return kdb.DBox(left, bottom, right, top)


def label(cell, metal, text, x, y, pin_box=None):
    """Port label on a metal, with an optional pin shape under it."""
    layout = cell.layout()
    cell.shapes(layout.layer(*LABELS[metal])).insert(kdb.Text(text, kdb.Trans(nm(x), nm(y))))
    if pin_box is not None:
        cell.shapes(layout.layer(*PINS[metal])).insert(kdb.DBox(*pin_box).to_itype(DBU))


def cuts(cell, name, region, size, space, enclosure):
    """Fill a box with the most square cuts that fit, centred, and return their count.

    region is (x1, y1, x2, y2) in microns on the layer that encloses the cuts.
    Counting is done in whole database units, so that an exact fit is not lost to rounding.
    """
    x1, y1, x2, y2 = (round(value / DBU) for value in region)
    size_units, space_units, enclosure_units = (round(value / DBU) for value in (size, space, enclosure))
    step = round(GRID / DBU)
    count, starts = [], []
    for low, high in ((x1, x2), (y1, y2)):
        room = high - low - 2 * enclosure_units
        number = (room + space_units) // (size_units + space_units)
        span = number * size_units + (number - 1) * space_units
        count.append(number)
        starts.append((low + high - span) // 2 // step * step)
    if min(count) < 1:
        raise ValueError(f"no {name} cut fits in {region}")
    for i in range(count[0]):
        for j in range(count[1]):
            x = (starts[0] + i * (size_units + space_units)) * DBU
            y = (starts[1] + j * (size_units + space_units)) * DBU
            box(cell, name, round(x, 4), round(y, 4), round(x + size, 4), round(y + size, 4))
    return count[0] * count[1]


class Primitive:
    """A drawn cell with its terminals as (metal, DBox) in the cell's own microns."""

    def __init__(self, cell, pins=None):
        self.cell = cell
        self.pins = pins or {}

    @property
    def bbox(self):
        return self.cell.dbbox()

    def place(self, parent, x, y, mirror=False, rotation=0):
        """Instance the cell in parent and return its terminals moved with it."""
        trans = kdb.DCplxTrans(1.0, rotation, mirror, x, y)
        parent.insert(kdb.DCellInstArray(self.cell.cell_index(), trans))
        moved = {}
        for terminal, shapes in self.pins.items():
            moved[terminal] = [(metal, trans * shape) for metal, shape in shapes]
        return moved

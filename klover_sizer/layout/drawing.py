# ============================================================================
# drawing.py  top-cell helpers shared by the block generators
# ============================================================================

import argparse
import math
import os
import sys
from pathlib import Path

import klayout.db as kdb

from . import geometry
from .geometry import box, label, nm
from .via import via_stack
from ..record import RecordError, read

# ----------------------------------------------------------------------------
# Floorplan rules (um)
# ----------------------------------------------------------------------------

MARGIN     = 0.135   # device box to a ring, keeps n and p implants apart
PAD        = 0.50    # via pad along a bus or ring side
GATE_REACH = 0.10    # gate pad grown past the 0.23 um gate bar
WIRE       = 0.30    # met2 signal wire
STRAP      = 0.50    # met1 supply strap between rings


# ----------------------------------------------------------------------------
# Sizing record
# ----------------------------------------------------------------------------

def item(record, *keys):
    value = record
    for depth, key in enumerate(keys):
        if not isinstance(value, dict) or key not in value:
            raise RecordError(f"sizing record has no {'.'.join(keys[:depth + 1])}")
        value = value[key]
    return value


def size(record, *keys):
    """A positive, finite number."""
    value = item(record, *keys)
    name = ".".join(keys)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RecordError(f"{name} is {value!r}, not a number")
    if not math.isfinite(value) or value <= 0:
        raise RecordError(f"{name} is {value!r}, not a positive size")
    return float(value)


def count(record, *keys):
    """A whole number of at least 1."""
    value = item(record, *keys)
    name = ".".join(keys)
    whole = isinstance(value, int) or (isinstance(value, float) and math.isfinite(value) and value.is_integer())
    if isinstance(value, bool) or not whole or value < 1:
        raise RecordError(f"{name} is {value!r}, not a whole number of at least 1")
    return int(value)


def on_grid(name, value):
    try:
        nm(round(value, 6))
    except ValueError:
        raise RecordError(f"{name} gives {value:g} um, off the 5 nm grid") from None
    return round(value, 4)


def grid_size(record, *keys):
    """A positive size on the 5 nm grid."""
    return on_grid(".".join(keys), size(record, *keys))


def mosfet_size(record, path, kind, device):
    """Finger width, length and finger count of one device entry, after its kind is checked."""
    keys = path.split(".")
    found = item(record, *keys, "kind")
    if found != kind:
        raise RecordError(f"{path}.kind is {found!r}, but {device} must be {kind!r}")
    fingers = count(record, *keys, "fingers")
    width = size(record, *keys, "w")
    length = size(record, *keys, "l")
    return {
        "finger": on_grid(f"{path}.w / fingers", width / fingers),
        "l": on_grid(f"{path}.l", length),
        "fingers": fingers,
    }


# ----------------------------------------------------------------------------
# Points and pins
# ----------------------------------------------------------------------------

def grid(value):
    """Nearest point of the 5 nm grid."""
    return round(round(value / 0.005) * 0.005, 4)


def center_x(shape):
    return grid(shape.center().x)


def center_y(shape):
    return grid(shape.center().y)


def met1(pins, terminal):
    return next(shape for metal, shape in pins[terminal] if metal == "met1")


def side(pins, terminal, which):
    """One met1 side of a ring pin: bottom, top, left or right."""
    bands = [shape for metal, shape in pins[terminal] if metal == "met1"]
    pick = {
        "bottom": lambda band: band.bottom,
        "top": lambda band: -band.top,
        "left": lambda band: band.left if band.height() > band.width() else math.inf,
        "right": lambda band: -band.right if band.height() > band.width() else math.inf,
    }[which]
    return min(bands, key=pick)


# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------

class Drawing:
    """A top cell, with via stacks drawn once for each size and placed as instances."""

    def __init__(self, name):
        self.name = name
        self.layout = geometry.new_layout()
        self.top = self.layout.create_cell(name)
        self.stacks = {}
        self.ports = {}
        self.parts = {}

    def via(self, bottom, top, x1, y1, x2, y2):
        x1, y1, x2, y2 = (round(value, 4) for value in (x1, y1, x2, y2))
        width, height = round(x2 - x1, 4), round(y2 - y1, 4)
        key = (bottom, top, width, height)
        if key not in self.stacks:
            name = f"{self.name}_via_{bottom}_{top}_{round(width * 1000)}x{round(height * 1000)}"
            self.stacks[key] = via_stack(self.layout, name, bottom, top, width, height)
        self.stacks[key].place(self.top, x1, y1)
        return kdb.DBox(x1, y1, x2, y2)

    def stack(self, bottom, top, x, y, width=PAD, height=PAD):
        """Via stack centred on a point."""
        x1, y1 = grid(x - width / 2), grid(y - height / 2)
        return self.via(bottom, top, x1, y1, round(x1 + width, 4), round(y1 + height, 4))

    def pad(self, bus, x):
        """Met1 to met2 pad centred on x along a horizontal bus, kept on the bus."""
        x1 = min(max(grid(x - PAD / 2), bus.left), round(bus.right - PAD, 4))
        return self.via("met1", "met2", x1, bus.bottom, x1 + PAD, bus.top)

    def gate_pad(self, gate, x, gate_side):
        """Met1 to met2 pad on a gate bar, grown away from the source bus to hold a via."""
        x1 = min(max(grid(x - PAD / 2), gate.left), round(gate.right - PAD, 4))
        if gate_side == "bottom":
            return self.via("met1", "met2", x1, gate.bottom - GATE_REACH, x1 + PAD, gate.top)
        return self.via("met1", "met2", x1, gate.bottom, x1 + PAD, gate.top + GATE_REACH)

    def ring_pad(self, band, at):
        """Via pad on one side of a ring, centred at a point along it."""
        if band.height() > band.width():
            y1 = grid(at - PAD / 2)
            return self.via("met1", "met2", band.left, y1, band.right, y1 + PAD)
        x1 = grid(at - PAD / 2)
        return self.via("met1", "met2", x1, band.bottom, x1 + PAD, band.top)

    def wire(self, metal, points, width=WIRE):
        """Manhattan path through grid points, each segment grown by half the width."""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise ValueError(f"wire segment {(x1, y1)} to {(x2, y2)} is not Manhattan")
            box(self.top, metal, round(min(x1, x2) - half, 4), round(min(y1, y2) - half, 4),
                round(max(x1, x2) + half, 4), round(max(y1, y2) + half, 4))

    def port(self, metal, text, shape):
        label(self.top, metal, text, grid(shape.center().x), grid(shape.center().y))
        self.ports[text] = (metal, shape)

    def write(self, path):
        """GDS written beside the target and moved over it, so a reader never sees half a file."""
        out = Path(path)
        out.parent.mkdir(parents=True, exist_ok=True)
        partial = out.with_name(out.name + ".partial")
        options = kdb.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(partial), options)
        os.replace(partial, out)
        return out


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

class Block:
    """A ring around devices in a row, placed by the lower left corner of its outline.

    devices lists (key, device, gap) with gap the space kept left of the device.
    make_ring(width, height) draws the ring around an inner area of that size.
    """

    def __init__(self, devices, make_ring):
        self.devices = devices
        width = round(sum(device.size[0] + gap for _, device, gap in devices) + 2 * MARGIN, 4)
        height = round(max(device.size[1] for _, device, _ in devices) + 2 * MARGIN, 4)
        self.inner_size = (width, height)
        self.ring = make_ring(width, height)
        self.outline = self.ring.bbox   # relative to the ring's inner corner

    @property
    def width(self):
        return round(self.outline.width(), 4)

    @property
    def height(self):
        return round(self.outline.height(), 4)

    def place(self, drawing, left, bottom):
        """Put the block's outline at (left, bottom) and keep its pins in top cell coordinates."""
        self.x = round(left - self.outline.left, 4)
        self.y = round(bottom - self.outline.bottom, 4)
        self.box = kdb.DBox(left, bottom, round(left + self.width, 4), round(bottom + self.height, 4))
        self.inner = kdb.DBox(self.x, self.y, round(self.x + self.inner_size[0], 4),
                              round(self.y + self.inner_size[1], 4))
        self.ring_pins = self.ring.place(drawing.top, self.x, self.y)
        self.pins, self.boxes = {}, {}
        x = round(self.x + MARGIN, 4)
        for key, device, gap in self.devices:
            x = round(x + gap, 4)
            y = self.device_y(device)
            self.pins[key] = device.place(drawing.top, x, y)
            self.boxes[key] = kdb.DBox(x, y, round(x + device.size[0], 4), round(y + device.size[1], 4))
            x = round(x + device.size[0], 4)
        return self

    def device_y(self, device):
        """Bottom of a device in the row, which stands on the inner area's floor."""
        return round(self.y + MARGIN, 4)


def tie_to_ring(drawing, block, key, ends):
    """Join a device's source bus to its block's inner ring on met1 at the given ends."""
    source = met1(block.pins[key], "s")
    ring = "ring" if "ring" in block.ring_pins else "body"
    for end in ends:
        band = side(block.ring_pins, ring, end)
        if end == "left":
            box(drawing.top, "met1", band.right, source.bottom, source.left, source.top)
        else:
            box(drawing.top, "met1", source.right, source.bottom, band.left, source.top)


def join_buses(drawing, buses):
    """Met1 across the gaps between buses that share a height, left to right."""
    ordered = sorted(buses, key=lambda bus: bus.left)
    for left, right in zip(ordered, ordered[1:]):
        if abs(left.bottom - right.bottom) > 1e-6 or abs(left.top - right.top) > 1e-6:
            raise ValueError(f"buses {left} and {right} are not level")
        if right.left > left.right:
            box(drawing.top, "met1", left.right, left.bottom, right.left, left.top)


def strap(drawing, first, second, vertical, width=STRAP):
    """Met1 supply strap between two parallel ring sides, over their common span."""
    if vertical:
        low, high = max(first.left, second.left), min(first.right, second.right)
        x1 = grid((low + high - width) / 2)
        lower, upper = sorted((first, second), key=lambda band: band.bottom)
        return box(drawing.top, "met1", x1, lower.bottom, x1 + width, upper.top)
    low, high = max(first.bottom, second.bottom), min(first.top, second.top)
    y1 = grid((low + high - width) / 2)
    left, right = sorted((first, second), key=lambda band: band.left)
    return box(drawing.top, "met1", left.left, y1, right.right, y1 + width)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def generator_main(cell, description, sizes, draw, argv=None):
    """Read the record, draw the cell from sizes(record) and write its GDS; 1 when the record is refused."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--sizing", required=True, help="sizing record (JSON)")
    parser.add_argument("--out", required=True, help="GDS to write")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)

    try:
        drawing = draw(sizes(read(arguments.sizing)))
    except RecordError as error:
        # A stale layout would no longer match the record, so it goes too.
        out.unlink(missing_ok=True)
        print(f"{cell}.py: {error}", file=sys.stderr)
        return 1

    drawing.write(out)
    extent = drawing.top.dbbox()
    print(f"{out}: {cell} {extent.width():.3f} x {extent.height():.3f} um")
    return 0

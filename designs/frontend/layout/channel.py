#!/usr/bin/env python3
# ============================================================================
# channel.py  pixel channel layout from the sizing record
# ============================================================================

import importlib.util
import sys
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from klover_sizer.layout.drawing import (Drawing, center_x, center_y, generator_main, grid, grid_size,  # noqa: E402
                                         side, strap)
from klover_sizer.layout.layers import DBU, LAYERS  # noqa: E402
from klover_sizer.layout.mim import MET3_GROW, mim_cap  # noqa: E402
from klover_sizer.layout.pocket import DNWELL_TO_NWELL  # noqa: E402
from klover_sizer.record import RecordError  # noqa: E402

CELL = "channel"
HERE = Path(__file__).resolve().parent


def load(name):
    """A sibling generator as a module, under a name that cannot clash with the sizing scripts."""
    spec = importlib.util.spec_from_file_location(f"{name}_layout", HERE / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


preamp = load("preamp")
shaper = load("shaper")

# ----------------------------------------------------------------------------
# Floorplan rules (um)
# ----------------------------------------------------------------------------

SIDE_GAP  = 1.00    # least space between the preamplifier and the shaper
STEP      = 0.05    # shaper moved right in these steps until the wells are clear
CAP_CLEAR = 1.34    # unrelated met3 to a capm, 1.2 um to its bottom plate (capm.2b_a)
STRAP     = 0.35    # met4 from the calibration top plate to the FB stack
LANDING   = 0.50    # met2 to met3 stack beside a bottom plate


# ----------------------------------------------------------------------------
# Sizing record
# ----------------------------------------------------------------------------

def channel_sizes(record):
    """Sizes of both cells and of the calibration capacitor, checked before any drawing."""
    sizes = {"preamp": preamp.preamp_sizes(record), "shaper": shaper.shaper_sizes(record)}
    sizes["cal"] = {
        "w": grid_size(record, "shaper", "capacitors", "cal", "w"),
        "l": grid_size(record, "shaper", "capacitors", "cal", "l"),
    }
    return sizes


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

def region(cell, name):
    return kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*LAYERS[name]))).merged()


def adopt(drawing, part, x, y):
    """Copy a generator's top cell into the channel and place it at (x, y)."""
    cell = drawing.layout.create_cell(part.top.name)
    cell.copy_tree(part.top)
    drawing.top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(x, y)))


def shaper_offset(front, back):
    """Shaper IN level with the preamplifier's OUT exit, moved right until its nwell clears every deep n-well."""
    _, out = front.ports["OUT"]
    _, pin = back.ports["IN"]
    dy = round(center_y(out) - center_y(pin), 4)
    dx = grid(front.top.dbbox().right + SIDE_GAP - back.top.dbbox().left)
    deep, wells = region(front.top, "dnwell"), region(back.top, "nwell")
    reach = round(DNWELL_TO_NWELL / DBU)
    while not deep.separation_check(wells.moved(round(dx / DBU), round(dy / DBU)), reach).is_empty():
        dx = round(dx + STEP, 4)
    return dx, dy


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def draw(sizes):
    drawing = Drawing(CELL)
    layout, top = drawing.layout, drawing.top

    front = preamp.draw(sizes["preamp"])
    back = shaper.draw(sizes["shaper"])
    dx, dy = shaper_offset(front, back)
    adopt(drawing, front, 0.0, 0.0)
    adopt(drawing, back, dx, dy)

    def port(part, name, shift=(0.0, 0.0)):
        metal, shape = part.ports[name]
        return metal, shape.moved(*shift)

    shift = (dx, dy)
    lane = grid((front.top.dbbox().right + back.top.dbbox().left + dx) / 2)

    # ------------------------------------------------------------------
    # Input node
    # ------------------------------------------------------------------

    # FB joined to IN below the input pocket
    _, gate = port(front, "IN")
    _, feedback = port(front, "FB")
    drawing.wire("met2", [(center_x(gate), center_y(gate)), (center_x(gate), center_y(feedback)),
                          (center_x(feedback), center_y(feedback))])

    # calibration capacitor over Rf, left of the FB stack, its plate clear of the preamplifier's met3
    cal = sizes["cal"]
    try:
        capacitor = mim_cap(layout, f"{CELL}_cal", cal["w"], cal["l"])
    except ValueError as error:
        raise RecordError(f"shaper.capacitors.cal: {error}") from None
    x = round(feedback.left - CAP_CLEAR - cal["w"], 4)
    y = grid(center_y(feedback) - cal["l"] / 2)
    capm = kdb.DBox(x, y, round(x + cal["w"], 4), round(y + cal["l"], 4))
    reach = capm.enlarged(CAP_CLEAR - DBU, CAP_CLEAR - DBU)
    if not (region(front.top, "met3") & kdb.Region(reach.to_itype(DBU))).is_empty():
        raise RecordError("the calibration capacitor does not fit left of the FB stack clear of the "
                          "preamplifier's met3")
    capacitor.place(top, x, y)
    drawing.wire("met4", [(center_x(feedback), center_y(feedback)),
                          (round(capm.right - STRAP / 2, 4), center_y(feedback))], STRAP)

    # CAL from the bottom plate out to the channel's left edge
    plate = capm.enlarged(MET3_GROW, MET3_GROW)
    landing = drawing.via("met2", "met3", round(plate.left - LANDING, 4), plate.bottom, plate.left,
                          round(plate.bottom + LANDING, 4))
    edge = front.top.dbbox().left
    drawing.wire("met2", [(round(edge + 0.15, 4), center_y(landing)), (center_x(landing), center_y(landing))])
    cal_pin = kdb.DBox(edge, round(center_y(landing) - 0.15, 4), round(edge + 0.3, 4),
                       round(center_y(landing) + 0.15, 4))

    # ------------------------------------------------------------------
    # Preamplifier to shaper
    # ------------------------------------------------------------------

    # POUT from the OUT corner at the cascode pocket's right side, straight into the shaper's IN
    band = side(front.parts["cascode"].ring_pins, "body", "right")
    _, out = port(front, "OUT")
    _, pin = port(back, "IN", shift)
    drawing.wire("met2", [(center_x(band), center_y(out)), (center_x(pin), center_y(pin))])

    # VSS rings strapped across the gap
    left_ring = side(front.parts["substrate"], "ring", "right")
    right_ring = side(back.parts["substrate"], "ring", "left").moved(*shift)
    vss = strap(drawing, left_ring, right_ring, False)

    # VDDA from the follower pocket's well ring to the shaper's loads ring
    well = side(front.parts["follower"].ring_pins, "well", "right")
    loads = side(back.parts["loads"].ring_pins, "ring", "left").moved(*shift)
    low, high = max(well.bottom, loads.bottom), min(well.top, loads.top)
    if high - low < 1.0:
        raise RecordError("the shaper's loads ring no longer faces the follower pocket's well ring, "
                          "so VDDA cannot cross straight")
    level = grid((low + high) / 2)
    start, end = drawing.ring_pad(well, level), drawing.ring_pad(loads, level)
    drawing.wire("met2", [(center_x(start), level), (center_x(end), level)])
    vdda = kdb.DBox(start.right, round(level - 0.15, 4), end.left, round(level + 0.15, 4))

    # GNDA from the cascode pocket's body ring, over the pocket on met3, down in the gap to the shaper's bus
    body = side(front.parts["cascode"].ring_pins, "body", "bottom")
    wall = side(front.parts["cascode"].ring_pins, "well", "bottom")
    x = center_x(body)
    below = round(body.bottom - LANDING / 2, 4)
    if below - LANDING / 2 < wall.top:
        raise RecordError("the cascode pocket has no room between its rings for the GNDA stack")
    drawing.ring_pad(body, x)
    drawing.stack("met2", "met3", x, below)
    _, bus = port(back, "GNDA", shift)
    if min(below, center_y(bus)) - LANDING < center_y(pin) < max(below, center_y(bus)) + LANDING:
        raise RecordError("GNDA would cross POUT in the gap between the cells")
    drawing.wire("met3", [(x, below), (lane, below)])
    drawing.stack("met2", "met3", lane, below)
    drawing.wire("met2", [(lane, below), (lane, center_y(bus)), (center_x(bus), center_y(bus))])
    gnda = kdb.DBox(round(lane - 0.15, 4), min(below, center_y(bus)), round(lane + 0.15, 4),
                    max(below, center_y(bus)))

    # ------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------

    labels = {
        "IN":       ("met2", gate),
        "CAL":      ("met2", cal_pin),
        "SHOUT":    port(back, "OUT", shift),
        "VB_BLEED": port(front, "VB_BLEED"),
        "VB_LOAD":  port(front, "VB_LOAD"),
        "VB_CASC":  port(front, "VB_CASC"),
        "VB_SF":    port(front, "VB_SF"),
        "VB_SH":    port(back, "VB_SH", shift),
        "VB_PR":    port(back, "VB_PR", shift),
        "VDDA":     ("met2", vdda),
        "GNDA":     ("met2", gnda),
        "VSS":      ("met1", vss),
    }
    for name, (metal, shape) in labels.items():
        drawing.port(metal, name, shape)
    return drawing


if __name__ == "__main__":
    sys.exit(generator_main(CELL, "Draw the pixel channel from the sizing record.", channel_sizes, draw))

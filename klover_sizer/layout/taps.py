# ============================================================================
# taps.py  substrate and well taps, straight and as guard rings
# ============================================================================

import math

import klayout.db as kdb

from .geometry import OffGrid, Primitive, box, nm
from .layers import GRID

# ----------------------------------------------------------------------------
# Rules (um)
# ----------------------------------------------------------------------------

TAP_WIDTH         = 0.29   # default tap, li and met1 width
TAP_MIN_WIDTH     = 0.23   # met1 must enclose mcon by 0.03 on the sides (met1.4)
CUT               = 0.17   # licon and mcon
LICON_SPACE       = 0.17   # licon.2
LICON_TAP_END     = 0.12   # licon.7
MCON_SPACE        = 0.19   # ct.2
MCON_MET1_END     = 0.06   # met1.5
IMPLANT_ENCLOSURE = 0.125  # nsdm and psdm around a tap
IMPLANT_MIN       = 0.38   # nsdm.1, nsdm.2, psdm.1, psdm.2
NWELL_ENCLOSURE   = 0.18   # difftap.10
NWELL_MIN_WIDTH   = 0.84   # nwell.1
NWELL_MIN_SPACE   = 1.27   # nwell.2a
NDIFF_TO_NWELL    = 0.34   # difftap.9
STRIP_MIN_LENGTH  = CUT + 2 * LICON_TAP_END

# Device diffusion keeps DEVICE_CLEARANCE from a ring's inner edge
# (difftap.3), or more as device_clearance gives.  The ring's implant reaches
# IMPLANT_ENCLOSURE into the inner area, and a device's implant of the other
# type must stay out of it.
DEVICE_CLEARANCE  = 0.27

IMPLANTS = {"p": "psdm", "n": "nsdm"}


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def check_grid(parameter, value):
    try:
        nm(value)
    except OffGrid:
        raise ValueError(f"{parameter} = {value} um is off the 5 nm grid") from None


def check_kind(kind):
    if kind not in IMPLANTS:
        raise ValueError(f"kind must be 'p' or 'n', not {kind!r}")


def check_width(parameter, width):
    check_grid(parameter, width)
    if width < TAP_MIN_WIDTH - 1e-9:
        raise ValueError(f"{parameter} = {width} um is under the {TAP_MIN_WIDTH} um that met1 around an mcon needs")


# geometry.snap divides by the database unit without a tolerance, so 1.9 um
# snaps down to 1.895 um.  These two round away the float noise first.
def grid_down(value):
    return round(math.floor(round(value / GRID, 6)) * GRID, 4)


def grid_up(value):
    return round(math.ceil(round(value / GRID, 6)) * GRID, 4)


def well_enclosure(width):
    """Nwell around an n tap of this width, wide enough for nwell.1 on its own."""
    return max(NWELL_ENCLOSURE, grid_up((NWELL_MIN_WIDTH - width) / 2))


def device_clearance(kind, device, ring_width=TAP_WIDTH, fill_well=False):
    """Distance from a ring's inner edge to the diffusion of a device inside it.

    device is "n" for an NMOS, "p" for a PMOS, each with its implant 0.125 um
    around its diffusion.
    """
    check_kind(kind)
    if device not in IMPLANTS:
        raise ValueError(f"device must be 'p' or 'n', not {device!r}")
    clearance = DEVICE_CLEARANCE
    if device == kind:
        clearance = 2 * IMPLANT_ENCLOSURE + IMPLANT_MIN
    if kind == "n" and device == "n":
        if fill_well:
            raise ValueError("device 'n' cannot sit in the nwell of a filled ring")
        clearance = max(clearance, well_enclosure(ring_width) + NDIFF_TO_NWELL)
    return round(clearance, 4)


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def ring_boxes(x1, y1, x2, y2, width, outward=0.0, inward=0.0):
    """Four rectangles of a band around the box (x1, y1)-(x2, y2).

    The band runs from the box edge outwards by width, grown by outward on its
    outer side and by inward on its inner side.  Bottom and top run full length.
    """
    outer = width + outward
    sides = [
        (x1 - outer, y1 - outer, x2 + outer, y1 + inward),
        (x1 - outer, y2 - inward, x2 + outer, y2 + outer),
        (x1 - outer, y1 + inward, x1 + inward, y2 - inward),
        (x2 - inward, y1 + inward, x2 + outer, y2 - inward),
    ]
    return [tuple(round(value, 4) for value in side) for side in sides]


def cut_row(cell, name, start, stop, across, horizontal, space):
    """Centre as many cuts as fit between start and stop, in the middle of across (low, high)."""
    count = int((stop - start + space) / (CUT + space) + 1e-6)
    span = count * CUT + (count - 1) * space
    first = grid_down((start + stop - span) / 2)
    middle = grid_down((across[0] + across[1] - CUT) / 2)
    for index in range(count):
        along = round(first + index * (CUT + space), 4)
        if horizontal:
            box(cell, name, along, middle, along + CUT, middle + CUT)
        else:
            box(cell, name, middle, along, middle + CUT, along + CUT)


def ring_cuts(cell, name, x1, y1, x2, y2, width, end, space):
    """One row of cuts along each side of a ring band, kept apart at the corners."""
    for low, high in ((y1 - width, y1), (y2, y2 + width)):
        cut_row(cell, name, x1 - width + end, x2 + width - end, (low, high), True, space)
    # Cuts of the bottom and top rows reach into the corner squares.
    bottom = grid_down((y1 - width + y1 - CUT) / 2) + CUT
    top = grid_down((y2 + y2 + width - CUT) / 2)
    for low, high in ((x1 - width, x1), (x2, x2 + width)):
        cut_row(cell, name, bottom + space, top - space, (low, high), False, space)


def draw_ring(cell, kind, x1, y1, x2, y2, width):
    """Tap, implant, contacts, li and met1 of a ring around (x1, y1)-(x2, y2).

    Returns the pins as {"met1": [...], "li": [...]}; nwell is left to the caller.
    """
    for layer in ("tap", "li", "met1"):
        for rectangle in ring_boxes(x1, y1, x2, y2, width):
            box(cell, layer, *rectangle)
    for rectangle in ring_boxes(x1, y1, x2, y2, width, IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE):
        box(cell, IMPLANTS[kind], *rectangle)

    ring_cuts(cell, "licon", x1, y1, x2, y2, width, LICON_TAP_END, LICON_SPACE)
    ring_cuts(cell, "mcon", x1, y1, x2, y2, width, MCON_MET1_END, MCON_SPACE)

    bands = [kdb.DBox(*rectangle) for rectangle in ring_boxes(x1, y1, x2, y2, width)]
    return {metal: [(metal, band) for band in bands] for metal in ("met1", "li")}


def draw_strip(cell, kind, x1, y1, x2, y2):
    """Tap, implant, contacts, li and met1 of a straight tap along x."""
    for layer in ("tap", "li", "met1"):
        box(cell, layer, x1, y1, x2, y2)
    box(cell, IMPLANTS[kind], x1 - IMPLANT_ENCLOSURE, y1 - IMPLANT_ENCLOSURE,
        x2 + IMPLANT_ENCLOSURE, y2 + IMPLANT_ENCLOSURE)
    cut_row(cell, "licon", x1 + LICON_TAP_END, x2 - LICON_TAP_END, (y1, y2), True, LICON_SPACE)
    cut_row(cell, "mcon", x1 + MCON_MET1_END, x2 - MCON_MET1_END, (y1, y2), True, MCON_SPACE)


# ----------------------------------------------------------------------------
# Primitives
# ----------------------------------------------------------------------------

def tap_ring(layout, name, kind, inner_width, inner_height, ring_width=TAP_WIDTH, fill_well=False):
    """Closed guard ring whose inner edge is the box (0, 0)-(inner_width, inner_height).

    kind "p" is a p+ substrate tap, kind "n" an n+ tap in its own nwell.  With
    fill_well the nwell of an n ring also covers the inner area, as PMOS need.
    Pin "ring" lists the four sides on met1 and on li.

    An NMOS inside an open n ring needs a p+ tap inside the ring as well,
    because the latch-up check (LU.2) does not reach across an nwell.
    """
    check_kind(kind)
    check_width("ring_width", ring_width)
    for parameter, value in (("inner_width", inner_width), ("inner_height", inner_height)):
        check_grid(parameter, value)
        least = 2 * IMPLANT_ENCLOSURE + IMPLANT_MIN
        if kind == "n" and not fill_well:
            least = max(least, 2 * well_enclosure(ring_width) + NWELL_MIN_SPACE)
        if value < least - 1e-9:
            raise ValueError(f"{parameter} = {value} um is under the {least:g} um that the ring's hole needs")

    cell = layout.create_cell(name)
    pins = draw_ring(cell, kind, 0.0, 0.0, inner_width, inner_height, ring_width)

    if kind == "n":
        if fill_well:
            reach = ring_width + NWELL_ENCLOSURE
            box(cell, "nwell", -reach, -reach, inner_width + reach, inner_height + reach)
        else:
            enclosure = well_enclosure(ring_width)
            for rectangle in ring_boxes(0.0, 0.0, inner_width, inner_height, ring_width, enclosure, enclosure):
                box(cell, "nwell", *rectangle)

    return Primitive(cell, {"ring": pins["met1"] + pins["li"]})


def tap_strip(layout, name, kind, length, width=TAP_WIDTH):
    """Straight tap from (0, 0) to (length, width), contacted up to met1.

    Pin "tap" is the strip on met1 and on li.  An n strip sits in its own nwell.
    """
    check_kind(kind)
    check_width("width", width)
    check_grid("length", length)
    if length < STRIP_MIN_LENGTH - 1e-9:
        raise ValueError(f"length = {length} um is under the {STRIP_MIN_LENGTH:g} um that one contact needs")

    cell = layout.create_cell(name)
    draw_strip(cell, kind, 0.0, 0.0, length, width)
    if kind == "n":
        enclosure = well_enclosure(width)
        box(cell, "nwell", -enclosure, -enclosure, length + enclosure, width + enclosure)

    strip = kdb.DBox(0.0, 0.0, length, width)
    return Primitive(cell, {"tap": [("met1", strip), ("li", strip)]})

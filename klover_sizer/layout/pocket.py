# ============================================================================
# pocket.py  deep n-well pocket with isolated p-well and guard rings
# ============================================================================

from .geometry import Primitive, box
from .taps import (IMPLANT_ENCLOSURE, IMPLANT_MIN, NWELL_ENCLOSURE, TAP_WIDTH, check_grid,
                   check_width, draw_ring, grid_down, ring_boxes)

# ----------------------------------------------------------------------------
# Rules (um)
# ----------------------------------------------------------------------------

PTAP_TO_NWELL   = 0.13   # difftap.11
NWELL_INSIDE    = 1.03   # nwell.6, nwell ring inside the dnwell edge
NWELL_OUTSIDE   = 0.40   # nwell.5a, nwell ring outside the dnwell edge
DNWELL_SPACE    = 6.3    # dnwell.2, between two pockets' dnwell
DNWELL_TO_NWELL = 4.5    # nwell.7, any other nwell to the dnwell edge

# The bounding box is the nwell ring's outer edge, NWELL_OUTSIDE beyond the
# dnwell.  Between two pockets' boxes, and from a box to an unrelated nwell:
POCKET_GAP      = round(DNWELL_SPACE - 2 * NWELL_OUTSIDE, 4)
NWELL_GAP       = round(DNWELL_TO_NWELL - NWELL_OUTSIDE, 4)

# An NMOS in the inner area keeps its diffusion taps.DEVICE_CLEARANCE
# (0.27 um) from the inner edge, which also puts the nwell ring beyond the
# 0.34 um of difftap.9.  Nothing else in the pocket needs more.  A p+ tap
# outside the pocket, such as a substrate ring, keeps PTAP_TO_NWELL from
# the bounding box.

# An n-diffusion must lie within 15 um of a p+ tap contact (LU.2.1).
LATCHUP_REACH = 15.0


def dnw_pocket(layout, name, inner_width, inner_height, ring_width=TAP_WIDTH, well_tap_width=TAP_WIDTH):
    """Deep n-well pocket whose p+ ring has its inner edge on (0, 0)-(inner_width, inner_height).

    Pin "body" is the p+ ring (the isolated p-well), pin "well" the n+ ring
    in the nwell ring over the dnwell edge, each on met1 and on li.
    """
    check_width("ring_width", ring_width)
    check_width("well_tap_width", well_tap_width)
    for parameter, value in (("inner_width", inner_width), ("inner_height", inner_height)):
        check_grid(parameter, value)
        least = 2 * IMPLANT_ENCLOSURE + IMPLANT_MIN
        if value < least - 1e-9:
            raise ValueError(f"{parameter} = {value} um is under the {least:g} um that the p+ ring's hole needs")

    # Distances outwards from the inner edge
    nwell_in = round(ring_width + PTAP_TO_NWELL, 4)
    dnwell_edge = round(nwell_in + NWELL_INSIDE, 4)
    nwell_out = round(dnwell_edge + NWELL_OUTSIDE, 4)
    room = round(nwell_out - nwell_in - 2 * NWELL_ENCLOSURE, 4)
    if well_tap_width > room + 1e-9:
        raise ValueError(f"well_tap_width = {well_tap_width} um is over the {room:g} um that the nwell ring holds")
    well_tap_in = round(nwell_in + NWELL_ENCLOSURE + grid_down((room - well_tap_width) / 2), 4)

    cell = layout.create_cell(name)
    body = draw_ring(cell, "p", 0.0, 0.0, inner_width, inner_height, ring_width)
    well = draw_ring(cell, "n", -well_tap_in, -well_tap_in, inner_width + well_tap_in,
                     inner_height + well_tap_in, well_tap_width)

    for rectangle in ring_boxes(-nwell_in, -nwell_in, inner_width + nwell_in, inner_height + nwell_in,
                                round(nwell_out - nwell_in, 4)):
        box(cell, "nwell", *rectangle)
    box(cell, "dnwell", -dnwell_edge, -dnwell_edge, inner_width + dnwell_edge, inner_height + dnwell_edge)

    return Primitive(cell, {"body": body["met1"] + body["li"], "well": well["met1"] + well["li"]})

# ============================================================================
# mim.py  metal3 to metal4 MIM capacitor
# ============================================================================

import klayout.db as kdb

from .geometry import Primitive, box, cuts, nm

# ----------------------------------------------------------------------------
# Rules (um)
# ----------------------------------------------------------------------------

MIN_SIDE   = 1.00     # capm.1
MET3_GROW  = 0.14     # capm.3
VIA3       = 0.20
VIA3_SPACE = 0.20
VIA3_INSET = 0.14     # capm.4


def mim_cap(layout, name, w, l):
    """Draw a sky130_fd_pr__cap_mim_m3_1 with a capm of w by l, pins top (met4) and bottom (met3).

    Magic extracts w and l as the capm size, w along x.
    """
    for parameter, value in (("w", w), ("l", l)):
        if value < MIN_SIDE:
            raise ValueError(f"{parameter} {value} um is below the {MIN_SIDE} um capm minimum")
        try:
            nm(value)
        except ValueError as error:
            raise ValueError(f"{parameter}: {error}") from None

    cell = layout.create_cell(name)

    # plates
    plate = box(cell, "met3", -MET3_GROW, -MET3_GROW, w + MET3_GROW, l + MET3_GROW)
    box(cell, "capm", 0, 0, w, l)
    cuts(cell, "via3", (0, 0, w, l), VIA3, VIA3_SPACE, VIA3_INSET)
    top = box(cell, "met4", 0, 0, w, l)

    # The bottom plate is reached only on its rim outside the capm, because
    # vias and other metal3 must keep clear of the capm.
    rim = [
        kdb.DBox(plate.left, plate.bottom, 0, plate.top),
        kdb.DBox(w, plate.bottom, plate.right, plate.top),
        kdb.DBox(0, plate.bottom, w, 0),
        kdb.DBox(0, l, w, plate.top),
    ]
    return Primitive(cell, {"top": [("met4", top)], "bottom": [("met3", side) for side in rim]})

# ============================================================================
# resistor.py  xhigh_po poly resistor in series segments
# ============================================================================

from .geometry import Primitive, box, cuts, nm, snap

# ----------------------------------------------------------------------------
# Rules (um)
# ----------------------------------------------------------------------------

WIDTHS        = (0.35, 0.69, 1.41, 2.85, 5.73)
MIN_LENGTH    = 0.51     # body of L - 0.16 meets the 0.35 width rule
SEGMENT_SPACE = 0.48     # poly resistor to poly (poly.9), as the kit generator spaces them
HEAD          = 2.16     # contact head, poly end to body (Magic xpc extend rule)
SLOT_INSET    = 0.08     # licon slot to head edge
SLOT_WIDTH    = 0.19
SLOT_SPACE    = 0.52
NPC_GROW      = 0.095
PSDM_GROW     = 0.11
URPM_GROW     = 0.20
URPM_MIN      = 1.27
MCON          = 0.17
MCON_SPACE    = 0.19
MET1_MCON     = 0.06


def _slots(cell, x1, y1, x2, y2):
    """Licon slots across a head, long side along the resistor."""
    room = nm(x2) - nm(x1) - 2 * nm(SLOT_INSET)
    count = (room + nm(SLOT_SPACE)) // (nm(SLOT_WIDTH) + nm(SLOT_SPACE))
    span = count * SLOT_WIDTH + (count - 1) * SLOT_SPACE
    x = snap((x1 + x2 - span) / 2, up=False)
    for _ in range(count):
        box(cell, "licon", x, round(y1 + SLOT_INSET, 4), round(x + SLOT_WIDTH, 4), round(y2 - SLOT_INSET, 4))
        x = round(x + SLOT_WIDTH + SLOT_SPACE, 4)


def xhigh_po(layout, name, segments, length, width=0.35):
    """Draw a sky130_fd_pr__res_xhigh_po as segments in series, pins a and b on met1.

    length is the L of each segment as the schematic carries it. The third
    terminal is whatever well lies under the cell, and no tap is drawn.
    """
    if not isinstance(segments, int) or segments < 1:
        raise ValueError(f"segments must be a whole number of at least 1, not {segments!r}")
    if width not in WIDTHS:
        raise ValueError(f"width {width} um is not one of the kit's xhigh_po widths {WIDTHS}")
    if length < MIN_LENGTH:
        raise ValueError(f"length {length} um is below the {MIN_LENGTH} um minimum")
    try:
        nm(length)
    except ValueError as error:
        raise ValueError(f"length: {error}") from None

    # POLYRES is drawn exactly L long, ending on the inner edges of the licon
    # slots. Magic takes 0.08 of it back into each head and its device line
    # adds 0.16, so the extracted L, the schematic L and the marker agree.
    cell = layout.create_cell(name)
    pitch = round(width + SEGMENT_SPACE, 4)
    marker_end = round(HEAD - SLOT_INSET, 4)
    top = round(length + 2 * marker_end, 4)
    right = round((segments - 1) * pitch + width, 4)

    # segments and heads
    heads = []
    for index in range(segments):
        x1 = round(index * pitch, 4)
        x2 = round(x1 + width, 4)
        box(cell, "poly", x1, 0, x2, top)
        box(cell, "polyres", x1, marker_end, x2, round(marker_end + length, 4))
        bottom_head = (x1, 0, x2, HEAD)
        top_head = (x1, round(top - HEAD, 4), x2, top)
        for head in (bottom_head, top_head):
            _slots(cell, *head)
            box(cell, "li", *head)
        heads.append((bottom_head, top_head))

    # series joins at alternate ends
    for index in range(segments - 1):
        end = 1 if index % 2 == 0 else 0
        left_head = heads[index][end]
        right_head = heads[index + 1][end]
        box(cell, "li", left_head[0], left_head[1], right_head[2], right_head[3])

    # implants and markers
    box(cell, "npc", -NPC_GROW, -NPC_GROW, right + NPC_GROW, top + NPC_GROW)
    box(cell, "psdm", -PSDM_GROW, -PSDM_GROW, right + PSDM_GROW, top + PSDM_GROW)
    extra = max(URPM_GROW, snap((URPM_MIN - right) / 2))
    box(cell, "urpm", -extra, -URPM_GROW, right + extra, top + URPM_GROW)

    # terminals
    last_end = 1 if segments % 2 else 0
    pins = {}
    for terminal, head in (("a", heads[0][0]), ("b", heads[-1][last_end])):
        cuts(cell, "mcon", head, MCON, MCON_SPACE, MET1_MCON)
        pins[terminal] = [("met1", box(cell, "met1", *head))]
    return Primitive(cell, pins)

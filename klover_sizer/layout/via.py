# ============================================================================
# via.py  contact and via stacks from li up to met4
# ============================================================================

from .geometry import Primitive, box, nm

# ----------------------------------------------------------------------------
# Rules (um)
# ----------------------------------------------------------------------------

METALS = ["li", "met1", "met2", "met3", "met4"]

# minimum width and area of each routing layer
WIDTH = {"li": 0.17,   "met1": 0.14,  "met2": 0.14,   "met3": 0.30, "met4": 0.30}
AREA  = {"li": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24}

# Cut between a metal and the one above it.  Each enclosure pair is
# (on every side, on both sides in one direction).
CUTS = {
    "li":   {"layer": "mcon", "size": 0.17, "space": 0.19,
             "below": (0.0, 0.0),     "above": (0.03, 0.06)},
    "met1": {"layer": "via",  "size": 0.15, "space": 0.17,
             "below": (0.055, 0.085), "above": (0.055, 0.085)},
    "met2": {"layer": "via2", "size": 0.20, "space": 0.20,
             "below": (0.04, 0.085),  "above": (0.065, 0.065)},
    "met3": {"layer": "via3", "size": 0.20, "space": 0.20,
             "below": (0.06, 0.09),   "above": (0.065, 0.065)},
}


# ----------------------------------------------------------------------------
# Cut rows
# ----------------------------------------------------------------------------

def cut_count(span, size, space, enclosure):
    """How many cuts of a row fit along a span with the given end enclosure."""
    room = span - 2 * enclosure
    if room < size - 1e-9:
        return 0
    return int((room + space) / (size + space) + 1e-9)


def cut_row(low, high, size, space, enclosure):
    """Lower edges of the most cuts that fit between low and high, centred on the grid."""
    count = cut_count(high - low, size, space, enclosure)
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    slack = round((low + high - span) * 1000)
    start = (slack // 10) * 5 / 1000
    return [round(start + index * (size + space), 4) for index in range(count)]


def enclosures(metal):
    """Small and large enclosure of the cut above a metal, over both metals it joins."""
    rule = CUTS[metal]
    small = max(rule["below"][0], rule["above"][0])
    large = max(rule["below"][1], rule["above"][1])
    return small, large


def cut_array(cell, metal, x1, y1, x2, y2):
    """Fill a box with the cuts from metal to the next one up; return the count.

    The large enclosure goes on the axis where it costs fewest cuts.
    """
    rule = CUTS[metal]
    size, space = rule["size"], rule["space"]
    small, large = enclosures(metal)
    options = []
    for enclose_x, enclose_y in ((large, small), (small, large)):
        xs = cut_row(x1, x2, size, space, enclose_x)
        ys = cut_row(y1, y2, size, space, enclose_y)
        options.append((len(xs) * len(ys), xs, ys))
    count, xs, ys = max(options, key=lambda option: option[0])
    for x in xs:
        for y in ys:
            box(cell, rule["layer"], x, y, x + size, y + size)
    return count


# ----------------------------------------------------------------------------
# Stack
# ----------------------------------------------------------------------------

def via_stack(layout, name, bottom, top, width, height):
    """Metal plates from bottom to top over a width x height footprint, joined by cut arrays.

    The footprint's lower left corner is the cell origin.  Each drawn metal is
    a pin of the same name.
    """
    for parameter, metal in (("bottom", bottom), ("top", top)):
        if metal not in METALS:
            raise ValueError(f"{parameter} must be one of {METALS}, not {metal!r}")
    low, high = METALS.index(bottom), METALS.index(top)
    if high <= low:
        raise ValueError(f"top ({top}) must be above bottom ({bottom})")
    for parameter, value in (("width", width), ("height", height)):
        if value <= 0:
            raise ValueError(f"{parameter} must be positive, not {value}")
        try:
            nm(value)
        except ValueError:
            raise ValueError(f"{parameter} {value} um is off the 5 nm grid") from None

    metals = METALS[low:high + 1]
    for metal in metals:
        if min(width, height) < WIDTH[metal] - 1e-9:
            raise ValueError(f"width and height must be at least {WIDTH[metal]} um for {metal}")
        if width * height < AREA[metal] - 1e-9:
            raise ValueError(f"width x height must be at least {AREA[metal]} um2 for {metal}")
    for metal in metals[:-1]:
        rule = CUTS[metal]
        small, large = enclosures(metal)
        fits = max(
            min(cut_count(width, rule["size"], rule["space"], a), cut_count(height, rule["size"], rule["space"], b))
            for a, b in ((large, small), (small, large)))
        if fits < 1:
            need = rule["size"] + 2 * small, rule["size"] + 2 * large
            raise ValueError(
                f"width x height {width} x {height} um holds no {rule['layer']} cut "
                f"(needs {need[0]:.3f} x {need[1]:.3f} um)")

    cell = layout.create_cell(name)
    pins = {}
    for metal in metals:
        pins[metal] = [(metal, box(cell, metal, 0, 0, width, height))]
    for metal in metals[:-1]:
        cut_array(cell, metal, 0, 0, width, height)
    return Primitive(cell, pins)

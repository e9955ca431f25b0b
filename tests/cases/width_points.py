# ============================================================================
# width_points.py  random bias points of devices unlike the table device
# ============================================================================

from pathlib import Path

import numpy

from klover_sizer import lookup, tables
from offgrid_points import draw, rounded, write

OUT = Path(__file__).resolve().with_suffix(".csv")

SEED      = 3121
COUNT     = 12
DEVICES   = ("nfet_01v8", "pfet_01v8")
CORNERS   = ("ss_hot", "ff_cold", "fs_cold")

# (finger width in um, fingers), each drawn as the kit symbol draws it
SHAPES    = ((1.0, 1), (1.0, 8), (3.0, 1), (3.0, 22))

L_RANGE   = (tables.LENGTHS[0], tables.LENGTHS[-1])
VDS_RANGE = (tables.VDS[0], tables.VDS[-1])
VSB_RANGE = (tables.VSB[0], tables.VSB[-1])
GM_ID     = (5.0, 25.0)
GATE_SPAN = (0.05, 1.75)

COLUMNS = ("name", "device", "corner", "finger", "fingers", "l", "vgs", "vds", "vsb", "gm_id")


def points(rng, device, corner, finger, fingers):
    """COUNT points of one device shape, VGS set by the inverse lookup with the shape's own width."""
    table = lookup.load(device, corner=corner, finger=finger)
    width = finger * fingers
    found = []
    while len(found) < COUNT:
        l = draw(rng, *L_RANGE, tables.LENGTHS, logarithmic=True)
        vds = draw(rng, *VDS_RANGE, tables.VDS)
        vsb = draw(rng, *VSB_RANGE, tables.VSB)
        gm_id = rounded(rng.uniform(*GM_ID))
        try:
            vgs = rounded(lookup.lookup_vgs(table, gm_id=gm_id, l=l, vds=vds, vsb=vsb, w=width))
        except tables.TableError:
            continue

        # the lookup without the shift reads the same VGS, so both must stay on the grid
        if not GATE_SPAN[0] <= vgs <= GATE_SPAN[1]:
            continue
        name = f"{device[:4]}_{corner}_{finger:g}x{fingers}_{len(found):02d}"
        found.append((name, device, corner, f"{finger:g}", f"{fingers}", f"{l:g}", f"{vgs:g}", f"{vds:g}",
                      f"{vsb:g}", f"{gm_id:g}"))
    return found


def main():
    rng = numpy.random.default_rng(SEED)
    write(OUT, SEED, COLUMNS, [row for device in DEVICES for corner in CORNERS for finger, fingers in SHAPES
                               for row in points(rng, device, corner, finger, fingers)])


if __name__ == "__main__":
    main()

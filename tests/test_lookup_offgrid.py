# ============================================================================
# test_lookup_offgrid.py  table lookups at random off-grid points
# ============================================================================

import csv
from collections import Counter
from pathlib import Path
from typing import NamedTuple

import numpy
import pytest
from case_helpers import cases

from klover_sizer import lookup, rawfile, spice, tables

ROOT        = Path(__file__).resolve().parents[1]
POINTS_FILE = ROOT / "tests/cases/offgrid_points.csv"
LIMITS      = ROOT / "signoff/frontend.limits.toml"

TOLERANCE  = 0.02
MODERATE   = (4.0, 25.0)
CLEARANCE  = 1e-3
LEAST      = 50
CORNERS    = ("tt", "ss_hot", "ff_cold")
LOOKUPS    = {"id_w": "ID", "gm_id": "GM_ID", "gm_gds": "GM_GDS", "cgg": "CGG"}

# BSIM4 operating-point names read for each device
READ = ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo")

# measured misses, table against operating point
MISSES = {
    ("nfet_ff_cold_55", "id_w"):   "ID/W reads +2.83 % for a 3 um NMOS at L 0.188 um at ff_cold, VSB 0.55 V, where "
                                   "the kit's current has a kink between the L nodes 0.185 and 0.19",
    ("nfet_ff_cold_55", "gm_gds"): "gm/gds reads -3.55 % for a 3 um NMOS at L 0.188 um at ff_cold, VSB 0.55 V, at "
                                   "the same kink between the L nodes 0.185 and 0.19",
    ("pfet_ss_hot_26", "gm_gds"):  "gm/gds reads +4.00 % for a 3 um PMOS at L 0.72 um at ss_hot, VSB 0.076 V between "
                                   "its nodes 0 and 0.2 (0.04 % with VSB on either node)",
}


class Point(NamedTuple):
    device: str
    corner: str
    finger: float
    l:      float
    vgs:    float
    vds:    float
    vsb:    float


def read_points():
    lines = [line for line in POINTS_FILE.read_text().splitlines() if not line.startswith("#")]
    return {row["name"]: Point(row["device"], row["corner"], float(row["finger"]),
                               *(float(row[axis]) for axis in ("l", "vgs", "vds", "vsb")))
            for row in csv.DictReader(lines)}


POINTS = read_points()


# ----------------------------------------------------------------------------
# Direct operating points
# ----------------------------------------------------------------------------

def vector(index, point, part):
    return f"@m.xm{index}.m{tables.DEVICES[point.device]}[{part}]"


def instance(index, point, corner):
    sign = 1 if point.device.startswith("n") else -1
    request = tables.Request(point.device, corner.process, corner.temp, point.finger)

    # the table device, with a drain and gate of its own
    words = tables._instance(request, index, point.l, f"b{index}").split()
    words[1:3] = [f"d{index}", f"g{index}"]
    return [f"vg{index} g{index} 0 dc {sign * point.vgs:g}",
            f"vd{index} d{index} 0 dc {sign * point.vds:g}",
            f"vb{index} b{index} 0 dc {-sign * point.vsb:g}",
            " ".join(words)]


def circuit(corner, names):
    lines = [f"* off-grid points at {corner.name}", spice.header(corner)]
    for index, name in enumerate(names):
        lines += instance(index, POINTS[name], corner)
    return "\n".join(lines + [".end", ""])


def deck(groups):
    lines = ["* off-grid points", ".control", "set filetype=binary"]
    for corner, names in groups.items():
        saves = [vector(index, POINTS[name], part) for index, name in enumerate(names) for part in READ]
        lines.append(f"source {corner}.cir")

        # ngspice refuses a save line of more than about a thousand names
        lines += ["save " + " ".join(saves[start:start + 500]) for start in range(0, len(saves), 500)]
        lines += ["op", f"write {corner}.raw", "destroy all", "delete all", "remcirc"]
    return "\n".join(lines + [".endc", ".end", ""])


def simulate(folder):
    """ID/W, gm/ID, gm/gds and cgg per um of width of every point, from one ngspice run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corners = {corner.name: corner for corner in spice.corners(LIMITS)}
    groups = {}
    for name, point in POINTS.items():
        groups.setdefault(point.corner, []).append(name)
    for corner, names in groups.items():
        (folder / f"{corner}.cir").write_text(circuit(corners[corner], names))
    spice.run(deck(groups), folder, name="offgrid")

    found = {}
    for corner, names in groups.items():
        path = folder / f"{corner}.raw"
        if not path.is_file():
            pytest.fail(f"ngspice wrote no {path}")
        plot = rawfile.read(path)[-1]
        for index, name in enumerate(names):
            point = POINTS[name]
            read = {}
            for part in READ:
                read[part] = float(rawfile.device_vector(plot, vector(index, point, part))[0])
            width = tables.TABLE_FINGERS * point.finger
            found[name] = {"id_w":   abs(read["id"]) / width,
                           "gm_id":  read["gm"] / abs(read["id"]),
                           "gm_gds": read["gm"] / read["gds"],
                           "cgg":    (read["cgg"] + read["cgso"] + read["cgdo"] + read["cgbo"]) / width}
    return found


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("offgrid"))


@pytest.fixture(scope="module")
def table():
    loaded = {}

    def load(point):
        key = (point.device, point.corner, point.finger)
        if key not in loaded:
            loaded[key] = lookup.load(point.device, corner=point.corner, finger=point.finger)
        return loaded[key]

    return load


# ----------------------------------------------------------------------------
# The point set
# ----------------------------------------------------------------------------

def test_every_device_and_corner_has_its_points():
    counts = Counter((point.device, point.corner) for point in POINTS.values())
    short = {f"{device} at {corner}": counts[device, corner] for device in tables.DEVICES for corner in CORNERS
             if counts[device, corner] < LEAST}
    assert short == {}


def test_points_lie_between_grid_nodes():
    axes = {"l": tables.LENGTHS, "vgs": tables.VGS, "vds": tables.VDS, "vsb": tables.VSB}
    for name, point in POINTS.items():
        for axis, nodes in axes.items():
            nodes = numpy.array(nodes)
            value = getattr(point, axis)
            assert nodes[0] < value < nodes[-1], f"{name}: {axis} is not inside the grid"
            assert numpy.abs(nodes - value).min() > CLEARANCE, f"{name}: {axis} = {value:g} sits on a grid node"


def test_points_lie_in_moderate_and_strong_inversion(simulated):
    outside = {name: round(values["gm_id"], 2) for name, values in simulated.items()
               if not MODERATE[0] < values["gm_id"] <= MODERATE[1]}
    assert outside == {}


# ----------------------------------------------------------------------------
# Lookups against the operating point
# ----------------------------------------------------------------------------

@pytest.mark.parametrize(("name", "quantity"), cases(POINTS, tuple(LOOKUPS), MISSES))
def test_offgrid_lookup_agrees_with_operating_point(simulated, table, name, quantity):
    point = POINTS[name]
    looked = lookup.lookup(table(point), LOOKUPS[quantity], l=point.l, vgs=point.vgs, vds=point.vds, vsb=point.vsb)
    assert looked == pytest.approx(simulated[name][quantity], rel=TOLERANCE, abs=0)

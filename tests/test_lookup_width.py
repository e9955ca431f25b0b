# ============================================================================
# test_lookup_width.py  lookups of devices of other widths than the table's
# ============================================================================

import csv
import math
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy
import pytest
from case_helpers import cases

from klover_sizer import cli, lookup, oppoint, rawfile, spice, tables

ROOT        = Path(__file__).resolve().parents[1]
POINTS_FILE = ROOT / "tests/cases/width_points.csv"
LIMITS      = ROOT / "signoff/frontend.limits.toml"
PENDING     = ROOT / "signoff/pending"

TOLERANCES = {"id_w": 0.01, "gm_id": 0.01, "gm_gds": 0.02}
LOOKUPS    = {"id_w": "ID", "gm_id": "GM_ID", "gm_gds": "GM_GDS"}
CORNERS    = ("ss_hot", "ff_cold", "fs_cold")
SHAPES     = ((1.0, 1), (1.0, 8), (3.0, 1), (3.0, 22))
MODERATE   = (4.0, 26.0)
CLEARANCE  = 1e-3
LEAST      = 12
JOBS       = 3
HAND       = 1e-4

# BSIM4 operating-point names read for each device
READ = ("id", "gm", "gds")

# measured misses, lookup with the device's width against its operating point
MISSES = {
    ("nfet_ss_hot_3x22_08", "gm_gds"): "gm/gds reads -2.83 % at VDS 0.119 V, between the VDS nodes 0.1 and 0.15, "
                                       "as much as against the table's own device at the shifted VGS",
    ("nfet_ff_cold_3x1_01", "gm_gds"): "gm/gds reads -2.67 % at VDS 0.136 V, between the VDS nodes 0.1 and 0.15, "
                                       "as much as against the table's own device at the shifted VGS",
    ("pfet_fs_cold_1x1_03", "id_w"):   "ID/W reads +1.62 % for a 1 um one-finger PMOS at L 0.152 um, because the "
                                       "kit's delvto (17 mV here) is not a pure shift of VGS at the shortest L",
    ("pfet_fs_cold_1x8_11", "gm_gds"): "gm/gds reads -3.61 % at VDS 0.111 V, between the VDS nodes 0.1 and 0.15, "
                                       "as much as against the table's own device at the shifted VGS",
    ("pfet_fs_cold_3x1_10", "gm_gds"): "gm/gds reads +2.20 % at VDS 0.117 V, between the VDS nodes 0.1 and 0.15, "
                                       "as much as against the table's own device at the shifted VGS",
}


class Point(NamedTuple):
    device:  str
    corner:  str
    finger:  float
    fingers: int
    l:       float
    vgs:     float
    vds:     float
    vsb:     float

    @property
    def width(self):
        return self.finger * self.fingers


def read_points():
    lines = [line for line in POINTS_FILE.read_text().splitlines() if not line.startswith("#")]
    return {row["name"]: Point(row["device"], row["corner"], float(row["finger"]), int(row["fingers"]),
                               *(float(row[axis]) for axis in ("l", "vgs", "vds", "vsb")))
            for row in csv.DictReader(lines)}


POINTS = read_points()


def pending_rows():
    """The keys of signoff/pending, the first word of each line."""
    return [line.split()[0] for line in PENDING.read_text().splitlines() if line.strip()]


# ----------------------------------------------------------------------------
# Operating points, one ngspice run per corner
# ----------------------------------------------------------------------------

def vector(index, point, part):
    return f"@m.xm{index}.m{tables.DEVICES[point.device]}[{part}]"


def instance(index, point):
    sign = 1 if point.device.startswith("n") else -1
    return [f"vg{index} g{index} 0 dc {sign * point.vgs:g}",
            f"vd{index} d{index} 0 dc {sign * point.vds:g}",
            f"vb{index} b{index} 0 dc {-sign * point.vsb:g}",
            f"xm{index} d{index} g{index} 0 b{index} {tables.DEVICES[point.device]} w={point.width:g} "
            f"l={point.l:g} nf={point.fingers} " + oppoint.junctions(point.width, point.fingers)]


def deck(corner, names):
    lines = [f"* devices of other widths at {corner.name}", spice.header(corner)]
    for index, name in enumerate(names):
        lines += instance(index, POINTS[name])
    saves = [vector(index, POINTS[name], part) for index, name in enumerate(names) for part in READ]
    lines += [".control", "set filetype=binary"]

    # ngspice refuses a save line of more than about a thousand names
    lines += ["save " + " ".join(saves[start:start + 500]) for start in range(0, len(saves), 500)]
    lines += ["op", f"write {corner.name}.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def solve(corner, names, folder):
    """ID/W, gm/ID and gm/gds of every named point of one corner, from one ngspice run in folder."""
    spice.run(deck(corner, names), folder, name="width")
    path = folder / f"{corner.name}.raw"
    if not path.is_file():
        raise spice.SpiceError(f"ngspice wrote no {path}")
    plot = rawfile.read(path)[-1]
    found = {}
    for index, name in enumerate(names):
        point = POINTS[name]
        read = {}
        for part in READ:
            read[part] = float(rawfile.device_vector(plot, vector(index, point, part))[0])
        found[name] = {"id_w":   abs(read["id"]) / point.width,
                       "gm_id":  read["gm"] / abs(read["id"]),
                       "gm_gds": read["gm"] / read["gds"]}
    return found


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("width")
    corners = {corner.name: corner for corner in spice.corners(LIMITS)}
    groups = {}
    for name, point in POINTS.items():
        groups.setdefault(point.corner, []).append(name)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        runs = [pool.submit(solve, corners[corner], names, folder / corner) for corner, names in groups.items()]
        found = {}
        for run in runs:
            found.update(run.result())
    return found


@pytest.fixture(scope="module")
def table():
    loaded = {}

    def load(device, corner, finger):
        key = (device, corner, finger)
        if key not in loaded:
            loaded[key] = lookup.load(device, corner=corner, finger=finger)
        return loaded[key]

    return load


@pytest.fixture(scope="module")
def looked(table):
    """Every quantity of every point, looked up with the device's width and without it."""
    found = {}
    for name, point in POINTS.items():
        source = table(point.device, point.corner, point.finger)
        found[name] = {mode: {quantity: lookup.lookup(source, LOOKUPS[quantity], l=point.l, vgs=point.vgs,
                                                      vds=point.vds, vsb=point.vsb, w=width)
                              for quantity in LOOKUPS}
                       for mode, width in (("with", point.width), ("without", None))}
    return found


# ----------------------------------------------------------------------------
# Largest misses
# ----------------------------------------------------------------------------

def largest(misses):
    """The name and value of the miss of largest magnitude, from {name: miss}."""
    if not misses:
        raise ValueError("no miss to pick the largest from")
    bad = [name for name, value in misses.items() if not math.isfinite(value)]
    if bad:
        raise ValueError(f"the miss of {bad[0]} is not a finite number")
    name = max(misses, key=lambda key: abs(misses[key]))
    return name, misses[name]


def summary(simulated, looked):
    """The largest miss in percent of each corner and quantity, with and without the width.

    Each row holds the point of the largest miss, the miss and the count of misses past the tolerance.
    """
    rows = {}
    for corner in CORNERS:
        for quantity in LOOKUPS:
            for mode in ("without", "with"):
                misses = {name: 100 * (looked[name][mode][quantity] / simulated[name][quantity] - 1)
                          for name, point in POINTS.items() if point.corner == corner}
                beyond = sum(abs(miss) > 100 * TOLERANCES[quantity] for miss in misses.values())
                rows[corner, quantity, mode] = (*largest(misses), beyond)
    return rows


@pytest.mark.parametrize(("misses", "expected"), [
    ({"a": 1.0, "b": -2.0}, ("b", -2.0)),
    ({"a": -2.0, "b": 1.0}, ("a", -2.0)),
    ({"a": 0.5, "b": 0.7}, ("b", 0.7)),
    ({"a": 0.7, "b": 0.5}, ("a", 0.7)),
])
def test_largest_picks_the_miss_of_largest_magnitude(misses, expected):
    assert largest(misses) == expected


@pytest.mark.parametrize("misses", [{}, {"a": 1.0, "b": math.nan}, {"a": math.inf}])
def test_largest_refuses_no_miss_or_one_that_is_not_a_number(misses):
    with pytest.raises(ValueError):
        largest(misses)


# ----------------------------------------------------------------------------
# The point set
# ----------------------------------------------------------------------------

def test_every_device_shape_and_corner_has_its_points():
    counts = Counter((point.device, point.corner, point.finger, point.fingers) for point in POINTS.values())
    short = {f"{device} {finger:g} um x {fingers} at {corner}": counts[device, corner, finger, fingers]
             for device in tables.DEVICES for corner in CORNERS for finger, fingers in SHAPES
             if counts[device, corner, finger, fingers] < LEAST}
    assert short == {}


def test_no_point_is_the_table_device():
    assert [name for name, point in POINTS.items() if point.fingers == tables.TABLE_FINGERS] == []


def test_points_lie_between_grid_nodes():
    axes = {"l": tables.LENGTHS, "vds": tables.VDS, "vsb": tables.VSB}
    for name, point in POINTS.items():
        for axis, nodes in axes.items():
            nodes = numpy.array(nodes)
            value = getattr(point, axis)
            assert nodes[0] < value < nodes[-1], f"{name}: {axis} is not inside the grid"
            assert numpy.abs(nodes - value).min() > CLEARANCE, f"{name}: {axis} = {value:g} sits on a grid node"
        assert tables.VGS[0] < point.vgs < tables.VGS[-1], f"{name}: vgs is not inside the grid"


def test_points_lie_in_moderate_and_strong_inversion(simulated):
    outside = {name: round(values["gm_id"], 2) for name, values in simulated.items()
               if not MODERATE[0] < values["gm_id"] <= MODERATE[1]}
    assert outside == {}


def test_listed_misses_have_their_pending_rows():
    listed = {f"cases:width_{name}" for name, _ in MISSES}
    assert {key for key in pending_rows() if key.startswith("cases:width_")} == listed


# ----------------------------------------------------------------------------
# Lookups against the operating point
# ----------------------------------------------------------------------------

@pytest.mark.parametrize(("name", "quantity"), cases(POINTS, tuple(LOOKUPS), MISSES))
def test_lookup_with_width_agrees_with_operating_point(simulated, looked, name, quantity):
    assert looked[name]["with"][quantity] == pytest.approx(simulated[name][quantity], rel=TOLERANCES[quantity],
                                                           abs=0)


def test_width_shrinks_the_largest_current_miss(simulated, looked):
    rows = summary(simulated, looked)
    print("\nlargest misses in percent, lookup without w and with w, and the count past the tolerance")
    for (corner, quantity, mode), (name, miss, beyond) in rows.items():
        print(f"  {corner:8s} {quantity:7s} {mode:8s} {miss:+7.2f} {beyond:4d}  {name}")

    # every corner moves the threshold, so the current must miss without the width
    for corner in CORNERS:
        before, after = rows[corner, "id_w", "without"][1], rows[corner, "id_w", "with"][1]
        assert abs(before) > 100 * TOLERANCES["id_w"], corner
        assert abs(after) < abs(before), corner


# ----------------------------------------------------------------------------
# No shift at tt
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("device", sorted(tables.DEVICES))
@pytest.mark.parametrize("finger", tables.FINGERS)
def test_shift_is_exactly_zero_at_tt(table, device, finger):
    typical = table(device, "tt", finger)
    widths = (0.42, 1.0, 2.0, 3.0, 8.0, 66.0, 200.0)
    lengths = (0.15, 0.18, 0.5, 1.7, 4.0)
    assert [typical.shift(width, length) for width in widths for length in lengths] == [0.0] * 35
    grid = typical.shift(numpy.array(widths)[:, None], numpy.array(lengths)[None, :])
    assert (grid == 0.0).all()


@pytest.mark.parametrize("device", sorted(tables.DEVICES))
def test_lookups_at_tt_are_bit_for_bit_those_without_width(table, device):
    typical = table(device, "tt", 3.0)
    l, vds, vsb = numpy.array([0.16, 0.52, 3.3]), numpy.array([0.25, 0.9, 1.6]), numpy.array([0.0, 0.3, 0.7])
    vgs = numpy.array([0.55, 0.8, 1.1])
    for width in (1.0, 3.0, 66.0):
        for quantity in ("ID", "GM_ID", "GM_GDS", "VTH", "CGG"):
            with_width = lookup.lookup(typical, quantity, l=l, vgs=vgs, vds=vds, vsb=vsb, w=width)
            assert numpy.array_equal(with_width, lookup.lookup(typical, quantity, l=l, vgs=vgs, vds=vds, vsb=vsb))
        assert numpy.array_equal(lookup.lookup_vgs(typical, gm_id=12.0, l=l, vds=vds, vsb=vsb, w=width),
                                 lookup.lookup_vgs(typical, gm_id=12.0, l=l, vds=vds, vsb=vsb))
        assert numpy.array_equal(lookup.vgs_for_density(typical, 2e-6, l, vds, vsb, w=width),
                                 lookup.vgs_for_density(typical, 2e-6, l, vds, vsb))
    sized = lookup.operating(typical, 1, 0.5, 5e-6, 0.9)
    assert sized["vgs_shift"] == 0.0
    assert sized["vgs"] == lookup.vgs_for_density(typical, 5e-6 / 3.0, 0.5, 0.9)


# ----------------------------------------------------------------------------
# The shift by hand from the kit's card
# ----------------------------------------------------------------------------

def nfet_delvto_ss(w, l):
    return 0.015 * (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


def pfet_delvto_ss(w, l):
    return -0.01 * (0.0230 * 8 / l + 0.9770) * (0.028 * 7 / w + 0.972) * (0.0005 * 56 / (w * l) + 0.9995)


@pytest.mark.parametrize(("device", "delvto", "sign"), [("nfet_01v8", nfet_delvto_ss, 1.0),
                                                         ("pfet_01v8", pfet_delvto_ss, -1.0)])
def test_shift_of_one_narrow_finger_agrees_with_the_card_by_hand(table, device, delvto, sign):
    slow = table(device, "ss_hot", 1.0)
    assert slow.width == 2.0
    shift = slow.shift(1.0, 0.15)

    def agrees(value):
        return abs(value - shift) <= HAND

    hand = sign * (delvto(1.0, 0.15) - delvto(2.0, 0.15))
    assert agrees(hand), (hand, shift)
    assert shift > 2 * HAND
    assert agrees(shift + 0.99 * HAND) and agrees(shift - 0.99 * HAND)
    assert not agrees(shift + 1.01 * HAND) and not agrees(shift - 1.01 * HAND)

    # the table's width in place of the device's, and the opposite sign, must both be caught
    assert not agrees(sign * (delvto(2.0, 0.15) - delvto(2.0, 0.15)))
    assert not agrees(-hand)


# ----------------------------------------------------------------------------
# Whole fingers
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def slow(table):
    return table("nfet_01v8", "ss_hot", 1.0)


def test_whole_fingers_settle_on_the_count_of_their_own_width(slow):
    fingers, exact = lookup.whole_fingers(slow, 15.0, 0.5, 20e-6, 0.9)
    assert fingers == max(1, round(exact))
    again = lookup.fingers_for(slow, 15.0, 0.5, 20e-6, 0.9, w=fingers * slow.finger)
    assert again == pytest.approx(exact, rel=1e-9)
    assert max(1, round(again)) == fingers


@pytest.mark.parametrize("step", (2, 4, 5))
def test_whole_fingers_come_in_steps(slow, step):
    fingers, exact = lookup.whole_fingers(slow, 15.0, 0.5, 20e-6, 0.9, step=step)
    assert fingers % step == 0
    assert fingers == step * round(round(exact) / step)


def test_whole_fingers_keep_to_the_least_count(slow):
    fingers, exact = lookup.whole_fingers(slow, 15.0, 0.5, 20e-6, 0.9)
    assert lookup.whole_fingers(slow, 15.0, 0.5, 20e-6, 0.9, least=fingers + 5)[0] == fingers + 5
    assert lookup.whole_fingers(slow, 15.0, 0.5, 20e-6, 0.9, least=fingers - 1)[0] == fingers


def test_whole_fingers_that_do_not_settle_are_refused(slow):
    with pytest.raises(tables.TableError, match="did not settle in 1 passes"):
        lookup.whole_fingers(slow, 15.0, 0.5, 20e-6, 0.9, passes=1)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

QUERY = ("lookup", "nfet_01v8", "ID", "--corner", "ss_hot", "--l", "0.5", "--vgs", "0.7", "--vds", "0.9")


def answer(capsys, *extra):
    status = cli.main([*QUERY, *extra])
    out, err = capsys.readouterr()
    assert (status, err) == (0, "")
    return out


def test_width_and_finger_count_give_one_answer(capsys, table):
    width, fingers = answer(capsys, "--w", "3"), answer(capsys, "--fingers", "1")
    assert width == fingers
    expected = lookup.lookup(table("nfet_01v8", "ss_hot", 3.0), "ID", l=0.5, vgs=0.7, vds=0.9, w=3.0)
    assert width == f"{expected:.6g}\n"
    assert width != answer(capsys)


@pytest.mark.parametrize("width", ("0", "-2", "-0.5e-3"))
def test_width_that_is_not_positive_is_refused(capsys, width):
    status = cli.main([*QUERY, "--w", width])
    out, err = capsys.readouterr()
    assert status == 1
    assert out == ""
    assert len(err.splitlines()) == 1
    assert "--w must be a positive width" in err


def test_width_and_finger_count_together_are_refused(capsys):
    with pytest.raises(SystemExit) as stopped:
        cli.main([*QUERY, "--w", "3", "--fingers", "1"])
    assert stopped.value.code == 2
    assert "not allowed with argument" in capsys.readouterr().err

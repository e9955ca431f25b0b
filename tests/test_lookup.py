# ============================================================================
# test_lookup.py  device tables, lookup and sizing against ngspice
# ============================================================================

import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy
import pytest
from case_helpers import cases

from klover_sizer import cli, lookup, oppoint, spice, tables

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
TABLES = ROOT / "build/tables"
LIMITS = ROOT / "signoff/frontend.limits.toml"
SOURCE = TABLES / "nfet_01v8_w3_tt_27.npz"

TOLERANCE = 0.02
PRINTS = {
    "lookup_op.sp":    ("id", "i_drain", "gm", "gds", "cgg"),
    "lookup_caps.sp":  ("cgg", "cgs", "cgd", "cdd", "cdb"),
    "lookup_noise.sp": ("f_low", "f_high", "sth_low", "sth_high", "sfl_low", "sfl_high"),
}


class Point(NamedTuple):
    device: str
    finger: float
    l:      float
    vgs:    float
    vds:    float
    vsb:    float = 0.0


def table_path(device, finger=3.0, process="tt", temp=27.0):
    return tables.path_for(tables.Request(device, process, float(temp), float(finger)), TABLES)


def load(device, finger=3.0, process="tt", temp=27.0):
    path = table_path(device, finger, process, temp)
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run make tables")
    return lookup.read(path)


# ----------------------------------------------------------------------------
# Direct simulation of one device
# ----------------------------------------------------------------------------

def deck(case, device, fingers, finger, l, vgs, vds, vsb, corner):
    """A case deck with the kit's cards, the device drawn like the table device and its bias."""
    sign = 1 if device.startswith("n") else -1
    width = fingers * finger
    areas = dict(item.split("=") for item in oppoint.junctions(width, fingers).split())
    params = {"w_dut": width, "l_dut": l, "nf_dut": fingers,
              "ad_dut": float(areas["ad"]), "as_dut": float(areas["as"]),
              "pd_dut": float(areas["pd"]), "ps_dut": float(areas["ps"]),
              "v_gate": sign * vgs, "v_drain": sign * vds, "v_body": -sign * vsb}
    title, _, body = (CASES / case).read_text().partition("\n")
    lines = [title, spice.header(corner), *(f".param {name} = {value:.9g}" for name, value in params.items()),
             body.replace("MODEL", tables.DEVICES[device])]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def simulate(tmp_path_factory):
    typical = spice.corners(LIMITS)[0]
    done = {}

    def run(case, point, fingers=2):
        key = (case, point, fingers)
        if key not in done:
            folder = tmp_path_factory.mktemp(Path(case).stem)
            text = deck(case, point.device, fingers, point.finger, point.l, point.vgs, point.vds, point.vsb, typical)
            printed = spice.printed(spice.run(text, folder, name=Path(case).stem))
            missing = [name for name in PRINTS[case] if name not in printed]
            if missing:
                pytest.fail(f"{case} printed no {', '.join(missing)} (see {folder})")
            done[key] = printed
        return done[key]

    return run


def test_direct_device_is_drawn_like_the_table_device():
    request = tables.Request("nfet_01v8", "tt", 27.0, 3.0)
    drawn = tables._instance(request, 0, 0.5, "b0")
    assert oppoint.junctions(2 * 3.0, 2) in drawn
    assert f"nf={tables.TABLE_FINGERS} " in drawn and tables.TABLE_FINGERS == 2


# ----------------------------------------------------------------------------
# Lookups between grid nodes against the operating point
# ----------------------------------------------------------------------------

OFF_GRID = {
    "nfet_moderate": Point("nfet_01v8", 3.0, 0.42, 0.633, 0.55, 0.3),
    "nfet_weak":     Point("nfet_01v8", 1.0, 1.2,  0.285, 0.75, 0.1),
    "nfet_strong":   Point("nfet_01v8", 3.0, 0.22, 1.105, 1.35, 0.5),
    "pfet_weak":     Point("pfet_01v8", 3.0, 0.8,  0.615, 0.65, 0.1),
    "pfet_strong":   Point("pfet_01v8", 1.0, 2.5,  1.255, 0.45, 0.3),
}

# measured misses, table against operating point
OFF_GRID_MISSES = {
    ("pfet_weak", "gds"): "gds -2.8 % at gm/ID 27.9 S/A in weak inversion, between the L nodes 0.78 and 0.9999",
}


def test_off_grid_points_lie_between_nodes():
    for name, point in OFF_GRID.items():
        for axis, value in (("l", tables.LENGTHS), ("vgs", tables.VGS), ("vds", tables.VDS), ("vsb", tables.VSB)):
            nodes = numpy.array(value)
            wanted = getattr(point, axis)
            assert nodes[0] < wanted < nodes[-1], f"{name}: {axis} is not inside the grid"
            assert numpy.abs(nodes - wanted).min() > 1e-3, f"{name}: {axis} sits on a grid node"


def table_and_simulation(simulate, case, point, quantity):
    """A quantity of the table device from the table and from a direct run of the case deck."""
    table = load(point.device, point.finger)
    printed = simulate(case, point)
    looked = lookup.lookup(table, quantity.upper(), l=point.l, vgs=point.vgs, vds=point.vds, vsb=point.vsb)
    return looked * tables.TABLE_FINGERS * point.finger, printed[quantity]


@pytest.mark.parametrize(("name", "quantity"), cases(OFF_GRID, ("id", "gm", "gds", "cgg"), OFF_GRID_MISSES))
def test_off_grid_lookup_agrees_with_operating_point(simulate, name, quantity):
    looked, printed = table_and_simulation(simulate, "lookup_op.sp", OFF_GRID[name], quantity)
    assert looked == pytest.approx(abs(printed), rel=TOLERANCE, abs=0)


# ----------------------------------------------------------------------------
# Stored capacitances against AC runs
# ----------------------------------------------------------------------------

CAPACITANCE_POINTS = {
    "nfet_node":        Point("nfet_01v8", 3.0, 0.5,  0.7, 0.6, 0.2),
    "pfet_node":        Point("pfet_01v8", 3.0, 0.5,  0.9, 0.6, 0.2),
    "nfet_strong_node": Point("nfet_01v8", 3.0, 0.25, 1.1, 1.4, 0.4),
}

CAPACITANCE_MISSES = {
    ("nfet_strong_node", "cdb"): "cdb -6.4 % against the AC run at 0.36 mA, because the table holds derivatives at "
                                 "the internal nodes and the kit's drain and source resistance (nrd, nrs) "
                                 "degenerates the terminal values",
}


@pytest.mark.parametrize(("name", "quantity"),
                         cases(CAPACITANCE_POINTS, tuple(tables.CAPACITANCES), CAPACITANCE_MISSES))
def test_stored_capacitance_agrees_with_ac_run(simulate, name, quantity):
    looked, printed = table_and_simulation(simulate, "lookup_caps.sp", CAPACITANCE_POINTS[name], quantity)
    assert looked == pytest.approx(printed, rel=TOLERANCE, abs=0)


# ----------------------------------------------------------------------------
# Drain current noise against a direct .noise run
# ----------------------------------------------------------------------------

NOISE_POINTS = {
    "node":         Point("nfet_01v8", 3.0, 0.5, 0.7,  0.5),
    "between_vgs":  Point("nfet_01v8", 3.0, 0.5, 0.72, 0.5),
}

NOISE_MISSES = {}


@pytest.mark.parametrize(("name", "part"), cases(NOISE_POINTS, ("sth", "sfl"), NOISE_MISSES))
def test_noise_agrees_with_direct_noise_run(simulate, name, part):
    point = NOISE_POINTS[name]
    table = load(point.device, point.finger)
    printed = simulate("lookup_noise.sp", point)
    width = tables.TABLE_FINGERS * point.finger
    for band, frequency in (("low", 1e7), ("high", 1e8)):
        assert printed[f"f_{band}"] == pytest.approx(frequency, rel=1e-6, abs=0)
        looked = lookup.lookup(table, part.upper(), l=point.l, vgs=point.vgs, vds=point.vds, freq=frequency)
        wanted = printed[f"{part}_{band}"]
        assert looked * width == pytest.approx(wanted, rel=TOLERANCE, abs=0), f"at {frequency:g} Hz"


# ----------------------------------------------------------------------------
# Damaged tables
# ----------------------------------------------------------------------------

def source():
    if not SOURCE.is_file():
        pytest.fail(f"{SOURCE.relative_to(ROOT)} is missing: run make tables")
    return SOURCE


def rewrite(tmp_path, change):
    """A copy of the typical nfet table with change applied to its arrays and header."""
    with numpy.load(source(), allow_pickle=False) as archive:
        arrays = {name: archive[name] for name in archive.files}
    header = json.loads(str(arrays.pop("header")))
    change(arrays, header)
    path = tmp_path / SOURCE.name
    numpy.savez_compressed(path, header=numpy.array(json.dumps(header, sort_keys=True)), **arrays)
    return path


def test_unchanged_copy_reads_back(tmp_path):
    table = lookup.read(rewrite(tmp_path, lambda arrays, header: None))
    assert table.device == "nfet_01v8" and table.finger == 3.0


@pytest.mark.parametrize("quantity", ["gm", "sfl"])
def test_table_holding_nan_is_refused(tmp_path, quantity):
    def spoil(arrays, header):
        arrays[quantity] = arrays[quantity].copy()
        arrays[quantity][3, 20, 1, 0] = numpy.nan

    with pytest.raises(tables.TableError, match=f"{quantity} holds NaN or infinity"):
        lookup.read(rewrite(tmp_path, spoil))


def test_table_with_zero_current_is_refused(tmp_path):
    def spoil(arrays, header):
        arrays["id"] = arrays["id"].copy()
        arrays["id"][0, 0, 0, 0] = 0.0

    with pytest.raises(tables.TableError, match="id holds a value that is not positive"):
        lookup.read(rewrite(tmp_path, spoil))


def test_table_lacking_a_quantity_is_refused(tmp_path):
    with pytest.raises(tables.TableError, match="the table lacks cdb"):
        lookup.read(rewrite(tmp_path, lambda arrays, header: arrays.pop("cdb")))


def test_header_naming_another_grid_is_refused(tmp_path):
    def regrid(arrays, header):
        header["grid"]["vgs"] = [round(0.02 * step, 2) for step in range(91)]

    with pytest.raises(tables.TableError, match="the header names another grid"):
        lookup.read(rewrite(tmp_path, regrid))


def test_truncated_archive_is_refused(tmp_path):
    path = tmp_path / SOURCE.name
    data = source().read_bytes()
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(tables.TableError, match="not a readable table"):
        lookup.read(path)


def test_garbled_archive_is_refused(tmp_path):
    path = tmp_path / SOURCE.name
    path.write_text("nfet_01v8 table\n")
    with pytest.raises(tables.TableError, match="not a readable table"):
        lookup.read(path)


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(tables.TableError, match="no such table"):
        lookup.load("nfet_01v8", corner="tt", finger=3.0, folder=tmp_path)


# ----------------------------------------------------------------------------
# Requests just past each axis
# ----------------------------------------------------------------------------

INSIDE = {"l": 0.5, "vgs": 0.7, "vds": 0.5, "vsb": 0.0}
STEP = 1e-3

# quantity, axis, value just outside, message
OUTSIDE = [
    ("GM", "l",   0.15 - STEP, r"^l = 0\.149 is outside"),
    ("GM", "l",   4.0 + STEP,  r"^l = 4\.001 is outside"),
    ("GM", "vgs", -STEP,       r"^vgs = -0\.001 is outside"),
    ("GM", "vgs", 1.8 + STEP,  r"^vgs = 1\.801 is outside"),
    ("GM", "vds", 0.1 - STEP,  r"^vds = 0\.099 is outside"),
    ("GM", "vds", 1.8 + STEP,  r"^vds = 1\.801 is outside"),
    ("GM", "vsb", -STEP,       r"^vsb = -0\.001 is outside"),
    ("GM", "vsb", 0.8 + STEP,  r"^vsb = 0\.801 is outside"),
    ("STH", "l",   4.0 + STEP, r"^l = 4\.001 is outside"),
    ("STH", "vgs", -STEP,      r"^vgs( \(noise grid\))? = -0\.001 is outside"),
    ("STH", "vgs", 1.8 + STEP, r"^vgs( \(noise grid\))? = 1\.801 is outside"),
    ("STH", "vds", 0.2 - STEP, r"^vds \(noise grid\) = 0\.199 is outside"),
    ("SFL", "vds", 0.9 + STEP, r"^vds \(noise grid\) = 0\.901 is outside"),
    ("SFL", "vsb", STEP,       r"^vsb \(noise grid\) = 0\.001 is outside"),
    ("STH", "freq", 1e3 * (1 - STEP), r"^(log10\()?freq\)? = \S+ is outside"),
    ("SFL", "freq", 1e9 * (1 + STEP), r"^(log10\()?freq\)? = \S+ is outside"),
]


@pytest.fixture(scope="module")
def typical_nfet():
    return load("nfet_01v8")


@pytest.mark.parametrize(("quantity", "axis", "value", "message"), OUTSIDE,
                         ids=[f"{quantity}-{axis}-{value:g}" for quantity, axis, value, _ in OUTSIDE])
def test_request_just_outside_an_axis_fails(typical_nfet, quantity, axis, value, message):
    point = {**INSIDE, "freq": 1e6, axis: value}
    with pytest.raises(tables.TableError, match=message):
        lookup.lookup(typical_nfet, quantity, **point)


@pytest.mark.parametrize(("quantity", "axis", "value"), [
    ("GM", "l", 0.15), ("GM", "l", 4.0), ("GM", "vgs", 0.0), ("GM", "vgs", 1.8), ("GM", "vds", 0.1),
    ("GM", "vds", 1.8), ("GM", "vsb", 0.0), ("GM", "vsb", 0.8), ("STH", "vds", 0.2), ("SFL", "vds", 0.9),
    ("STH", "freq", 1e3), ("SFL", "freq", 1e9),
])
def test_request_on_the_last_node_is_read(typical_nfet, quantity, axis, value):
    point = {**INSIDE, "freq": 1e6, axis: value}
    assert lookup.lookup(typical_nfet, quantity, **point) > 0


def test_noise_request_without_frequency_fails(typical_nfet):
    with pytest.raises(tables.TableError, match="STH needs freq"):
        lookup.lookup(typical_nfet, "STH", l=0.5, vgs=0.7, vds=0.5)


def test_current_density_outside_the_vgs_range_fails(typical_nfet):
    largest = lookup.lookup(typical_nfet, "ID", l=0.5, vgs=1.8, vds=0.5)
    with pytest.raises(tables.TableError, match="lies outside the table's VGS range"):
        lookup.vgs_for_density(typical_nfet, largest * 1.01, l=0.5, vds=0.5)


@pytest.mark.parametrize(("name", "value"), [("id", 0.0), ("gm_id", -10.0), ("l", math.nan), ("vds", math.inf)])
def test_size_refuses_a_value_that_is_not_positive(typical_nfet, name, value):
    asked = {"gm_id": 15.0, "l": 0.5, "id": 50e-6, "vds": 0.6, name: value}
    with pytest.raises(tables.TableError, match=f"size needs a positive {name}"):
        lookup.size(typical_nfet, **asked)


# ----------------------------------------------------------------------------
# Building without ngspice or the kit
# ----------------------------------------------------------------------------

@pytest.fixture
def no_ngspice(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    assert shutil.which("ngspice") is None


def test_ngspice_version_without_ngspice_fails(no_ngspice):
    with pytest.raises(tables.TableError, match="ngspice is not on PATH"):
        tables.ngspice_version()


def test_table_build_without_ngspice_fails(no_ngspice, tmp_path):
    request = tables.Request("nfet_01v8", "tt", 27.0, 3.0)
    out = tmp_path / "tables" / f"{request.name}.npz"
    with pytest.raises(tables.TableError, match="ngspice is not on PATH"):
        tables.build(request, tmp_path / "run", out)
    assert not out.exists()


def test_spice_run_without_ngspice_fails(no_ngspice, tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        spice.run("* empty\n.end\n", tmp_path / "run")


def test_table_requests_for_kit_nokit_fail(tmp_path):
    limits = tmp_path / "nokit.limits.toml"
    limits.write_text('kind = "analog"\nkit  = "nokit"\n\n[[corner]]\nname    = "tt"\nprocess = "tt"\n'
                      'vdd     = 1.8\ntemp    = 27\n')
    with pytest.raises(spice.SpiceError, match="kit 'nokit' is not sky130"):
        tables.requests(limits)


# ----------------------------------------------------------------------------
# Two VGS roots for one gm/ID
# ----------------------------------------------------------------------------

@pytest.mark.parametrize(("candidates", "chosen"), [
    ([0.12, 0.55], 0.55),
    ([0.55, 0.12], 0.55),
    ([numpy.nan, 0.12, numpy.nan, 0.55], 0.55),
    ([0.55, numpy.nan, 0.12, numpy.nan], 0.55),
    ([numpy.nan, 0.3], 0.3),
])
def test_choose_root_takes_the_higher_vgs(candidates, chosen):
    assert lookup.choose_root(candidates) == pytest.approx(chosen)


def test_choose_root_works_row_by_row():
    rows = [[0.12, 0.55], [0.55, 0.12], [numpy.nan, 0.3]]
    assert lookup.choose_root(rows) == pytest.approx([0.55, 0.55, 0.3])


def test_choose_root_without_a_root_fails():
    with pytest.raises(tables.TableError, match="no VGS gives that value"):
        lookup.choose_root([[0.12, 0.55], [numpy.nan, numpy.nan]])


# short PMOS at ff 85 C, where leakage bends gm/ID down below its peak near VGS 0.24 V
TWO_ROOTS = Point("pfet_01v8", 3.0, 0.15, 0.0, 1.75, 0.2)


@pytest.fixture(scope="module")
def two_root_curve():
    table = load(TWO_ROOTS.device, TWO_ROOTS.finger, process="ff", temp=85.0)
    gates = numpy.array(tables.VGS)
    curve = lookup.lookup(table, "GM_ID", l=TWO_ROOTS.l, vgs=gates, vds=TWO_ROOTS.vds, vsb=TWO_ROOTS.vsb)
    return table, gates, curve


def test_lookup_vgs_takes_the_strong_inversion_root(two_root_curve):
    table, gates, curve = two_root_curve
    peak = int(numpy.argmax(curve))
    target = 0.5 * (curve[0] + curve[peak])
    below = numpy.flatnonzero(numpy.diff(numpy.sign(curve[: peak + 1] - target)))
    assert peak > 0 and len(below) >= 1, "the curve has no root below its peak"

    vgs = lookup.lookup_vgs(table, gm_id=target, l=TWO_ROOTS.l, vds=TWO_ROOTS.vds, vsb=TWO_ROOTS.vsb)
    reached = lookup.lookup(table, "GM_ID", l=TWO_ROOTS.l, vgs=vgs, vds=TWO_ROOTS.vds, vsb=TWO_ROOTS.vsb)
    assert reached == pytest.approx(target, rel=0.01)
    assert vgs > gates[peak]


def test_lookup_vgs_just_above_the_peak_fails(two_root_curve):
    table, _, curve = two_root_curve
    with pytest.raises(tables.TableError, match="is above the largest"):
        lookup.lookup_vgs(table, gm_id=1.01 * curve.max(), l=TWO_ROOTS.l, vds=TWO_ROOTS.vds, vsb=TWO_ROOTS.vsb)


def test_lookup_vgs_just_below_the_last_value_fails(two_root_curve):
    table, _, curve = two_root_curve
    with pytest.raises(tables.TableError, match="is below the smallest"):
        lookup.lookup_vgs(table, gm_id=0.99 * curve[-1], l=TWO_ROOTS.l, vds=TWO_ROOTS.vds, vsb=TWO_ROOTS.vsb)


# ----------------------------------------------------------------------------
# Sized devices against simulation
# ----------------------------------------------------------------------------

class Sizing(NamedTuple):
    device: str
    finger: float
    gm_id:  float
    l:      float
    id:     float
    vds:    float
    vsb:    float = 0.0


SIZINGS = {
    "nfet_node_length":     Sizing("nfet_01v8", 3.0, 15.0, 0.5,   50e-6, 0.6, 0.0),
    "pfet_node_length":     Sizing("pfet_01v8", 3.0, 10.0, 0.5,  100e-6, 0.6, 0.2),
    "nfet_between_lengths": Sizing("nfet_01v8", 3.0, 15.0, 0.42,  50e-6, 0.55, 0.3),
    "pfet_between_lengths": Sizing("pfet_01v8", 3.0, 25.0, 0.215,  1e-6, 0.9, 0.0),
}

SIZING_MISSES = {}


@pytest.fixture(scope="module")
def sized(simulate):
    done = {}

    def run(name):
        if name not in done:
            asked = SIZINGS[name]
            table = load(asked.device, asked.finger)
            device = lookup.size(table, gm_id=asked.gm_id, l=asked.l, id=asked.id, vds=asked.vds, vsb=asked.vsb)
            assert device["w"] == pytest.approx(device["fingers"] * asked.finger)
            point = Point(asked.device, asked.finger, asked.l, device["vgs"], asked.vds, asked.vsb)
            done[name] = device, simulate("lookup_op.sp", point, fingers=device["fingers"])
        return done[name]

    return run


@pytest.mark.parametrize(("name", "quantity"), cases(SIZINGS, ("id", "gm_id"), SIZING_MISSES))
def test_sized_device_agrees_with_simulation(sized, name, quantity):
    device, printed = sized(name)
    if quantity == "id":
        assert printed["i_drain"] == pytest.approx(SIZINGS[name].id, rel=TOLERANCE, abs=0)
    else:
        assert printed["gm"] / printed["id"] == pytest.approx(device["gm_id"], rel=TOLERANCE, abs=0)


# ----------------------------------------------------------------------------
# gm/ID between length nodes
# ----------------------------------------------------------------------------

# q/kT at 27 C, above which no MOSFET gm/ID can lie
THERMAL_LIMIT = 1.602176634e-19 / (1.380649e-23 * 300.15)
SHORT_PFET = Point("pfet_01v8", 3.0, 0.215, 0.5, 0.9, 0.0)


@pytest.mark.parametrize("vgs", [0.3, 0.4])
def test_gm_id_between_length_nodes_stays_below_q_over_kt(vgs):
    table = load(SHORT_PFET.device, SHORT_PFET.finger)
    looked = lookup.lookup(table, "GM_ID", l=SHORT_PFET.l, vgs=vgs, vds=SHORT_PFET.vds, vsb=SHORT_PFET.vsb)
    assert looked < THERMAL_LIMIT


def test_gm_id_between_length_nodes_agrees_with_operating_point(simulate):
    table = load(SHORT_PFET.device, SHORT_PFET.finger)
    printed = simulate("lookup_op.sp", SHORT_PFET)
    looked = lookup.lookup(table, "GM_ID", l=SHORT_PFET.l, vgs=SHORT_PFET.vgs, vds=SHORT_PFET.vds,
                           vsb=SHORT_PFET.vsb)
    assert looked == pytest.approx(printed["gm"] / printed["id"], rel=TOLERANCE, abs=0)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def command(*arguments):
    return subprocess.run([sys.executable, "-m", "klover_sizer.cli", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_cli_lookup_prints_one_number():
    table = load("nfet_01v8")
    done = command("lookup", "nfet_01v8", "GM_ID", "--corner", "tt", "--l", "0.42", "--vgs", "0.63",
                   "--vds", "0.55", "--vsb", "0.3")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert len(lines) == 1 and len(lines[0].split()) == 1, done.stdout
    expected = lookup.lookup(table, "GM_ID", l=0.42, vgs=0.63, vds=0.55, vsb=0.3)
    assert float(lines[0]) == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize(("option", "value", "axis"), [
    ("--l", "4.01", "l"), ("--vgs", "1.81", "vgs"), ("--vds", "0.09", "vds"), ("--vsb", "0.81", "vsb"),
])
def test_cli_lookup_outside_the_grid_names_the_axis(option, value, axis):
    load("nfet_01v8")
    point = {"--l": "0.42", "--vgs": "0.63", "--vds": "0.55", "--vsb": "0.3", option: value}
    options = [item for pair in point.items() for item in pair]
    done = command("lookup", "nfet_01v8", "GM_ID", "--corner", "tt", *options)
    assert done.returncode != 0
    assert done.stdout == ""
    assert re.search(rf"klover-sizer: {axis} = {re.escape(value)} is outside the grid", done.stderr), done.stderr


def test_cli_main_returns_one_for_a_table_error(capsys):
    load("nfet_01v8")
    status = cli.main(["lookup", "nfet_01v8", "GM", "--l", "0.5", "--vgs", "0.7", "--vds", "2.0"])
    assert status == 1
    assert "vds = 2 is outside the grid" in capsys.readouterr().err

# ============================================================================
# test_layout_disc.py  discriminator layout generator checks
# ============================================================================

import importlib.util
from collections import Counter

import klayout.db as kdb
import pytest

from layout_helpers import GENERATORS, Generator, assert_ports_on_metal, assert_refused, polygons, region

DISC_RECORD = {
    "block": "frontend",
    "disc": {
        "devices": {
            "gain":  {"kind": "p", "w": 4.0,  "l": 0.5,  "fingers": 4},
            "in":    {"kind": "n", "w": 6.0,  "l": 1.0,  "fingers": 2},
            "load":  {"kind": "p", "w": 12.0, "l": 1.5,  "fingers": 4},
            "outn":  {"kind": "n", "w": 1.0,  "l": 0.15, "fingers": 1},
            "outp":  {"kind": "p", "w": 2.0,  "l": 0.15, "fingers": 1},
            "pr":    {"kind": "n", "w": 1.0,  "l": 4.0,  "fingers": 1},
            "prs":   {"kind": "p", "w": 0.42, "l": 4.0,  "fingers": 1},
            "rep":   {"kind": "n", "w": 2.0,  "l": 0.5,  "fingers": 2},
            "rinvn": {"kind": "n", "w": 0.42, "l": 0.15, "fingers": 1},
            "rinvp": {"kind": "p", "w": 0.84, "l": 0.15, "fingers": 1},
            "rstn":  {"kind": "n", "w": 0.42, "l": 0.15, "fingers": 1},
            "rstp":  {"kind": "p", "w": 0.42, "l": 0.15, "fingers": 1},
            "sink":  {"kind": "n", "w": 2.0,  "l": 2.0,  "fingers": 2},
            "tail":  {"kind": "n", "w": 2.0,  "l": 2.0,  "fingers": 2},
        },
        "capacitors": {
            "cc": {"w": 13.25, "l": 13.25, "c": 359e-15},
        },
    },
}

GENERATOR = Generator("disc", DISC_RECORD)
PORTS = {"IN", "VTH", "VBL", "RST", "VB_DISC", "VB_PR", "OUT", "VDDA", "GNDA", "VDDD", "VSS"}
INNER = {"DIN", "D1", "O1", "O2"}

# gate (L, finger W) of every drawn finger, dummies included
GATES = Counter({
    (1.0, 3.0): 4 + 2,
    (1.5, 3.0): 8 + 2,
    (0.5, 1.0): 4 + 2,
    (2.0, 1.0): 2 + 2,
    (4.0, 1.0): 1,
    (4.0, 0.42): 1,
    (0.15, 0.42): 3,
    (0.15, 0.84): 1,
    (0.15, 1.0): 1,
    (0.15, 2.0): 1,
})


def load_generator():
    spec = importlib.util.spec_from_file_location("disc_layout", GENERATORS / "disc.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def gates(top, within=None):
    """Counter of (L, W) in um over the gate areas, optionally only those inside a region."""
    area = region(top, "poly") & region(top, "diff")
    if within is not None:
        area &= within
    return Counter((round(gate.bbox().width() / 1000, 3), round(gate.bbox().height() / 1000, 3))
                   for gate in area.each())


@pytest.fixture(scope="module")
def drawing():
    module = load_generator()
    return module.draw(module.disc_sizes(DISC_RECORD))


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def test_writes_one_top_cell(drawn):
    tops = [cell.name for cell in drawn.top_cells()]
    assert tops == ["disc"]


def test_ports_and_inner_nets_labelled_on_metal(drawn):
    assert_ports_on_metal(drawn.top_cell(), PORTS | INNER)


def test_within_area_budget(drawn):
    box = drawn.top_cell().dbbox()
    assert box.width() < 52 and box.height() < 25


def test_gates_as_recorded(drawn):
    assert gates(drawn.top_cell()) == GATES


def test_capacitor_as_recorded(drawn):
    plates = list(region(drawn.top_cell(), "capm").each())
    assert len(plates) == 1
    assert plates[0].bbox().width() == 13250 and plates[0].bbox().height() == 13250


def test_pocket_holds_only_the_pseudo_resistor_and_replica(drawn):
    top = drawn.top_cell()
    pockets = region(top, "dnwell")
    assert pockets.count() == 1
    assert gates(top, pockets) == Counter({(4.0, 1.0): 1, (0.5, 1.0): 2})


def test_digital_well_apart_from_the_pair(drawn, drawing):
    top = drawn.top_cell()
    wells = list(region(top, "nwell").each())
    short = {(0.15, 0.42), (0.15, 0.84), (0.15, 2.0)}
    digital = [well for well in wells if set(gates(top, kdb.Region(well))) & short]
    assert len(digital) == 1
    assert set(gates(top, kdb.Region(digital[0]))) == short
    halves = drawing.parts["amp"].boxes
    pair = kdb.DBox()
    for key in ("m1_left", "m2_left", "m2_right", "m1_right"):
        pair += halves[key]
    well = digital[0].bbox().to_dtype(0.001)
    assert pair.bottom - well.top > 4.0


@pytest.mark.parametrize("block, halves", [("amp", ("m1", "m2")), ("loads", ("m3", "m4"))])
def test_pairs_common_centroid(drawing, block, halves):
    boxes = drawing.parts[block].boxes
    centres = []
    for device in halves:
        left, right = boxes[f"{device}_left"], boxes[f"{device}_right"]
        assert round(left.width(), 4) == round(right.width(), 4) and left.bottom == right.bottom
        centres.append(round((left.center().x + right.center().x) / 2, 4))
    assert centres[0] == centres[1]


@pytest.mark.parametrize("unit", ["disc_in", "disc_load"])
def test_pair_halves_drawn_alike(drawn, unit):
    top = drawn.top_cell()
    placed = [inst for inst in top.each_inst() if inst.cell.name == unit]
    assert len(placed) == 4
    assert len({(inst.dcplx_trans.angle, inst.dcplx_trans.is_mirror()) for inst in placed}) == 1
    assert len({inst.dcplx_trans.disp.y for inst in placed}) == 1
    dummies = [inst for inst in top.each_inst() if inst.cell.name == f"{unit}_dummy"]
    xs = sorted(inst.dcplx_trans.disp.x for inst in placed)
    assert sorted(inst.dcplx_trans.disp.x for inst in dummies)[0] < xs[0]
    assert sorted(inst.dcplx_trans.disp.x for inst in dummies)[-1] > xs[-1]


def test_shapes_on_grid(drawn):
    for polygon in polygons(drawn.top_cell()):
        assert all(point.x % 5 == 0 and point.y % 5 == 0 for point in polygon.each_point_hull())


# ----------------------------------------------------------------------------
# Sizes follow the record
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("item, value, gate", [
    ("disc.devices.in.w",    8.0,  {(1.0, 4.0): 6}),
    ("disc.devices.load.l",  2.0,  {(2.0, 3.0): 10}),
    ("disc.devices.pr.l",    6.0,  {(6.0, 1.0): 1}),
    ("disc.devices.rep.w",   3.0,  {(0.5, 1.5): 2}),
    ("disc.devices.outp.w",  3.0,  {(0.15, 3.0): 1}),
    ("disc.devices.tail.fingers", 1, {(2.0, 2.0): 1}),
])
def test_gate_follows_record(tmp_path, item, value, gate):
    result, out = GENERATOR.run(tmp_path, GENERATOR.changed(item, value))
    assert result.returncode == 0, result.stderr
    layout = kdb.Layout()
    layout.read(str(out))
    found = gates(layout.top_cell())
    assert found != GATES
    for size, number in gate.items():
        assert found[size] == number


def test_capacitor_follows_record(tmp_path):
    result, out = GENERATOR.run(tmp_path, GENERATOR.changed("disc.capacitors.cc.w", 12.0))
    assert result.returncode == 0, result.stderr
    layout = kdb.Layout()
    layout.read(str(out))
    plate = next(region(layout.top_cell(), "capm").each()).bbox()
    assert (plate.width(), plate.height()) == (12000, 13250)


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("item", ["disc.devices.in.l", "disc.devices.load.w", "disc.devices.pr.fingers",
                                  "disc.devices.rstp.kind", "disc.capacitors.cc.l"])
def test_missing_size_named(tmp_path, item):
    assert_refused(GENERATOR.run(tmp_path, GENERATOR.changed(item, drop=True)), item)


def test_garbled_record(tmp_path):
    assert_refused(GENERATOR.run(tmp_path, text='{"disc": {"devices": '), "not valid JSON")


def test_nan_size_named(tmp_path):
    item = "disc.devices.sink.w"
    assert_refused(GENERATOR.run(tmp_path, GENERATOR.changed(item, float("nan"))), item)


@pytest.mark.parametrize("item", ["disc.devices.in.fingers", "disc.devices.load.fingers"])
def test_odd_pair_fingers_refused(tmp_path, item):
    assert_refused(GENERATOR.run(tmp_path, GENERATOR.changed(item, 3)), item)


def test_failure_removes_stale_layout(tmp_path):
    result, out = GENERATOR.run(tmp_path)
    assert result.returncode == 0 and out.exists()
    item = "disc.devices.gain.kind"
    assert_refused(GENERATOR.run(tmp_path, GENERATOR.changed(item, "n")), item)

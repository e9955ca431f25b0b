# ============================================================================
# test_layout_shaper.py  shaper layout generator checks
# ============================================================================

from collections import Counter

import pytest

from layout_helpers import SHAPER_RECORD, Generator, assert_ports_on_metal, assert_refused, polygons, region

GENERATOR = Generator("shaper", SHAPER_RECORD)
PORTS = {"IN", "OUT", "VB_SH", "VB_PR", "VDDA", "GNDA", "VSS"}


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def test_writes_one_top_cell(drawn):
    tops = [cell.name for cell in drawn.top_cells()]
    assert tops == ["shaper"]


def test_every_port_labelled_on_its_metal(drawn):
    assert_ports_on_metal(drawn.top_cell(), PORTS)


def test_no_deep_nwell_and_compact(drawn):
    top = drawn.top_cell()
    assert region(top, "dnwell").is_empty()
    box = top.dbbox()
    assert box.width() < 32 and box.height() < 26


def test_capacitors_as_recorded(drawn):
    plates = region(drawn.top_cell(), "capm")
    sides = sorted(round(plate.bbox().width() / 1000, 3) for plate in plates.each())
    assert sides == [1.43, 1.92, 2.09, 2.59]
    for plate in plates.each():
        assert plate.bbox().width() == plate.bbox().height()


def test_resistor_segments_as_recorded(drawn):
    bodies = region(drawn.top_cell(), "polyres")
    lengths = Counter(round(body.bbox().height() / 1000, 3) for body in bodies.each())
    assert lengths == {2.74: 1, 2.4: 8, 4.77: 4, 4.1: 4}


def test_transistor_gates(drawn):
    top = drawn.top_cell()
    gates = region(top, "poly") & region(top, "diff")
    # 4 + 8 + 8 driver fingers, 10 + 4 + 4 load fingers, the pseudo-resistor, two replica fingers and its source
    assert gates.count() == 42


def gate_sizes(gates):
    """Gates as (short side, long side) in um, counted."""
    return Counter(tuple(sorted((round(gate.bbox().width() / 1000, 3), round(gate.bbox().height() / 1000, 3))))
                   for gate in gates.each())


def test_pseudo_resistor_in_the_substrate_and_its_source_in_a_well(drawn):
    top = drawn.top_cell()
    gates = region(top, "poly") & region(top, "diff")
    wells = region(top, "nwell")
    # first driver, second and third drivers with the replica, the pseudo-resistor
    assert gate_sizes(gates.outside(wells)) == {(0.35, 3.0): 4, (0.5, 1.0): 18, (1.0, 1.0): 1}
    # loads and the replica source
    assert gate_sizes(gates.inside(wells)) == {(1.0, 1.0): 18, (0.42, 4.0): 1}


def test_shapes_on_grid(drawn):
    for polygon in polygons(drawn.top_cell()):
        assert all(point.x % 5 == 0 and point.y % 5 == 0 for point in polygon.each_point_hull())


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("item", ["shaper.devices.first_in.l", "shaper.devices.pseudo.w",
                                  "shaper.devices.replica.fingers", "shaper.devices.replica_source",
                                  "shaper.devices.third_load.fingers", "shaper.resistors.rsecond_fb.segments",
                                  "shaper.resistors.rs.l", "shaper.capacitors.cthird.w"])
def test_missing_size_named(tmp_path, item):
    assert_refused(GENERATOR.run(tmp_path, GENERATOR.changed(item, drop=True)), item)


def test_garbled_record(tmp_path):
    assert_refused(GENERATOR.run(tmp_path, text='{"shaper": {"devices": '), "not valid JSON")


def test_nan_size_named(tmp_path):
    item = "shaper.capacitors.cc.w"
    assert_refused(GENERATOR.run(tmp_path, GENERATOR.changed(item, float("nan"))), item)


def test_pmos_pseudo_resistor_refused(tmp_path):
    item = "shaper.devices.pseudo.kind"
    assert_refused(GENERATOR.run(tmp_path, GENERATOR.changed(item, "p")), item)


def test_replica_finger_apart_from_the_pseudo_resistor_refused(tmp_path):
    assert_refused(GENERATOR.run(tmp_path, GENERATOR.changed("shaper.devices.replica.w", 3.0)),
                   "shaper.devices.replica")


@pytest.mark.parametrize("item, value", [("shaper.resistors.rthird_in.segments", 3),
                                         ("shaper.resistors.rs.segments", 2)])
def test_segment_parity_refused(tmp_path, item, value):
    assert_refused(GENERATOR.run(tmp_path, GENERATOR.changed(item, value)), item)


def test_failure_removes_stale_layout(tmp_path):
    result, out = GENERATOR.run(tmp_path)
    assert result.returncode == 0 and out.exists()
    item = "shaper.devices.second_in.kind"
    assert_refused(GENERATOR.run(tmp_path, GENERATOR.changed(item, "p")), item)

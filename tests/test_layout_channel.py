# ============================================================================
# test_layout_channel.py  channel layout generator checks
# ============================================================================

import pytest

from layout_helpers import (CHANNEL_RECORD, Generator, assert_ports_on_metal, assert_refused, labels, polygons,
                            region)

GENERATOR = Generator("channel", CHANNEL_RECORD)
PORTS = {"IN", "CAL", "SHOUT", "VB_BLEED", "VB_LOAD", "VB_CASC", "VB_SF", "VB_SH", "VB_PR", "VDDA", "GNDA",
         "VSS"}


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def test_places_both_cells_once(drawn):
    assert [cell.name for cell in drawn.top_cells()] == ["channel"]
    top = drawn.top_cell()
    placed = [instance.cell.name for instance in top.each_inst()]
    assert placed.count("preamp") == 1 and placed.count("shaper") == 1


def test_every_port_labelled_on_its_metal(drawn):
    assert_ports_on_metal(drawn.top_cell(), PORTS)


def test_within_its_outline(drawn):
    box = drawn.top_cell().dbbox()
    assert box.width() <= 100 and box.height() <= 150


def test_calibration_capacitor(drawn):
    plates = [plate.bbox().to_dtype(0.001) for plate in region(drawn.top_cell(), "capm").each()]
    # Cf, the four shaper capacitors and the calibration capacitor
    assert len(plates) == 6
    assert any(abs(plate.width() - 3.01) < 1e-6 and abs(plate.height() - 3.01) < 1e-6 for plate in plates)


def test_shaper_output_far_from_the_input(drawn):
    found = labels(drawn.top_cell())
    (_, near), (_, far) = found["IN"], found["SHOUT"]
    assert (far - near).length() * drawn.dbu > 30


def test_preamplifier_drawn_as_on_its_own(drawn, tmp_path):
    alone = Generator("preamp", CHANNEL_RECORD).drawn(tmp_path)
    for name in ("diff", "poly", "li", "met1", "met2", "met3", "met4", "capm", "dnwell", "nwell"):
        here = region(drawn.cell("preamp"), name)
        there = region(alone.top_cell(), name)
        assert (here ^ there).is_empty(), name


def test_shapes_on_grid(drawn):
    for polygon in polygons(drawn.top_cell()):
        assert all(point.x % 5 == 0 and point.y % 5 == 0 for point in polygon.each_point_hull())


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("item", ["devices.in.w", "passives.cf.l", "shaper.capacitors.cal.w",
                                  "shaper.devices.first_load.l", "shaper.devices.replica_source.w",
                                  "shaper.resistors.rthird_fb.l"])
def test_missing_size_named(tmp_path, item):
    assert_refused(GENERATOR.run(tmp_path, GENERATOR.changed(item, drop=True)), item)


def test_failure_removes_stale_layout(tmp_path):
    result, out = GENERATOR.run(tmp_path)
    assert result.returncode == 0 and out.exists()
    assert_refused(GENERATOR.run(tmp_path, GENERATOR.changed("shaper.capacitors.cal.l", 0.5)),
                   "shaper.capacitors.cal")

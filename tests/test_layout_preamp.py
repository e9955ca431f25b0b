# ============================================================================
# test_layout_preamp.py  preamplifier layout generator checks
# ============================================================================

import copy
import json
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from klover_sizer.layout.layers import LABELS, LAYERS

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "designs/frontend/layout/preamp.py"
PORTS = {"IN", "FB", "OUT", "VB_BLEED", "VB_LOAD", "VB_CASC", "VB_SF", "VDDA", "GNDA", "VSS"}

RECORD = {
    "block": "frontend",
    "devices": {
        "in":    {"kind": "n", "w": 8.0, "l": 0.3, "fingers": 4},
        "casc":  {"kind": "n", "w": 4.0, "l": 0.3, "fingers": 2},
        "bleed": {"kind": "p", "w": 2.0, "l": 1.0, "fingers": 2},
        "load":  {"kind": "p", "w": 6.0, "l": 1.0, "fingers": 3},
        "sf":    {"kind": "n", "w": 6.0, "l": 0.3, "fingers": 3},
        "sink":  {"kind": "n", "w": 2.0, "l": 1.0, "fingers": 2},
    },
    "finger_width": 2.0,
    "passives": {
        "cf": {"c": 5e-15, "w": 1.5, "l": 1.5},
        "rf": {"r": 60e3, "segments": 2, "l": 4.0, "w": 0.35},
    },
}


def generate(tmp_path, record=RECORD, text=None):
    sizing = tmp_path / "frontend.json"
    sizing.write_text(text if text is not None else json.dumps(record))
    out = tmp_path / "gds" / "preamp.gds"
    result = subprocess.run([sys.executable, str(GENERATOR), "--sizing", str(sizing), "--out", str(out)],
                            capture_output=True, text=True, timeout=60)
    return result, out


def changed(path, value=None, drop=False):
    record = copy.deepcopy(RECORD)
    *parents, last = path.split(".")
    node = record
    for key in parents:
        node = node[key]
    if drop:
        del node[last]
    else:
        node[last] = value
    return record


def region(layout, cell, layer):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    result, out = generate(tmp_path_factory.mktemp("preamp"))
    assert result.returncode == 0, result.stderr
    layout = kdb.Layout()
    layout.read(str(out))
    return layout


def test_writes_one_top_cell(drawn):
    tops = [cell.name for cell in drawn.top_cells()]
    assert tops == ["preamp"]


def test_every_port_labelled_on_its_metal(drawn):
    top = drawn.top_cell()
    found = {}
    for metal, purpose in LABELS.items():
        shapes = region(drawn, top, LAYERS[metal])
        for shape in top.shapes(drawn.layer(*purpose)).each():
            if shape.is_text():
                point = kdb.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1, 1)
                assert not (kdb.Region(point) & shapes).is_empty(), f"{shape.text.string} is off {metal}"
                found[shape.text.string] = metal
    assert set(found) == PORTS


def test_three_pockets_and_compact(drawn):
    top = drawn.top_cell()
    assert region(drawn, top, LAYERS["dnwell"]).count() == 3
    box = top.dbbox()
    assert box.width() < 60 and box.height() < 60


def test_shapes_on_grid(drawn):
    top = drawn.top_cell()
    for index in drawn.layer_indexes():
        for polygon in kdb.Region(top.begin_shapes_rec(index)).each():
            assert all(point.x % 5 == 0 and point.y % 5 == 0 for point in polygon.each_point_hull())


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("item", ["devices.casc.l", "devices.in.w", "devices.load.fingers",
                                  "passives.rf.segments", "passives.cf.w"])
def test_missing_size_named(tmp_path, item):
    result, out = generate(tmp_path, changed(item, drop=True))
    assert result.returncode != 0
    assert item in result.stderr
    assert not out.exists()


def test_garbled_record(tmp_path):
    result, out = generate(tmp_path, text='{"devices": {"in": ')
    assert result.returncode != 0
    assert "not valid JSON" in result.stderr
    assert not out.exists()


def test_nan_size_named(tmp_path):
    result, out = generate(tmp_path, changed("devices.sf.w", float("nan")))
    assert result.returncode != 0
    assert "devices.sf.w" in result.stderr
    assert not out.exists()


def test_failure_removes_stale_layout(tmp_path):
    result, out = generate(tmp_path)
    assert result.returncode == 0 and out.exists()
    result, out = generate(tmp_path, changed("devices.in.kind", "p"))
    assert result.returncode != 0
    assert "devices.in.kind" in result.stderr
    assert not out.exists()

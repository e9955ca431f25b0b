# ============================================================================
# layout_helpers.py  shared records and checks for the layout tests
# ============================================================================

import copy
import json
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb

from klover_sizer.layout import geometry
from klover_sizer.layout.layers import LABELS, LAYERS

ROOT = Path(__file__).resolve().parents[1]
GENERATORS = ROOT / "designs/frontend/layout"

# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

PREAMP_RECORD = {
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

SHAPER_RECORD = {
    "block": "frontend",
    "shaper": {
        "devices": {
            "first_in":       {"kind": "n", "w": 12.0, "l": 0.35, "fingers": 4},
            "first_load":     {"kind": "p", "w": 10.0, "l": 1.0,  "fingers": 10},
            "second_in":      {"kind": "n", "w": 8.0,  "l": 0.5,  "fingers": 8},
            "second_load":    {"kind": "p", "w": 4.0,  "l": 1.0,  "fingers": 4},
            "third_in":       {"kind": "n", "w": 8.0,  "l": 0.5,  "fingers": 8},
            "third_load":     {"kind": "p", "w": 4.0,  "l": 1.0,  "fingers": 4},
            "pseudo":         {"kind": "n", "w": 1.0,  "l": 1.0,  "fingers": 1},
            "replica":        {"kind": "n", "w": 2.0,  "l": 0.5,  "fingers": 2},
            "replica_source": {"kind": "p", "w": 0.42, "l": 4.0,  "fingers": 1},
        },
        "resistors": {
            "rs":         {"segments": 1, "w": 0.35, "l": 2.74, "r": 20e3},
            "rsecond_in": {"segments": 4, "w": 0.35, "l": 2.4,  "r": 70e3},
            "rsecond_fb": {"segments": 4, "w": 0.35, "l": 4.77, "r": 140e3},
            "rthird_in":  {"segments": 4, "w": 0.35, "l": 2.4,  "r": 70e3},
            "rthird_fb":  {"segments": 4, "w": 0.35, "l": 4.1,  "r": 120e3},
        },
        "capacitors": {
            "cc":      {"w": 2.59, "l": 2.59, "c": 15e-15},
            "cfirst":  {"w": 1.43, "l": 1.43, "c": 5e-15},
            "csecond": {"w": 1.92, "l": 1.92, "c": 8.6e-15},
            "cthird":  {"w": 2.09, "l": 2.09, "c": 10e-15},
            "cal":     {"w": 3.01, "l": 3.01, "c": 20e-15},
        },
    },
}

# the channel reads both cells' entries from one record
CHANNEL_RECORD = {**PREAMP_RECORD, **SHAPER_RECORD}


# ----------------------------------------------------------------------------
# Cells and layers
# ----------------------------------------------------------------------------

def region(cell, name):
    """Merged shapes of a named layer in the cell and every cell below it."""
    return kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*LAYERS[name]))).merged()


def boxes(cell, name):
    index = cell.layout().layer(*LAYERS[name])
    return [shape.dbox for shape in cell.shapes(index).each()]


def edges(cell):
    """Left, bottom, right and top of every shape drawn in the cell itself, in database units."""
    for index in cell.layout().layer_indexes():
        for shape in cell.shapes(index).each():
            box = shape.bbox()
            yield from (box.left, box.bottom, box.right, box.top)


def polygons(cell):
    """Every polygon of the cell and the cells below it, layer by layer."""
    for index in cell.layout().layer_indexes():
        yield from kdb.Region(cell.begin_shapes_rec(index)).each()


def um(value):
    return round(value * 1000)


def alone(draw, *arguments, **options):
    """A primitive drawn into a layout of its own."""
    layout = geometry.new_layout()
    primitive = draw(layout, *arguments, **options)
    # the cell dies with its layout, so the layout rides along
    primitive.layout = layout
    return primitive


def labels(cell):
    """Port labels of the cell, as name: (metal, point)."""
    layout = cell.layout()
    found = {}
    for metal, purpose in LABELS.items():
        for shape in cell.shapes(layout.layer(*purpose)).each():
            if shape.is_text():
                found[shape.text.string] = (metal, shape.text.trans.disp)
    return found


def assert_ports_on_metal(cell, ports):
    """Exactly the given ports are labelled, each over a shape of its own metal."""
    found = labels(cell)
    assert set(found) == ports
    for name, (metal, point) in found.items():
        spot = kdb.Region(kdb.Box(point, point).enlarged(1, 1))
        assert not (spot & region(cell, metal)).is_empty(), f"{name} is off {metal}"


# ----------------------------------------------------------------------------
# Generators
# ----------------------------------------------------------------------------

class Generator:
    """A block generator run as a command on a record written to a scratch folder."""

    def __init__(self, cell, record):
        self.cell = cell
        self.record = record

    def run(self, tmp_path, record=None, text=None):
        if text is None:
            text = json.dumps(self.record if record is None else record)
        sizing = tmp_path / "frontend.json"
        sizing.write_text(text)
        out = tmp_path / "gds" / f"{self.cell}.gds"
        result = subprocess.run([sys.executable, str(GENERATORS / f"{self.cell}.py"), "--sizing", str(sizing),
                                 "--out", str(out)], capture_output=True, text=True, timeout=120)
        return result, out

    def changed(self, path, value=None, drop=False):
        """The record with one dotted item set to value, or dropped."""
        record = copy.deepcopy(self.record)
        *parents, last = path.split(".")
        node = record
        for key in parents:
            node = node[key]
        if drop:
            del node[last]
        else:
            node[last] = value
        return record

    def drawn(self, tmp_path):
        """The layout drawn from the generator's own record."""
        result, out = self.run(tmp_path)
        assert result.returncode == 0, result.stderr
        layout = kdb.Layout()
        layout.read(str(out))
        return layout


def assert_refused(run, words):
    """The run failed, named words on stderr and left no GDS behind."""
    result, out = run
    assert result.returncode != 0
    assert words in result.stderr
    assert not out.exists()

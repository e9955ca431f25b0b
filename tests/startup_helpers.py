# ============================================================================
# startup_helpers.py  start-up benches run on schematic netlists in tests
# ============================================================================

from pathlib import Path

import pytest

from klover_sizer import bench, spice

ROOT   = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "build/sizing/frontend_params.spice"
LIMITS = ROOT / "signoff/frontend.limits.toml"

CASES = [(corner, vdd) for corner in spice.corners(LIMITS) for vdd in (1.62, 1.8)]
IDS   = [f"{corner.name}@{vdd}" for corner, vdd in CASES]


def typical():
    return next(corner for corner in spice.corners(LIMITS) if corner.name == "tt")


def run_startup(deck, netlist, figures, corner, vdd, folder, change=None):
    """What a start-up bench prints on a cell's schematic netlist, with one line of the deck changed."""
    for path in (PARAMS, netlist):
        if not path.is_file():
            pytest.fail(f"{path.relative_to(ROOT)} is missing: run make before the tests")
    text = bench.assemble(deck, corner, vdd, includes=[PARAMS], netlists=[netlist])
    if change:
        assert change[0] in text
        text = text.replace(*change)
    printed = spice.printed(spice.run(text, folder, name="startup", timeout=600))
    missing = [name for name in figures if name not in printed]
    if missing:
        pytest.fail(f"the start-up bench printed no {', '.join(missing)} (see {folder})")
    return printed

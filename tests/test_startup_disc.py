# ============================================================================
# test_startup_disc.py  DIN after power-up at every corner and supply
# ============================================================================

import pytest

from startup_helpers import CASES, IDS, ROOT, run_startup, typical

BENCH   = ROOT / "benches/frontend/startup_disc.sp"
NETLIST = ROOT / "build/netlist/disc.spice"
FIGURES = ("din_offset_mv", "din_settle_ms")

# DIN within 0.5 mV of VBL within 1 ms of the supply ramp
SETTLED_MV = 0.5
SETTLE_MS  = 1.0
RESET_LINE = "vrst rst  0   pwl(0 0 {ramp} {vdd} {reset} {vdd} {reset + 100n} 0)"


@pytest.mark.parametrize(("corner", "vdd"), CASES, ids=IDS)
def test_din_settles_within_half_a_millivolt_in_a_millisecond(corner, vdd, tmp_path):
    printed = run_startup(BENCH, NETLIST, FIGURES, corner, vdd, tmp_path)
    assert printed["din_offset_mv"] <= SETTLED_MV
    assert printed["din_settle_ms"] <= SETTLE_MS


def test_without_the_reset_din_is_still_off_after_a_millisecond(tmp_path):
    printed = run_startup(BENCH, NETLIST, FIGURES, typical(), 1.8, tmp_path, change=(RESET_LINE, "vrst rst  0   0"))
    assert printed["din_offset_mv"] > SETTLED_MV
    assert printed["din_settle_ms"] > SETTLE_MS

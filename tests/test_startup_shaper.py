# ============================================================================
# test_startup_shaper.py  shaper first stage after power-up at every corner
# ============================================================================

import pytest

from startup_helpers import CASES, IDS, ROOT, run_startup, typical

BENCH   = ROOT / "benches/frontend/startup_shaper.sp"
NETLIST = ROOT / "build/netlist/shaper.spice"
FIGURES = ("o1_offset_mv", "o1_settle_ms")

# O1 within 1 mV of A1 within 1 ms of the supply ramp
SETTLED_MV = 1.0
SETTLE_MS  = 1.0
BIAS_LINE  = "ipr   vb_pr 0     {i_pr}"


@pytest.mark.parametrize(("corner", "vdd"), CASES, ids=IDS)
def test_o1_settles_within_a_millivolt_in_a_millisecond(corner, vdd, tmp_path):
    printed = run_startup(BENCH, NETLIST, FIGURES, corner, vdd, tmp_path)
    assert printed["o1_offset_mv"] <= SETTLED_MV
    assert printed["o1_settle_ms"] <= SETTLE_MS


def test_without_the_replica_current_o1_is_still_off_after_a_millisecond(tmp_path):
    # with no current from VB_PR the pseudo-resistor's gate is left to leakage and barely conducts
    change = (BIAS_LINE, "ipr   vb_pr 0     0")
    printed = run_startup(BENCH, NETLIST, FIGURES, typical(), 1.8, tmp_path, change=change)
    assert printed["o1_offset_mv"] > SETTLED_MV
    assert printed["o1_settle_ms"] > SETTLE_MS

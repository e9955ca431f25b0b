# ============================================================================
# test_startup_shaper.py  shaper first stage after power-up at every corner
# ============================================================================

from pathlib import Path

import pytest

from klover_sizer import bench, spice

ROOT    = Path(__file__).resolve().parents[1]
BENCH   = ROOT / "benches/frontend/startup_shaper.sp"
PARAMS  = ROOT / "build/sizing/frontend_params.spice"
NETLIST = ROOT / "build/netlist/shaper.spice"
LIMITS  = ROOT / "signoff/frontend.limits.toml"

# O1 within 1 mV of A1 within 1 ms of the supply ramp
SETTLED_MV = 1.0
SETTLE_MS  = 1.0
BIAS_LINE  = "ipr   vb_pr 0     {i_pr}"


def run(corner, vdd, folder, change=None):
    for path in (PARAMS, NETLIST):
        if not path.is_file():
            pytest.fail(f"{path.relative_to(ROOT)} is missing: run make before the tests")
    text = bench.assemble(BENCH, corner, vdd, includes=[PARAMS], netlists=[NETLIST])
    if change:
        assert change[0] in text
        text = text.replace(*change)
    printed = spice.printed(spice.run(text, folder, name="startup", timeout=600))
    missing = [name for name in ("o1_offset_mv", "o1_settle_ms") if name not in printed]
    if missing:
        pytest.fail(f"the start-up bench printed no {', '.join(missing)} (see {folder})")
    return printed


CASES = [(corner, vdd) for corner in spice.corners(LIMITS) for vdd in (1.62, 1.8)]


@pytest.mark.parametrize(("corner", "vdd"), CASES, ids=[f"{corner.name}@{vdd}" for corner, vdd in CASES])
def test_o1_settles_within_a_millivolt_in_a_millisecond(corner, vdd, tmp_path):
    printed = run(corner, vdd, tmp_path)
    assert printed["o1_offset_mv"] <= SETTLED_MV
    assert printed["o1_settle_ms"] <= SETTLE_MS


def test_without_the_replica_current_o1_is_still_off_after_a_millisecond(tmp_path):
    # with no current from VB_PR the pseudo-resistor's gate is left to leakage and barely conducts
    typical = next(corner for corner in spice.corners(LIMITS) if corner.name == "tt")
    printed = run(typical, 1.8, tmp_path, change=(BIAS_LINE, "ipr   vb_pr 0     0"))
    assert printed["o1_offset_mv"] > SETTLED_MV
    assert printed["o1_settle_ms"] > SETTLE_MS

# ============================================================================
# test_startup_disc.py  DIN after power-up at every corner and supply
# ============================================================================

from pathlib import Path

import pytest

from klover_sizer import bench, spice

ROOT    = Path(__file__).resolve().parents[1]
BENCH   = ROOT / "benches/frontend/startup_disc.sp"
PARAMS  = ROOT / "build/sizing/frontend_params.spice"
NETLIST = ROOT / "build/netlist/disc.spice"
LIMITS  = ROOT / "signoff/frontend.limits.toml"

# DIN within 0.5 mV of VBL within 1 ms of the supply ramp
SETTLED_MV = 0.5
SETTLE_MS  = 1.0
RESET_LINE = "vrst rst  0   pwl(0 0 {ramp} {vdd} {reset} {vdd} {reset + 100n} 0)"


def run(corner, vdd, folder, change=None):
    for path in (PARAMS, NETLIST):
        if not path.is_file():
            pytest.fail(f"{path.relative_to(ROOT)} is missing: run make before the tests")
    text = bench.assemble(BENCH, corner, vdd, includes=[PARAMS], netlists=[NETLIST])
    if change:
        assert change[0] in text
        text = text.replace(*change)
    printed = spice.printed(spice.run(text, folder, name="startup", timeout=600))
    missing = [name for name in ("din_offset_mv", "din_settle_ms") if name not in printed]
    if missing:
        pytest.fail(f"the start-up bench printed no {', '.join(missing)} (see {folder})")
    return printed


CASES = [(corner, vdd) for corner in spice.corners(LIMITS) for vdd in (1.62, 1.8)]


@pytest.mark.parametrize(("corner", "vdd"), CASES, ids=[f"{corner.name}@{vdd}" for corner, vdd in CASES])
def test_din_settles_within_half_a_millivolt_in_a_millisecond(corner, vdd, tmp_path):
    printed = run(corner, vdd, tmp_path)
    assert printed["din_offset_mv"] <= SETTLED_MV
    assert printed["din_settle_ms"] <= SETTLE_MS


def test_without_the_reset_din_is_still_off_after_a_millisecond(tmp_path):
    typical = next(corner for corner in spice.corners(LIMITS) if corner.name == "tt")
    printed = run(typical, 1.8, tmp_path, change=(RESET_LINE, "vrst rst  0   0"))
    assert printed["din_offset_mv"] > SETTLED_MV
    assert printed["din_settle_ms"] > SETTLE_MS

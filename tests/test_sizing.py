# ============================================================================
# test_sizing.py  first-cut preamplifier sizing against hand and simulation
# ============================================================================

import json
import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "designs/frontend"))

import sizing  # noqa: E402
from klover_sizer import bench, headroom, spice  # noqa: E402

RECORD = ROOT / "build/sizing/frontend.json"
PARAMS = ROOT / "build/sizing/frontend_params.spice"
NETLIST = ROOT / "build/netlist/preamp.spice"


# ----------------------------------------------------------------------------
# Hand model of the output pulse
# ----------------------------------------------------------------------------

def test_fast_amplifier_gives_the_rf_cf_decay_of_a_box_charge():
    # with an ideal amplifier only Rf Cf shapes the output of a 0.5 ns box
    tau = sizing.RF * sizing.CF
    closed_form = (1 / sizing.CF) * (tau / sizing.T_PULSE) * (1 - math.exp(-sizing.T_PULSE / tau))
    peak, rise = sizing.pulse_shape(gbw=1e14, cin=300e-15)
    assert peak == pytest.approx(closed_form, rel=0.01)
    assert rise == pytest.approx(0.8 * sizing.T_PULSE, rel=0.05)


def test_slower_amplifier_rises_slower_and_peaks_lower():
    fast = sizing.pulse_shape(gbw=5e9, cin=300e-15)
    slow = sizing.pulse_shape(gbw=1e9, cin=300e-15)
    assert slow[0] < fast[0] and slow[1] > fast[1]
    assert sizing.pulse_shape(gbw=5e9, cin=600e-15)[1] > fast[1]


# ----------------------------------------------------------------------------
# Hand figures against the pulse bench on the schematic
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    for path in (RECORD, PARAMS, NETLIST):
        if not path.is_file():
            pytest.fail(f"{path.relative_to(ROOT)} is missing: run make before the tests")
    typical = spice.corners(ROOT / "signoff/frontend.limits.toml")[0]
    return bench.simulate(ROOT / "benches/frontend/preamp_pulse.sp", typical, 1.8,
                          tmp_path_factory.mktemp("pulse"), includes=[PARAMS], netlists=[NETLIST])


def test_gain_agrees_with_hand_value(simulated):
    hand = json.loads(RECORD.read_text())["corners"]["tt@1.8"]["figures"]["gain_mv_fc"]
    ideal = 1e-15 / sizing.CF * 1e3
    # the hand value starts from 1/Cf (71 mV/fC) and takes off the Rf decay during the rise
    assert 0.5 * ideal < simulated["gain_mv_fc"] < ideal
    assert simulated["gain_mv_fc"] == pytest.approx(hand, rel=0.3)


def test_rise_time_agrees_with_hand_estimate(simulated):
    hand = json.loads(RECORD.read_text())["corners"]["tt@1.8"]["figures"]["rise_ns"]
    assert simulated["rise_ns"] == pytest.approx(hand, rel=0.35)


# ----------------------------------------------------------------------------
# Headroom failure names the device and corner
# ----------------------------------------------------------------------------

def test_sizing_that_cannot_close_names_device_and_corner(tmp_path, monkeypatch, capsys):
    # five times the follower current costs its VGS the load's headroom at the cold corner
    monkeypatch.setattr(sizing, "I_SF", 100e-6)
    with pytest.raises(SystemExit, match="headroom budget does not close"):
        sizing.main(["--out", str(tmp_path / "frontend.json"), "--work", str(tmp_path / "runs")])
    assert "load headroom at ss_cold@1.62" in capsys.readouterr().err
    assert not (tmp_path / "frontend.json").exists()


def test_first_cut_load_fails_at_fs_cold(tmp_path, monkeypatch, capsys):
    # the first cut's 24/1 um load at 10 uA leaves about 82 mV at fs and -40 C
    monkeypatch.setattr(sizing, "I_LOAD", 10e-6)
    monkeypatch.setattr(sizing, "I_BLEED", 30e-6)
    monkeypatch.setitem(sizing.DEVICES, "load", dict(sizing.DEVICES["load"], l=1.0))
    with pytest.raises(SystemExit, match="headroom budget does not close"):
        sizing.main(["--out", str(tmp_path / "frontend.json"), "--work", str(tmp_path / "runs")])
    errors = capsys.readouterr().err
    assert "load headroom at fs_cold@1.62" in errors
    assert "ss_cold" not in errors


def test_output_level_agrees_with_the_input_operating_point(simulated):
    # Rf holds OUT at the input VGS, less the 20 nA leakage across Rf (4 mV)
    nodes = json.loads(RECORD.read_text())["corners"]["tt@1.8"]["nodes"]
    assert simulated["base"] == pytest.approx(nodes["out"] - 20e-9 * sizing.RF, abs=0.01)


# ----------------------------------------------------------------------------
# Passives against the model card by hand
# ----------------------------------------------------------------------------

def test_rf_segments_give_200_kohm_by_hand():
    # xhigh_po at w = 0.35: 2 kOhm/sq body over an effective width of
    # 0.35 - 0.056 - 0.0672 * 0.34 um, and 188.2 / (0.294 - 0.0228 + 1.41) at each head
    rf = json.loads(RECORD.read_text())["passives"]["rf"]
    width = 0.35 - 0.056 - 0.0672 * (0.69 - 0.35)
    body = 2000 * (rf["l"] - 0.0592) / width
    heads = 2 * 188.2 / (width + 1.41)
    assert rf["segments"] * (body + heads) == pytest.approx(sizing.RF, rel=0.01)


def test_cf_side_gives_14_ff_by_hand():
    # cap_mim_m3_1 is 2 fF/um2 over the plate grown by 0.075 um on each edge
    cf = json.loads(RECORD.read_text())["passives"]["cf"]
    assert 2e-15 * (cf["w"] + 0.15) * (cf["l"] + 0.15) == pytest.approx(sizing.CF, rel=0.01)


# ----------------------------------------------------------------------------
# The rejected headroom fallback
# ----------------------------------------------------------------------------

def test_rf_from_the_cascode_node_would_leave_out_under_its_rule(tmp_path):
    # With Rf from Y, Y sits at the input VGS and OUT one follower VGS lower (design review S2)
    text = NETLIST.read_text()
    copy, cells = re.subn(r"^\.subckt preamp\b", ".subckt preamp_rf_from_y", text, flags=re.M)
    copy, ends = re.subn(r"^(XR1 \S+) OUT ", r"\1 Y ", copy, flags=re.M)
    assert cells == 1 and ends == 1, "the netlist no longer has one Rf segment ending on OUT"
    (tmp_path / "fallback.spice").write_text(copy)
    cold = next(corner for corner in spice.corners(ROOT / "signoff/frontend.limits.toml") if corner.name == "ss_cold")
    printed = bench.simulate(ROOT / "tests/cases/fallback_out_level.sp", cold, 1.62, tmp_path / "run",
                             includes=[PARAMS], netlists=[NETLIST, tmp_path / "fallback.spice"])
    assert printed["out_built"] - printed["sink_vdsat_built"] >= headroom.OUT_SWING
    assert printed["out_fallback"] - printed["sink_vdsat_fallback"] < headroom.OUT_SWING
    assert printed["out_fallback"] < 0.1

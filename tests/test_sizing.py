# ============================================================================
# test_sizing.py  preamplifier sizing against hand and simulation
# ============================================================================

import ast
import json
import math
import re
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "designs/frontend"))

import conditions  # noqa: E402
import preamp  # noqa: E402
import sizing  # noqa: E402
from klover_sizer import bench, headroom, spice  # noqa: E402

PARAMS = ROOT / "build/sizing/frontend_params.spice"
NETLIST = ROOT / "build/netlist/preamp.spice"
LIMITS = ROOT / "signoff/frontend.limits.toml"


# ----------------------------------------------------------------------------
# Loop of architecture section 4.1 by hand
# ----------------------------------------------------------------------------

def hand_loop(record, key, cdet):
    """Crossover, phase margin, DC gain and gain-bandwidth from two nodes, a follower and beta(s).

    X and Y are solved as a two-node cascode, the follower as one pole with its
    gate-source capacitance bootstrapped, and beta keeps Rf.
    """
    entry = record["corners"][key]
    devices = entry["devices"]
    passives = record["passives"]["corners"][entry["corner"]]
    rf, cf = passives["rf"], passives["cf"]
    follower, sink, load, casc, first, bleed = (devices[name] for name in ("sf", "sink", "load", "casc", "in", "bleed"))

    c_gate = follower["cgg"] - follower["cgd"]
    c_out = record["shaping"]["c_shaper"] + cf + sink["cdd"] + follower["cdd"] - follower["cgd"]
    c_y = load["cdd"] + casc["cdd"] + follower["cgd"]
    c_x = first["cdd"] + casc["cgs"] + casc["csb"] + bleed["cdd"]
    g_casc = casc["gm"] + casc["gmb"] + casc["gds"]

    frequencies = numpy.logspace(5, 10, 20001)
    s = 2j * math.pi * frequencies
    buffer = (follower["gm"] + s * c_gate) / (follower["gm"] + follower["gds"] + sink["gds"] + s * (c_gate + c_out))
    y_xx = first["gds"] + bleed["gds"] + g_casc + s * c_x
    y_yy = casc["gds"] + load["gds"] + s * (c_y + c_gate * (1 - buffer))
    amplifier = first["gm"] * g_casc / (y_xx * y_yy - casc["gds"] * g_casc) * buffer

    # the input's gate-drain capacitance is multiplied by the gain to X
    gain_x = first["gm"] / (g_casc / (1 + casc["gds"] / load["gds"]))
    c_in = cdet + first["cgg"] + first["cgd"] * gain_x
    loop = amplifier * (1 + s * rf * cf) / (1 + s * rf * (cf + c_in))

    crossing = numpy.nonzero(numpy.abs(loop) < 1)[0][0]
    dc = abs(amplifier[0])
    corner = numpy.nonzero(numpy.abs(amplifier) < dc / math.sqrt(2))[0][0]
    return (frequencies[crossing], 180 + math.degrees(numpy.angle(loop[crossing])), dc,
            dc * frequencies[corner])


@pytest.mark.parametrize("key", ["tt@1.8", "ss_hot_lowrc@1.62"])
@pytest.mark.parametrize("label, cdet", [("250", 250e-15), ("500", 500e-15)])
def test_loop_agrees_with_hand(record, key, label, cdet):
    # a factor of 2 in gm or in the Y capacitance moves the crossover by 40 % or more
    crossing, margin, _, _ = hand_loop(record, key, cdet)
    figures = record["corners"][key]["figures"]
    assert crossing == pytest.approx(figures[f"fc_{label}_hz"], rel=0.15)
    assert margin == pytest.approx(figures[f"pm_{label}_deg"], abs=5)


def test_gain_bandwidth_agrees_with_hand(record):
    _, _, dc, gbw = hand_loop(record, "tt@1.8", 500e-15)
    figures = record["corners"]["tt@1.8"]["figures"]
    assert dc == pytest.approx(figures["a0"], rel=0.05)
    assert gbw == pytest.approx(figures["gbw_hz"], rel=0.3)


def test_hand_loop_sees_a_halved_input(record):
    # the hand model is itself sensitive enough: half the input gm moves it past the tolerance
    halved = json.loads(json.dumps(record))
    halved["corners"]["tt@1.8"]["devices"]["in"]["gm"] /= 2
    crossing, _, _, _ = hand_loop(halved, "tt@1.8", 500e-15)
    assert abs(crossing / record["corners"]["tt@1.8"]["figures"]["fc_500_hz"] - 1) > 0.15


# ----------------------------------------------------------------------------
# Charge gain by hand against the pulse bench
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def simulated(record, tmp_path_factory):
    typical = spice.corners(LIMITS)[0]
    return bench.simulate(ROOT / "benches/frontend/preamp_pulse.sp", typical, 1.8,
                          tmp_path_factory.mktemp("pulse"), includes=[PARAMS], netlists=[NETLIST])


def test_charge_gain_agrees_with_hand(record, simulated):
    # Q on Cf plus the input capacitance over the loop gain, less the Rf Cf decay during the 0.5 ns box
    entry = record["corners"]["tt@1.8"]
    passives = record["passives"]["corners"]["tt"]
    cf, tau = passives["cf"], passives["rf"] * passives["cf"]
    c_in = 250e-15 + entry["devices"]["in"]["cgg"]
    decay = tau / conditions.T_PULSE * (1 - math.exp(-conditions.T_PULSE / tau))
    hand = 1e-15 / (cf + (cf + c_in) / entry["figures"]["a0"]) * decay * 1e3
    assert simulated["gain_mv_fc"] == pytest.approx(hand, rel=0.15)
    assert simulated["gain_mv_fc"] < 1e-15 / cf * 1e3


def test_output_level_agrees_with_the_input_operating_point(record, simulated):
    # Rf holds OUT at the input VGS, less the 20 nA leakage across Rf
    nodes = record["corners"]["tt@1.8"]["nodes"]
    assert simulated["base"] == pytest.approx(nodes["out"], abs=0.01)


# ----------------------------------------------------------------------------
# Reference figures recomputed
# ----------------------------------------------------------------------------

def test_cf_holds_the_largest_charge_in_the_out_swing():
    cf = preamp.feedback_capacitor()
    assert cf == pytest.approx(14e-15)
    assert conditions.Q_MAX / cf <= preamp.OUT_SWING < conditions.Q_MAX / (cf - 0.5e-15)


def test_rf_sets_the_feedback_decay():
    assert preamp.feedback_resistor(14e-15) == pytest.approx(200e3)


def test_shaper_weights_by_hand():
    # CR-RC^2 of unit gain: the squared response integrates to 1/(32 tau) for white series
    # noise and 3 tau/32 for white parallel noise, and a step peaks at 2 e^-2
    series, parallel = preamp.shaper_weights(3e-9)
    peak = 2 * math.exp(-2)
    assert series == pytest.approx(1 / 32 / peak ** 2, rel=0.005)
    assert parallel == pytest.approx(3 / 32 / peak ** 2, rel=0.005)


def test_input_current_needed_by_hand():
    # white series ENC = sqrt(4kT gamma / gm * C^2 * series / tau) / q at 27 C
    series, _ = preamp.shaper_weights(preamp.TAU_SHAPER)
    ctotal = 320e-15
    current = preamp.input_current_needed({"gm_id": 20.0}, ctotal)
    gm = 20.0 * current
    noise = 4 * 1.380649e-23 * 300.15 * preamp.GAMMA / gm * ctotal ** 2 * series / preamp.TAU_SHAPER
    assert math.sqrt(noise) / 1.602176634e-19 == pytest.approx(preamp.SERIES_SHARE * preamp.ENC_LIMIT, rel=0.01)


def test_rf_temperature_factor_follows_the_older_model_set():
    assert conditions.rf_temperature_factor(-40) == pytest.approx(1.110)
    assert conditions.rf_temperature_factor(27) == pytest.approx(1.0)
    assert conditions.rf_temperature_factor(85) == pytest.approx(0.924)
    assert 1.0 < conditions.rf_temperature_factor(0) < 1.110


# ----------------------------------------------------------------------------
# Headroom failures name the device and corner
# ----------------------------------------------------------------------------

def test_follower_current_that_lowers_out_names_the_rule_and_corner(tmp_path, monkeypatch, capsys):
    # 100 uA in the follower sink costs OUT its room over the sink at the hot corners
    monkeypatch.setattr(preamp, "I_SF", 100e-6)
    with pytest.raises(SystemExit, match="headroom budget does not close"):
        sizing.main(["--out", str(tmp_path / "frontend.json"), "--work", str(tmp_path / "runs")])
    errors = capsys.readouterr().err
    assert "OUT level at ss_hot@1.62" in errors
    assert "tt@" not in errors
    assert not (tmp_path / "frontend.json").exists()


def test_strong_inversion_load_fails_first_at_fs_cold(tmp_path, monkeypatch, capsys):
    # a long load at gm/ID 8 needs more VSD than fs devices at -40 C and 1.62 V leave it
    monkeypatch.setitem(preamp.DEVICES, "load", dict(preamp.DEVICES["load"], gm_id=8.0, l=1.0))
    with pytest.raises(SystemExit, match="headroom budget does not close"):
        sizing.main(["--out", str(tmp_path / "frontend.json"), "--work", str(tmp_path / "runs")])
    errors = capsys.readouterr().err.splitlines()
    assert errors[0].startswith("sizing: load headroom at fs_cold@1.62")
    assert not any("@1.8" in line for line in errors)


# ----------------------------------------------------------------------------
# Passives against the model card by hand
# ----------------------------------------------------------------------------

def test_rf_segments_give_200_kohm_by_hand(record):
    # xhigh_po at w = 0.35: 2 kOhm/sq body over an effective width of
    # 0.35 - 0.056 - 0.0672 * 0.34 um, and 188.2 / (0.294 - 0.0228 + 1.41) at each head
    rf = record["passives"]["rf"]
    width = 0.35 - 0.056 - 0.0672 * (0.69 - 0.35)
    body = 2000 * (rf["l"] - 0.0592) / width
    heads = 2 * 188.2 / (width + 1.41)
    assert rf["segments"] * (body + heads) == pytest.approx(rf["r"], rel=0.01)


def test_cf_side_gives_14_ff_by_hand(record):
    # cap_mim_m3_1 is 2 fF/um2 over the plate grown by 0.075 um on each edge
    cf = record["passives"]["cf"]
    assert 2e-15 * (cf["w"] + 0.15) * (cf["l"] + 0.15) == pytest.approx(cf["c"], rel=0.01)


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
    cold = next(corner for corner in spice.corners(LIMITS) if corner.name == "ss_cold")
    printed = bench.simulate(ROOT / "tests/cases/fallback_out_level.sp", cold, 1.62, tmp_path / "run",
                             includes=[PARAMS], netlists=[NETLIST, tmp_path / "fallback.spice"])
    assert printed["out_built"] - printed["sink_vdsat_built"] >= headroom.OUT_SWING
    assert printed["out_fallback"] - printed["sink_vdsat_fallback"] < headroom.OUT_SWING
    assert printed["out_fallback"] < 0.1


# ----------------------------------------------------------------------------
# Imports of the sizing modules
# ----------------------------------------------------------------------------

DESIGN = ROOT / "designs/frontend"
CELLS = ("preamp", "shaper", "disc")


def imports(folder):
    """Top-level names imported by each module of a folder, at module level or inside a function."""
    found = {}
    for path in sorted(folder.glob("*.py")):
        names = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.Import):
                names |= {alias.name.split(".")[0] for alias in node.names}
            elif isinstance(node, ast.ImportFrom) and node.level == 0:
                names.add(node.module.split(".")[0])
        found[path.stem] = names
    return found


def import_cycles(folder):
    """Every cycle of imports among the modules of a folder, each once and from its first name."""
    found = imports(folder)
    graph = {name: sorted(names & found.keys()) for name, names in found.items()}
    cycles = set()

    def walk(path):
        for following in graph[path[-1]]:
            if following == path[0]:
                cycles.add(tuple(path))
            elif following > path[0] and following not in path:
                walk([*path, following])

    for name in graph:
        walk([name])
    return sorted(cycles)


def test_no_sizing_module_imports_one_that_imports_it_back():
    assert import_cycles(DESIGN) == []


def test_a_cell_imports_only_the_conditions_the_tool_and_the_cells_before_it():
    found = imports(DESIGN)
    assert set(found) == {"conditions", "sizing", *CELLS}, "every cell module must be placed in CELLS"
    outside = set(sys.stdlib_module_names) | {"numpy", "klover_sizer"}
    assert found["conditions"] <= outside
    for index, cell in enumerate(CELLS):
        assert found[cell] - outside <= {"conditions", *CELLS[:index]}, cell


def test_the_cycle_finder_reports_a_pair_that_imports_each_other(tmp_path):
    (tmp_path / "first.py").write_text("import math\n\nimport second\n")
    (tmp_path / "second.py").write_text("def late():\n    from first import value\n    return value\n")
    (tmp_path / "third.py").write_text("import first\n")
    assert import_cycles(tmp_path) == [("first", "second")]

# ============================================================================
# test_disc.py  discriminator sizing against hand values and its rules
# ============================================================================

import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "designs/frontend"))

import disc  # noqa: E402
from klover_sizer import mismatch, spice  # noqa: E402

RECORD = ROOT / "build/sizing/frontend.json"
LIMITS = ROOT / "signoff/frontend.limits.toml"

# gate oxide of the 1.8 V devices and the overlap per um of gate edge, from the kit's nfet card
TOX = 4.148e-9
EPSILON_OX = 3.9 * 8.854e-12
THERMAL_27 = 1.380649e-23 * 300.15 / 1.602176634e-19


@pytest.fixture(scope="module")
def record():
    if not RECORD.is_file():
        pytest.fail(f"{RECORD.relative_to(ROOT)} is missing: run make before the tests")
    return json.loads(RECORD.read_text())


# ----------------------------------------------------------------------------
# Hand comparisons
# ----------------------------------------------------------------------------

def test_coupling_loss_agrees_with_the_capacitive_divider(record):
    sized = record["disc"]
    pair = sized["devices"]["in"]
    gate = EPSILON_OX / TOX * pair["w"] * pair["l"] * 1e-12
    # the channel of a pair device in moderate inversion holds about 2/3 of the oxide capacitance,
    # and the tail, which follows the gate by half, takes half of it away
    hand_din = 1 / 3 * gate + disc.WIRING_DIN
    cc = sized["capacitors"]["cc"]["c"]
    hand_loss = hand_din / (cc + hand_din)
    predicted_loss = 1 - record["corners"]["tt@1.8"]["disc"]["coupling"]
    assert predicted_loss == pytest.approx(hand_loss, rel=0.4)


def pseudo_resistance_simulated(corner, work):
    """R of the pseudo-resistor at DIN = VBL from one operating point, its gate from the replica diode."""
    _, w_rep, l_rep, nf_rep = disc.FIXED["rep"]
    _, w_pr, l_pr, _ = disc.FIXED["pr"]
    deck = "\n".join([
        "* pseudo-resistor at its operating point", spice.header(corner, vdd=1.8),
        "vdd vdd 0 1.8", f"vbl vbl 0 {disc.VBL}", f"vdin din 0 {disc.VBL + 1e-4}",
        f"irep vdd gpr {disc.I_REPLICA:g}",
        f"xrep gpr gpr vbl vbl sky130_fd_pr__nfet_01v8 w={w_rep} l={l_rep} nf={nf_rep}",
        f"xpr din gpr vbl vbl sky130_fd_pr__nfet_01v8 w={w_pr} l={l_pr}",
        ".control", "option gmin=1e-18", "op", "let pr_current = -i(vdin)", "print pr_current", ".endc", ".end", ""])
    printed = spice.printed(spice.run(deck, work, name="pseudo"))
    return 1e-4 / abs(printed["pr_current"])


def test_high_pass_corner_agrees_with_c_over_the_pseudo_resistor_conductance(record, tmp_path):
    typical = [corner for corner in spice.corners(LIMITS) if corner.name == "tt"][0]
    resistance = pseudo_resistance_simulated(typical, tmp_path)
    found = record["corners"]["tt@1.8"]["disc"]
    total = record["disc"]["capacitors"]["cc"]["c"] + found["c_din_f"]
    hand = 1 / (2 * math.pi * resistance * total)
    assert found["high_pass_hz"] == pytest.approx(hand, rel=0.3)


def test_pair_offset_agrees_with_pelgrom_from_one_sampled_size(record):
    # the spread sampled at 4 x 1 um, scaled by Pelgrom's law to the pair's area
    pair = record["disc"]["devices"]["in"]
    stored = mismatch.load("nfet_01v8")
    sizes = list(zip(stored.arrays["width"], stored.arrays["length"]))
    sampled = float(stored.arrays["sigma_vth"][sizes.index((4.0, 1.0))])
    hand = sampled * math.sqrt(4.0 * 1.0 / (pair["w"] * pair["l"]))
    assert record["corners"]["tt@1.8"]["disc"]["offset_pair_v"] == pytest.approx(hand, rel=0.1)


# ----------------------------------------------------------------------------
# Rules of the coupling node, the firing and the offset
# ----------------------------------------------------------------------------

def figures(**changes):
    found = {"high_pass_hz": 500.0, "coupling": disc.RATIO / (disc.RATIO + 1), "offset_fc": 0.05,
             "delay_parts": {name: {"delay_ns": 2.0} for name in disc.DELAY_CHARGES}}
    found.update({name: 2.0 for name in disc.DELAY_CHARGES})
    found.update(changes)
    return found


def test_rules_pass_a_design_inside_them():
    assert disc.shortfalls("tt@1.8", "tt", figures()) == []


@pytest.mark.parametrize(("change", "item"), [
    ({"high_pass_hz": disc.HIGH_PASS_LIMIT * 1.001}, "high-pass corner"),
    ({"offset_fc": disc.Q_OFFSET * 1e15 * 1.001}, "offset"),
    ({"coupling": disc.RATIO / (disc.RATIO + 1) - 0.0201}, "coupling loss"),
])
def test_a_figure_just_past_its_rule_is_a_shortfall(change, item):
    short = disc.shortfalls("tt@1.8", "tt", figures(**change))
    assert len(short) == 1 and item in str(short[0]) and "tt@1.8" in str(short[0])


@pytest.mark.parametrize("change", [
    {"high_pass_hz": disc.HIGH_PASS_LIMIT * 0.999},
    {"offset_fc": disc.Q_OFFSET * 1e15 * 0.999},
    {"coupling": disc.RATIO / (disc.RATIO + 1) - 0.0199},
])
def test_a_figure_just_inside_its_rule_passes(change):
    assert disc.shortfalls("tt@1.8", "tt", figures(**change)) == []


def test_offset_rule_holds_at_the_threshold_corners_only():
    high = figures(offset_fc=0.2)
    assert disc.shortfalls("fs_cold@1.8", "fs_cold", high) == []
    assert len(disc.shortfalls("ss_cold@1.8", "ss_cold", high)) == 1


@pytest.mark.parametrize("name", sorted(disc.DELAY_CHARGES))
def test_a_charge_that_does_not_fire_is_a_shortfall(name):
    found = figures(**{name: None})
    found["delay_parts"][name] = {"delay_ns": None, "reason": "O1 comes closest to D1 at 0.6 V"}
    short = disc.shortfalls("ss_hot@1.8", "ss_hot", found)
    assert len(short) == 1 and "no fire" in str(short[0]) and name in str(short[0]) and "0.6 V" in str(short[0])


@pytest.mark.parametrize("missing", ["high_pass_hz", "coupling", "offset_fc", *sorted(disc.DELAY_CHARGES)])
def test_a_missing_figure_fails(missing):
    found = figures()
    del found[missing]
    with pytest.raises(KeyError):
        disc.shortfalls("tt@1.8", "tt", found)


def test_every_corner_meets_the_rules_in_the_record(record):
    for key, entry in record["corners"].items():
        assert disc.shortfalls(key, entry["corner"], entry["disc"]) == [], key


def test_disc_current_fits_the_budget_at_every_corner(record):
    for key, entry in record["corners"].items():
        assert entry["disc"]["idd_ua"] <= 45.0, key
        assert entry["disc"]["idd_ua"] == pytest.approx((disc.I_TAIL + disc.I_SECOND) * 1e6, rel=0.1), key


# ----------------------------------------------------------------------------
# Delay
# ----------------------------------------------------------------------------

def test_second_stage_agrees_with_c_dv_over_i(record):
    # at 3 fC M6 is off almost at once, so the sink alone takes O2 from VDDA to VDDD / 2; M6's single
    # finger of 1 um has the drain of the load's two fingers of the same L, so the load's cdd stands for it
    found = record["corners"]["tt@1.8"]["disc"]
    gates = sum(EPSILON_OX / TOX * disc.FIXED[name][1] * disc.FIXED[name][2] * 1e-12 for name in ("outn", "outp"))
    capacitance = gates + found["devices"]["load"]["cdd"] + found["devices"]["sink"]["cdd"]
    hand = capacitance * 0.9 / found["devices"]["sink"]["id"] * 1e9
    assert found["delay_parts"]["delay_3fc_ns"]["second_stage_ns"] == pytest.approx(hand, rel=0.35)


@pytest.mark.parametrize("fingers, share", [(1, 2.0), (2, 1.0), (3, 4 / 3), (4, 1.0), (8, 1.0)])
def test_drain_share_against_the_two_finger_table(fingers, share):
    assert disc.drain_share(fingers) == pytest.approx(share)


def test_delay_parts_add_up_at_every_corner(record):
    for key, entry in record["corners"].items():
        for name in disc.DELAY_CHARGES:
            parts = entry["disc"]["delay_parts"][name]
            if entry["disc"][name] is None:
                assert parts["reason"], key
                continue
            total = parts["crossing_to_trip_ns"] + parts["second_stage_ns"] + parts["inverter_ns"]
            assert entry["disc"][name] == pytest.approx(total), key


def test_a_pulse_under_the_threshold_gives_no_delay_and_its_reason(record):
    from conditions import Tables, diode_vgs

    typical = [corner for corner in spice.corners(LIMITS) if corner.name == "tt"][0]
    tables = Tables(typical)
    devices = record["disc"]["devices"]
    vb = diode_vgs(tables("n", 1.0), devices["tail"]["fingers"], devices["tail"]["l"], disc.I_TAIL)
    stages = disc.Stages(tables, devices, 1.8, vb)
    found = record["corners"]["tt@1.8"]["disc"]
    shape = found["shout_pulse"]
    times = [time * 1e-9 for time in shape["times_ns"]]
    din = [disc.VBL + found["coupling"] * 0.6 * volt * 1e-3 for volt in shape["mv_per_fc"]]
    result = stages.delay(times, din, found["vth_v"])
    assert result["delay_ns"] is None and "under VTH" in result["reason"]

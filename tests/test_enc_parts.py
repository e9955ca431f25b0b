# ============================================================================
# test_enc_parts.py  thermal and flicker parts of the input device's ENC
# ============================================================================

import copy
import json
import math
import re
import sys
from pathlib import Path

import numpy
import pytest

from klover_sizer import check, rawfile, spice

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "designs/frontend"))

import preamp  # noqa: E402

CASES = ROOT / "tests/cases"
NETLIST = check.NETLIST
CASE = json.loads((CASES / "check_record.json").read_text())
PARTS = [f"enc_in_{part}_{cdet}_e" for cdet in check.DETECTORS for part in ("thermal", "flicker")]


def typical():
    return next(corner for corner in spice.corners(check.LIMITS) if corner.name == "tt")


def agreeing(record=CASE):
    return {key: {figure: check.predicted(record, key, figure)[0] for figure in check.TOLERANCES}
            for key in record["corners"]}


def line_of(lines, figure, key):
    found = [line for line in lines if re.match(rf"(PASS|FAIL) {re.escape(figure)} at {key}:", line)]
    assert len(found) == 1, lines
    return found[0]


def failed(lines):
    """Figures of the failed lines."""
    return [line.split()[1] for line in lines if line.startswith("FAIL ")]


# ----------------------------------------------------------------------------
# Lines of the check
# ----------------------------------------------------------------------------

def test_every_part_is_compared_at_ten_percent():
    assert [figure for figure in check.TOLERANCES if figure.startswith("enc_in_")] == PARTS
    assert all(check.TOLERANCES[figure] == check.Tolerance(10.0) for figure in PARTS)


@pytest.mark.parametrize("figure", PARTS)
@pytest.mark.parametrize("first, second", [("tt@1.62", "tt@1.8"), ("tt@1.8", "tt@1.62")])
def test_worst_part_is_the_larger_of_the_two_supplies(figure, first, second):
    simulated = agreeing()
    simulated[first][figure] *= 1.06
    simulated[second][figure] *= 0.885
    lines, _ = check.compare(CASE, simulated)
    assert f"worst {figure}: -11.5 % at {second} (tolerance 10 %)" in lines
    assert failed(lines) == [figure]


@pytest.mark.parametrize("figure", PARTS)
@pytest.mark.parametrize("value, reason", [(None, "the record has no corners.tt@1.8.figures."),
                                           ("74.5", "'74.5', not a number"), (math.nan, "nan")])
def test_missing_or_garbled_part_in_the_record_fails(figure, value, reason):
    record = copy.deepcopy(CASE)
    figures = record["corners"]["tt@1.8"]["figures"]
    if value is None:
        del figures[figure]
    else:
        figures[figure] = value
    lines, _ = check.compare(record, agreeing())
    assert line_of(lines, figure, "tt@1.8").startswith(f"FAIL {figure} at tt@1.8: ")
    assert reason in line_of(lines, figure, "tt@1.8")
    assert line_of(lines, figure, "tt@1.62").startswith("PASS")
    assert failed(lines) == [figure]


@pytest.mark.parametrize("figure", PARTS)
@pytest.mark.parametrize("value, reason", [(None, "not simulated"), ([74.5], "not a number"),
                                           (math.inf, "inf"), ("ngspice printed no in_flicker_e", "printed no")])
def test_missing_or_garbled_part_in_the_simulation_fails(figure, value, reason):
    simulated = agreeing()
    if value is None:
        del simulated["tt@1.62"][figure]
    else:
        simulated["tt@1.62"][figure] = value
    lines, _ = check.compare(CASE, simulated)
    assert line_of(lines, figure, "tt@1.62").startswith(f"FAIL {figure} at tt@1.62: ")
    assert reason in line_of(lines, figure, "tt@1.62")
    assert failed(lines) == [figure]


# ----------------------------------------------------------------------------
# Parts predicted by the sizing
# ----------------------------------------------------------------------------

def model_networks(record, key, cdet):
    entry = record["corners"][key]
    passives = dict(record["passives"]["corners"][entry["corner"]])
    passives["rf_noise"] = passives["rf"]
    return [preamp.small_signal(entry["devices"], entry["bias_devices"], passives, cdet, decoupled=True,
                                temp=entry["temp"], split_input=split) for split in (False, True)]


@pytest.mark.parametrize("label", ["250", "500"])
def test_parts_add_in_quadrature_to_the_whole_input_part(record, label):
    whole, parted = (preamp.enc(net, preamp.TAU_SHAPER) for net in model_networks(record, "tt@1.8",
                                                                                   preamp.CDETS[label]))
    thermal, flicker = parted[1].pop("in thermal"), parted[1].pop("in flicker")
    assert math.hypot(thermal, flicker) == pytest.approx(whole[1].pop("in"), rel=1e-12)
    assert parted[0] == pytest.approx(whole[0], rel=1e-12)
    assert parted[1] == pytest.approx(whole[1], rel=1e-12)

    # the record holds the same parts, and its whole input part as before
    figures = record["corners"]["tt@1.8"]["figures"]
    assert figures[f"enc_in_thermal_{label}_e"] == pytest.approx(thermal, rel=1e-9)
    assert figures[f"enc_in_flicker_{label}_e"] == pytest.approx(flicker, rel=1e-9)


def test_record_parts_add_to_its_input_share_at_every_corner(record):
    for key, entry in record["corners"].items():
        for label in preamp.CDETS:
            figures = entry["figures"]
            whole = entry["enc_parts"]["model_rf"][label]["in"]
            parts = math.hypot(figures[f"enc_in_thermal_{label}_e"], figures[f"enc_in_flicker_{label}_e"])
            assert parts == pytest.approx(whole, rel=1e-12), key


# ----------------------------------------------------------------------------
# Parts read from ngspice
# ----------------------------------------------------------------------------

def test_noise2_parts_are_volts_rms_and_the_thermal_part_is_every_other_generator(record, tmp_path):
    text = check.noise_deck(typical(), 1.8, 250, check.noise_params(record))
    text = text.replace("let in_thermal =", "write parts.raw\nlet in_thermal =", 1)
    printed = spice.printed(spice.run(text, tmp_path, name="enc"))
    # the raw file names each summary as v(...) or i(...)
    plot = {re.sub(r"^[vi]\((.*)\)$", r"\1", name): float(numpy.real(value[0]))
            for name, value in rawfile.read(tmp_path / "parts.raw")[-1].items()}

    # each device's or element's total, beside its generators, adds in quadrature to onoise_total
    names = [name for name in plot if name.startswith("onoise_total") and name != "onoise_total"]
    totals = [name for name in names if any(other.startswith((name + ".", name + "_")) for other in names)]
    assert len(totals) >= 16
    assert math.sqrt(sum(plot[name] ** 2 for name in totals)) == pytest.approx(plot["onoise_total"], rel=1e-5)
    assert sum(plot[name] for name in totals) > 1.5 * plot["onoise_total"]

    device = "onoise_total." + check.probes(NETLIST.read_text())["in"]
    generators = {name[len(device) + 1:]: plot[name] for name in names if name.startswith(device + ".")}
    assert {"id", "1overf", "rd", "rs", "rbpb"} <= set(generators)
    white = math.sqrt(sum(value ** 2 for name, value in generators.items() if name != "1overf"))
    scale = printed["peak_v_e"]
    assert printed["in_thermal_e"] == pytest.approx(white / scale, rel=1e-4)
    assert printed["in_flicker_e"] == pytest.approx(generators["1overf"] / scale, rel=1e-4)
    assert printed["in_total_e"] == pytest.approx(plot[device] / scale, rel=1e-4)


def test_missing_noise_vector_fails_the_run(record, tmp_path):
    deck = tmp_path / "enc.sp"
    deck.write_text(check.ENC_DECK.read_text().replace(".1overf", ".1overg"))
    with pytest.raises(spice.SpiceError, match=r"1overg.* invalid"):
        check.noise(typical(), 1.8, 250, tmp_path / "run", record, deck=deck)


def test_garbled_printed_part_fails_the_run(record, tmp_path):
    with pytest.raises(spice.SpiceError, match="unreadable value in: in_flicker_e = 74.5e"):
        check.noise(typical(), 1.8, 250, tmp_path, record, deck=CASES / "check_enc_garbled.sp")


def test_missing_netlist_fails_the_parts(record, tmp_path):
    with pytest.raises(check.CheckError, match="no_preamp.spice: missing"):
        check.noise(typical(), 1.8, 250, tmp_path, record, netlist=tmp_path / "no_preamp.spice")


# ----------------------------------------------------------------------------
# Flicker part by hand
# ----------------------------------------------------------------------------

def test_flicker_part_agrees_with_a_closed_form_of_the_weighting(record, tmp_path):
    simulated = check.noise(typical(), 1.8, 250, tmp_path, record)["enc_in_flicker_250_e"]

    # table density at the shaper's centre frequency, referred to the gate
    entry = record["corners"]["tt@1.8"]
    device = entry["devices"]["in"]
    tau = record["shaping"]["tau_s"]
    centre = 1 / (2 * math.pi * tau)
    density = math.exp(numpy.interp(math.log(centre), numpy.log(device["frequency"]), numpy.log(device["sfl"])))
    k_gate = density * centre / device["gm"] ** 2
    c_total = 250e-15 + device["cgg"] + record["passives"]["corners"]["tt"]["cf"]

    # A gate noise of K/f becomes a charge C_total sqrt(K) at IN. With x = w tau,
    # CR-RC2 weighs it by the integral of x / (1 + x^2)^3 dx = 1/4 and peaks at
    # 2 / e^2 for a unit step, so ENC = C_total sqrt(K / 4) e^2 / (2 q).
    cr_rc2 = c_total * math.sqrt(k_gate / 4) / (2 * math.exp(-2)) / check.CHARGE

    # Rf Cf (2.8 ns, near tau) is a further CR ahead of the shaper, which the
    # simulation holds. Taken at tau, the weighting is CR^2-RC^2: the integral of
    # x^3 / (1 + x^2)^4 dx is 1/12, and the step peaks at u = t / tau = 3 - sqrt(3)
    # with (3 u^2 - u^3) e^-u / 6. That raises the 1/f ENC by 1.197.
    u = 3 - math.sqrt(3)
    peak = (3 * u ** 2 - u ** 3) * math.exp(-u) / 6
    hand = cr_rc2 * (math.sqrt(1 / 12) / peak) / (math.sqrt(1 / 4) / (2 * math.exp(-2)))
    assert hand / cr_rc2 == pytest.approx(1.197, abs=1e-3)

    # The hand form leaves out the 0.84 flicker slope, Rf Cf below tau, the
    # finite loop gain and 1/(w Rf) beside C_total. Integrated numerically they
    # move it by under 1 % together, and the simulated gm lies within 2 % of the
    # table's. The band is the part line's 10 %, which fails a factor of 2
    # either way.
    band = (0.9, 1.1)
    assert band[0] <= simulated / hand <= band[1], (simulated, hand, cr_rc2)
    for wrong in (2 * simulated, simulated / 2):
        assert not band[0] <= wrong / hand <= band[1]

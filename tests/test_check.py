# ============================================================================
# test_check.py  sizing check against its tolerances and decks
# ============================================================================

import copy
import json
import math
import re
from pathlib import Path

import pytest

from klover_sizer import bench, check, cli, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
RECORD = json.loads((CASES / "check_record.json").read_text())

# the same record at a second corner, whose operating-point lines alone are compared
SLOW = {f"ss_hot@{vdd}": copy.deepcopy(RECORD["corners"][f"tt@{vdd}"]) for vdd in ("1.62", "1.8")}
SPREAD = copy.deepcopy(RECORD)
SPREAD["corners"].update(SLOW)


def agreeing(record=RECORD):
    """Simulated figures equal to the record's predictions."""
    simulated = {}
    for key in record["corners"]:
        simulated[key] = {figure: check.predicted(record, key, figure)[0] for figure in check.TOLERANCES}
    return simulated


def line_of(lines, figure, key):
    found = [line for line in lines if re.match(rf"(PASS|FAIL|INFO) {re.escape(figure)} at {key}:", line)]
    assert len(found) == 1, lines
    return found[0]


def typical():
    return next(corner for corner in spice.corners(ROOT / "signoff/frontend.limits.toml") if corner.name == "tt")


# ----------------------------------------------------------------------------
# Tolerances
# ----------------------------------------------------------------------------

def test_agreeing_figures_pass_with_gbw_printed_only():
    lines, failures = check.compare(RECORD, agreeing())
    assert failures == 0
    assert lines[-1] == "check-sizing: PASS"
    assert "not compared" in line_of(lines, "gbw_hz", "tt@1.8")
    assert len([line for line in lines if line.startswith("PASS")]) == 2 * len(check.TOLERANCES)
    assert len([line for line in lines if line.startswith("PASS shaper.")]) == 2 * 3 * len(check.SHAPER_DEVICES)
    assert len([line for line in lines if re.match(r"PASS disc\.\w+\.\w+ at", line)]) == 2 * 3 * len(check.DISC_DEVICES)
    assert line_of(lines, "channel.peaking_ns", "tt@1.8") == (
        "PASS channel.peaking_ns at tt@1.8: predicted 6.640, simulated 6.640, off +0.0 % (tolerance 10 %)")


EDGES = [("in.id", 2.0, "%"), ("sink.vgs", 2.0, "%"), ("load.gm", 2.0, "%"), ("gain_mv_fc", 5.0, "%"),
         ("shaper.first_in.id", 2.0, "%"), ("shaper.third_load.vgs", 2.0, "%"), ("disc.in.gm", 2.0, "%"),
         ("disc.sink.id", 2.0, "%"),
         ("enc_250_e", 5.0, "%"), ("enc_500_e", 5.0, "%"), ("idd_ua", 3.0, "%"), ("rise_ns", 10.0, "%"),
         ("enc_in_thermal_250_e", 10.0, "%"), ("enc_in_flicker_250_e", 10.0, "%"),
         ("enc_in_thermal_500_e", 10.0, "%"), ("enc_in_flicker_500_e", 10.0, "%"),
         ("fc_500_hz", 10.0, "%"), ("pm_250_deg", 3.0, "deg"), ("pm_500_deg", 3.0, "deg"),
         ("channel.peaking_ns", 10.0, "%"), ("channel.gain_mv_fc", 5.0, "%"), ("channel.enc_250_e", 5.0, "%"),
         ("channel.idd_ua", 3.0, "%"), ("disc.offset_mv", 25.0, "%"), ("disc.idd_ua", 3.0, "%"), ("disc.coupling", 5.0, "%"),
         ("disc.delay_ns", 10.0, "%"), ("disc.delay_3fc_ns", 10.0, "%")]


@pytest.mark.parametrize("figure, limit, unit", EDGES)
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("margin, verdict", [(0.1, "FAIL"), (-0.1, "PASS")])
def test_just_past_and_just_inside_each_tolerance(figure, limit, unit, sign, margin, verdict):
    simulated = agreeing()
    base = simulated["tt@1.8"][figure]
    offset = sign * (limit + margin)
    simulated["tt@1.8"][figure] = base + offset if unit == "deg" else base * (1 + offset / 100)
    lines, failures = check.compare(RECORD, simulated)
    line = line_of(lines, figure, "tt@1.8")
    assert line.startswith(verdict)
    assert f"off {offset:+.1f} {unit} (tolerance {limit:g} {unit})" in line
    assert failures == (verdict == "FAIL")
    assert lines[-1] == ("check-sizing: PASS" if verdict == "PASS" else "check-sizing: FAIL (1 figure)")


@pytest.mark.parametrize("low, high", [("tt@1.62", "tt@1.8"), ("tt@1.8", "tt@1.62")])
def test_worst_deviation_is_the_larger_of_the_two_supplies(low, high):
    simulated = agreeing()
    simulated[low]["enc_250_e"] *= 1.012
    simulated[high]["enc_250_e"] *= 0.966
    lines, _ = check.compare(RECORD, simulated)
    assert f"worst enc_250_e: -3.4 % at {high} (tolerance 5 %)" in lines


@pytest.mark.parametrize("low, high", [("tt@1.62", "tt@1.8"), ("tt@1.8", "tt@1.62")])
def test_worst_channel_deviation_is_the_larger_of_the_two_supplies(low, high):
    simulated = agreeing()
    simulated[low]["channel.peaking_ns"] *= 0.95
    simulated[high]["channel.peaking_ns"] *= 1.112
    lines, failures = check.compare(RECORD, simulated)
    assert f"worst channel.peaking_ns: +11.2 % at {high} (tolerance 10 %)" in lines
    assert failures == 1


@pytest.mark.parametrize("low, high", [("tt@1.62", "tt@1.8"), ("tt@1.8", "tt@1.62")])
def test_worst_phase_margin_is_in_degrees(low, high):
    simulated = agreeing()
    simulated[low]["pm_500_deg"] -= 0.5
    simulated[high]["pm_500_deg"] += 2.5
    lines, _ = check.compare(RECORD, simulated)
    assert f"worst pm_500_deg: +2.5 deg at {high} (tolerance 3 deg)" in lines


# ----------------------------------------------------------------------------
# Operating-point lines at every corner
# ----------------------------------------------------------------------------

def test_operating_lines_run_at_every_corner_and_the_others_at_tt_alone():
    lines, failures = check.compare(SPREAD, agreeing(SPREAD), corners=["tt", "ss_hot"])
    assert failures == 0
    for figure in check.OPERATING:
        assert line_of(lines, figure, "ss_hot@1.62").startswith("PASS")
    for figure in ("gain_mv_fc", "enc_250_e", "pm_500_deg", "channel.peaking_ns", "disc.offset_mv"):
        assert not [line for line in lines if line.startswith(("PASS", "FAIL")) and f"{figure} at ss_hot" in line]
    compared = [line for line in lines if line.startswith(("PASS", "FAIL"))]
    assert len(compared) == 2 * len(check.TOLERANCES) + 2 * len(check.OPERATING)


@pytest.mark.parametrize("figure", ["in.vgs", "shaper.second_in.id", "disc.tail.gm", "channel.idd_ua", "disc.idd_ua"])
@pytest.mark.parametrize("margin, verdict", [(0.1, "FAIL"), (-0.1, "PASS")])
def test_operating_line_just_past_and_just_inside_at_another_corner(figure, margin, verdict):
    simulated = agreeing(SPREAD)
    limit = check.TOLERANCES[figure].limit
    simulated["ss_hot@1.62"][figure] *= 1 - (limit + margin) / 100
    lines, failures = check.compare(SPREAD, simulated, corners=["tt", "ss_hot"])
    assert line_of(lines, figure, "ss_hot@1.62").startswith(verdict)
    assert failures == (verdict == "FAIL")


@pytest.mark.parametrize("small, large", [("tt@1.8", "ss_hot@1.62"), ("ss_hot@1.62", "tt@1.8")])
def test_worst_operating_deviation_is_the_largest_over_every_corner(small, large):
    simulated = agreeing(SPREAD)
    simulated[small]["shaper.first_load.gm"] *= 1.008
    simulated[large]["shaper.first_load.gm"] *= 0.985
    lines, _ = check.compare(SPREAD, simulated, corners=["tt", "ss_hot"])
    assert f"worst shaper.first_load.gm: -1.5 % at {large} (tolerance 2 %)" in lines


def test_operating_line_missing_at_another_corner_fails():
    simulated = agreeing(SPREAD)
    del simulated["ss_hot@1.8"]["disc.load.vgs"]
    simulated["ss_hot@1.62"]["shaper.first_in.gm"] = "ngspice printed no first_in.gm"
    record = copy.deepcopy(SPREAD)
    del record["corners"]["ss_hot@1.62"]["shaper"]["devices"]["third_in"]["id"]
    lines, failures = check.compare(record, simulated, corners=["tt", "ss_hot"])
    assert "not simulated" in line_of(lines, "disc.load.vgs", "ss_hot@1.8")
    assert "ngspice printed no first_in.gm" in line_of(lines, "shaper.first_in.gm", "ss_hot@1.62")
    assert "no corners.ss_hot@1.62.shaper.devices.third_in.id" in line_of(lines, "shaper.third_in.id", "ss_hot@1.62")
    assert failures == 3


def test_every_shaper_device_of_the_record_is_compared_or_left_out_by_name():
    record = copy.deepcopy(SPREAD)
    record["shaper"] = {"devices": {name: {} for name in (*check.SHAPER_DEVICES, *check.SHAPER_UNCOMPARED)}}
    lines, failures = check.compare(record, agreeing(SPREAD), corners=["tt", "ss_hot"])
    assert failures == 0

    record["shaper"]["devices"]["switch"] = {}
    lines, failures = check.compare(record, agreeing(SPREAD), corners=["tt", "ss_hot"])
    assert "FAIL shaper.switch: the record's device has no operating-point line" in lines
    assert failures == 1 and lines[-1] == "check-sizing: FAIL (1 figure)"


def test_a_corner_missing_from_the_record_fails_its_operating_lines():
    lines, failures = check.compare(RECORD, agreeing(SPREAD), corners=["tt", "ss_hot"])
    assert failures == 2 * len(check.OPERATING)
    assert "the record has no corners.ss_hot@1.8" in line_of(lines, "idd_ua", "ss_hot@1.8")


# ----------------------------------------------------------------------------
# Figures that cannot be computed
# ----------------------------------------------------------------------------

def failing(record, simulated, figure, key, reason):
    lines, failures = check.compare(record, simulated)
    line = line_of(lines, figure, key)
    assert line.startswith(f"FAIL {figure} at {key}: ")
    assert reason in line
    assert failures >= 1 and lines[-1].startswith("check-sizing: FAIL")


def test_figure_missing_from_the_record_fails():
    record = copy.deepcopy(RECORD)
    del record["corners"]["tt@1.8"]["figures"]["enc_250_e"]
    failing(record, agreeing(), "enc_250_e", "tt@1.8", "the record has no corners.tt@1.8.figures.enc_250_e")


@pytest.mark.parametrize("figure, key", list(check.CHANNEL_FIGURES.items()))
def test_channel_figure_missing_from_the_record_fails(figure, key):
    record = copy.deepcopy(RECORD)
    del record["corners"]["tt@1.62"]["channel"]["figures"][key]
    failing(record, agreeing(), figure, "tt@1.62", f"the record has no corners.tt@1.62.channel.figures.{key}")
    assert line_of(check.compare(record, agreeing())[0], figure, "tt@1.8").startswith("PASS")


def test_record_without_a_channel_fails_every_channel_figure():
    record = copy.deepcopy(RECORD)
    del record["corners"]["tt@1.8"]["channel"]
    lines, failures = check.compare(record, agreeing())
    assert failures == len(check.CHANNEL_FIGURES)
    for figure in check.CHANNEL_FIGURES:
        assert "the record has no corners.tt@1.8.channel" in line_of(lines, figure, "tt@1.8")
    assert "worst channel.idd_ua: +0.0 % at tt@1.62 (tolerance 3 %)" in lines


def test_device_quantity_missing_from_the_record_fails():
    record = copy.deepcopy(RECORD)
    del record["corners"]["tt@1.62"]["devices"]["sf"]["gm"]
    failing(record, agreeing(), "sf.gm", "tt@1.62", "no corners.tt@1.62.devices.sf.gm")


def test_gbw_missing_from_the_record_fails():
    record = copy.deepcopy(RECORD)
    del record["corners"]["tt@1.62"]["figures"]["gbw_hz"]
    failing(record, agreeing(), "gbw_hz", "tt@1.62", "no corners.tt@1.62.figures.gbw_hz")


def test_missing_supply_fails_every_figure_there():
    record = copy.deepcopy(RECORD)
    del record["corners"]["tt@1.62"]
    lines, failures = check.compare(record, agreeing())
    assert failures == len(check.TOLERANCES) + len(check.PREDICTED_ONLY)


def test_nan_and_text_in_the_record_fail():
    record = copy.deepcopy(RECORD)
    record["corners"]["tt@1.8"]["figures"]["pm_250_deg"] = math.nan
    record["corners"]["tt@1.8"]["devices"]["in"]["vgs"] = "0.65"
    failing(record, agreeing(), "pm_250_deg", "tt@1.8", "nan")
    failing(record, agreeing(), "in.vgs", "tt@1.8", "not a number")


def test_zero_prediction_fails():
    record = copy.deepcopy(RECORD)
    record["corners"]["tt@1.8"]["figures"]["idd_ua"] = 0
    failing(record, agreeing(), "idd_ua", "tt@1.8", "zero")


def test_missing_and_nan_simulated_figures_fail():
    simulated = agreeing()
    del simulated["tt@1.62"]["gain_mv_fc"]
    simulated["tt@1.8"]["enc_500_e"] = math.nan
    simulated["tt@1.62"]["pm_500_deg"] = math.inf
    simulated["tt@1.8"]["rise_ns"] = "ngspice printed no rise_ns"
    failing(RECORD, simulated, "gain_mv_fc", "tt@1.62", "not simulated")
    failing(RECORD, simulated, "enc_500_e", "tt@1.8", "nan")
    failing(RECORD, simulated, "pm_500_deg", "tt@1.62", "inf")
    failing(RECORD, simulated, "rise_ns", "tt@1.8", "ngspice printed no rise_ns")


def test_missing_and_failed_channel_simulations_fail():
    simulated = agreeing()
    del simulated["tt@1.62"]["channel.enc_250_e"]
    simulated["tt@1.8"]["channel.peaking_ns"] = "ngspice printed no peak_1fc_ns"
    simulated["tt@1.8"]["channel.idd_ua"] = math.nan
    simulated["tt@1.62"]["channel.gain_mv_fc"] = None
    failing(RECORD, simulated, "channel.enc_250_e", "tt@1.62", "not simulated")
    failing(RECORD, simulated, "channel.peaking_ns", "tt@1.8", "ngspice printed no peak_1fc_ns")
    failing(RECORD, simulated, "channel.idd_ua", "tt@1.8", "nan")
    failing(RECORD, simulated, "channel.gain_mv_fc", "tt@1.62", "not a number")
    lines, failures = check.compare(RECORD, simulated)
    assert failures == 4
    assert "worst channel.enc_250_e: +0.0 % at tt@1.8 (tolerance 5 %)" in lines


def test_garbled_record_fails_before_any_run(tmp_path):
    lines = []
    passed = check.run(record=CASES / "check_record_garbled.json", out=tmp_path / "runs", echo=lines.append)
    assert not passed
    assert lines[0].startswith("FAIL record: ") and "not valid JSON" in lines[0]
    assert lines[-1] == "check-sizing: FAIL (1 figure)"
    assert not (tmp_path / "runs").exists()


def test_record_without_noise_values_fails_the_enc_lines():
    record = copy.deepcopy(RECORD)
    del record["shaping"]
    with pytest.raises(check.CheckError, match="shaping.tau_s"):
        check.noise_params(record)


def test_only_the_frontend_has_a_check(capsys):
    assert cli.main(["check", "tempsense"]) == 1
    assert "no sizing check for block 'tempsense'" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Devices found by gate net
# ----------------------------------------------------------------------------

CELL = """.subckt preamp IN FB OUT VB_BLEED VB_LOAD VB_CASC VB_SF VDDA GNDA VSS
XM4 Y VB_LOAD VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=8 ad='int((nf+1)/2) * W/nf * 0.29'
+ m=1
XM2 Y VB_CASC X GNDA sky130_fd_pr__nfet_01v8 L=0.3 W=18 nf=6
XM1 X IN GNDA GNDA sky130_fd_pr__nfet_01v8 L=0.3 W=48 nf=16
XM3 X VB_BLEED VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=6 nf=2
XM5 VDDA Y OUT OUT sky130_fd_pr__nfet_01v8 L=0.3 W=36 nf=12
XM6 OUT VB_SF GNDA GNDA sky130_fd_pr__nfet_01v8 L=1 W=6 nf=2
XC1 FB OUT sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5 MF=1 m=1
.ends
"""


def test_devices_are_found_by_gate_net():
    paths = check.probes(CELL)
    assert paths["in"] == "m.xdut.xm1.msky130_fd_pr__nfet_01v8"
    assert paths["load"] == "m.xdut.xm4.msky130_fd_pr__pfet_01v8"
    assert paths["sf"] == "m.xdut.xm5.msky130_fd_pr__nfet_01v8"


def test_missing_and_doubled_devices_are_refused():
    with pytest.raises(check.CheckError, match="device casc: no transistor"):
        check.probes(CELL.replace("XM2 Y VB_CASC", "XM2 Y VB_SF"))
    with pytest.raises(check.CheckError, match=r"device in: 2 transistors .* \(xm1, xm7\)"):
        check.probes(CELL.replace(".ends", "XM7 X IN GNDA GNDA sky130_fd_pr__nfet_01v8 L=0.3 W=3 nf=1\n.ends"))


SHAPER_CELL = """.subckt shaper IN OUT VB_SH VB_PR VDDA GNDA VSS
XM1 O1 A1 GNDA VSS sky130_fd_pr__nfet_01v8 L=0.35 W=12 nf=4
XM2 O1 VB_SH VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=10 nf=10
XM3 A1 GPR O1 VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1
XM4 GPR GPR O1 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=2
XM9 GPR VB_PR VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1
XM5 O2 A2 GNDA VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=8
XM6 O2 VB_SH VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=4 nf=4
XM7 OUT A3 GNDA VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=8
XM8 OUT VB_SH VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=4 nf=4
.ends
.subckt channel IN CAL SHOUT VB_SH VB_PR VDDA GNDA VSS
xpreamp IN IN POUT VDDA GNDA VSS preamp
xshaper POUT SHOUT VB_SH VB_PR VDDA GNDA VSS shaper
.ends
"""


def test_devices_sharing_a_gate_are_told_apart_by_their_drain():
    paths = check.probes(SHAPER_CELL, "shaper", "xdut.xshaper", check.SHAPER_DEVICES)
    assert paths["first_load"] == "m.xdut.xshaper.xm2.msky130_fd_pr__pfet_01v8"
    assert paths["second_load"] == "m.xdut.xshaper.xm6.msky130_fd_pr__pfet_01v8"
    assert paths["third_in"] == "m.xdut.xshaper.xm7.msky130_fd_pr__nfet_01v8"
    assert check.instance_of(SHAPER_CELL, "shaper", "channel") == "xshaper"


def test_missing_and_doubled_devices_by_gate_and_drain_are_refused():
    with pytest.raises(check.CheckError, match="device third_load: no transistor of shaper has the gate on VB_SH "
                                               "and the drain on OUT"):
        check.probes(SHAPER_CELL.replace("XM8 OUT VB_SH", "XM8 OUT VB_SF"), "shaper", "xdut", check.SHAPER_DEVICES)
    doubled = SHAPER_CELL.replace(".ends", "XM10 O1 VB_SH VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1\n.ends", 1)
    with pytest.raises(check.CheckError, match=r"device first_load: 2 transistors .* \(xm2, xm10\)"):
        check.probes(doubled, "shaper", "xdut", check.SHAPER_DEVICES)


def test_shaper_instance_must_be_one():
    with pytest.raises(check.CheckError, match="channel holds 0 instances of shaper"):
        check.instance_of(SHAPER_CELL.replace("xshaper POUT", "xshaper POUT SHOUT VB_SH VB_PR VDDA GNDA VSS other\n*"),
                          "shaper", "channel")
    with pytest.raises(check.CheckError, match="the netlist has no subcircuit channel"):
        check.instance_of(SHAPER_CELL.split(".subckt channel")[0], "shaper", "channel")


# ----------------------------------------------------------------------------
# Decks against ngspice
# ----------------------------------------------------------------------------

def built(*paths):
    for path in paths or (check.PARAMS, check.NETLIST):
        if not path.is_file():
            pytest.fail(f"{path.relative_to(ROOT)} is missing: run make before the tests")


def test_operating_point_maps_the_devices_and_counts_the_preamplifier_alone(tmp_path):
    built()
    values = check.operating_point(typical(), 1.8, tmp_path)
    params = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", check.PARAMS.read_text(), re.M))
    bleed, load, follower = (float(params[name]) for name in ("i_bleed", "i_load", "i_sf"))
    # the mirrors miss their references by their VDS, so only the sum at X is exact
    assert values["in.id"] == pytest.approx(values["bleed.id"] + values["casc.id"], rel=1e-3)
    assert values["in.id"] == pytest.approx(bleed + load, rel=0.15)
    assert values["casc.id"] == pytest.approx(values["load.id"], rel=1e-3)
    assert values["sf.id"] == pytest.approx(follower, rel=0.05)
    assert values["sf.id"] == pytest.approx(values["sink.id"], rel=0.01)
    # the bias diodes draw from their own source
    drawn = values["bleed.id"] + values["load.id"] + values["sf.id"]
    assert values["idd_ua"] == pytest.approx(1e6 * drawn, rel=2e-3)
    assert values["bleed.vgs"] > 1.0 > values["in.vgs"] > 0.4


def test_noise_only_elements_add_4ktr_and_2qi_without_admittance(tmp_path):
    names = {"rrf", "grf", "rshot", "gshot"}
    elements = [line for line in check.ENC_DECK.read_text().splitlines() if line.split()[:1]
                and line.split()[0].lower() in names]
    assert len(elements) == 4
    values = check.noise_params(RECORD)
    thermal = check.BOLTZMANN * (27 + check.KELVIN)
    expected = {"rf": 4 * thermal / values["rf_noise"], "shot": 2 * check.CHARGE * RECORD["noise"]["i_leak"]}
    for part, density in expected.items():
        folder = tmp_path / part
        folder.mkdir()
        kept = [line for line in elements if line.split()[0].lower()[1:] == part]
        include = folder / "elements.spice"
        include.write_text("\n".join([*(f".param {name}={value:.9g}" for name, value in values.items()), *kept, ""]))
        printed = bench.simulate(CASES / "check_noise_elements.sp", typical(), 1.8, folder, includes=[include])
        assert printed["z_ohm"] == pytest.approx(1e6, rel=1e-6)
        assert (printed["vn_v"] / 1e6) ** 2 == pytest.approx(density, rel=0.02)


def test_onoise_total_is_in_volts_rms(tmp_path):
    # onoise_total against the deck's own integral of onoise_spectrum squared
    built()
    corner = typical()
    text = check.noise_deck(corner, 1.8, 250, check.noise_params(RECORD))
    printed = spice.printed(spice.run(text, tmp_path, name="enc"))
    assert printed["rms_v"] == pytest.approx(printed["rms_own_v"], rel=0.01)
    assert printed["enc_e"] == pytest.approx(printed["rms_v"] / printed["peak_v_e"], rel=1e-4)


def test_loop_figures_follow_the_detector_capacitance(tmp_path):
    # a stand-in deck whose figures are plain functions of {cdet}
    built()
    corner = typical()
    figures = {}
    for cdet in check.DETECTORS:
        figures |= check.loop(corner, 1.8, cdet, tmp_path / str(cdet), deck=CASES / "check_loop_standin.sp")
    assert figures == pytest.approx({"pm_250_deg": 65.0, "fc_250_hz": 10e6, "pm_500_deg": 40.0, "fc_500_hz": 5e6})


def test_missing_loop_bench_and_channel_netlist_fail_their_figures(tmp_path):
    built()
    simulated = check.simulate(RECORD, typical(), out=tmp_path, loop_deck=tmp_path / "no_loop.sp",
                               supplies=(1.8,), jobs=3, channel=tmp_path / "no_channel.spice")
    assert "no such bench" in simulated["tt@1.8"]["pm_500_deg"]
    assert isinstance(simulated["tt@1.8"]["enc_250_e"], float)
    for figure in check.CHANNEL_FIGURES:
        assert "no_channel.spice: missing" in simulated["tt@1.8"][figure]


def supply_devices(text):
    """ngspice path of every transistor of the channel with its drain or source on VDDA."""
    text = re.sub(r"\n\+", " ", text)
    cells = {match[1].lower(): (match[2].split(), match[3])
             for match in re.finditer(r"^\.subckt\s+(\w+)([^\n]*)\n(.*?)^\.ends", text, re.S | re.M | re.I)}
    paths = []
    for line in cells["channel"][1].splitlines():
        words = line.split()
        if not words or words[-1].lower() not in cells:
            continue
        ports, body = cells[words[-1].lower()]
        supply = {port for port, node in zip(ports, words[1:-1]) if node.upper() == "VDDA"}
        for device in body.splitlines():
            parts = device.split()
            if len(parts) > 5 and re.fullmatch(r"sky130_fd_pr__[np]fet\w*", parts[5], re.I) \
                    and supply & {parts[1], parts[3]}:
                paths.append(f"m.xdut.{words[0]}.{parts[0]}.m{parts[5]}".lower())
    return paths


def test_channel_supply_counts_the_channel_alone(tmp_path):
    built(check.PARAMS, check.CHANNEL)
    paths = supply_devices(check.CHANNEL.read_text())
    assert len(paths) == 7, paths

    # the loads' own currents, read after the deck's operating point
    netlist = check.CHANNEL.read_text()
    shaper = check.probes(netlist, "shaper", f"xdut.{check.instance_of(netlist, 'shaper', 'channel')}",
                          check.SHAPER_DEVICES)
    text = check._deck(check.CHANNEL_OP, typical(), 1.8, check.PARAMS, check.CHANNEL,
                       prelude=check.device_prelude(shaper))
    loads = " + ".join(f"abs(@{path}[id])" for path in paths)
    extra = f".control\nlet loads_ua = 1e6 * ({loads})\necho loads_ua = $&loads_ua\n.endc\n.end\n"
    text = re.sub(r"^\.end\s*\Z", extra, text, flags=re.M)
    printed = spice.printed(spice.run(text, tmp_path, name="channel_op"))

    params = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", check.PARAMS.read_text(), re.M))
    bias = sum(float(params[name]) for name in ("i_bleed", "i_load", "i_sf", "i_casc_bias", "i_sh", "i_pr"))
    assert printed["bias_ua"] == pytest.approx(1e6 * bias, rel=1e-3)
    assert printed["idd_ua"] == pytest.approx(printed["loads_ua"], rel=2e-3)
    assert 60 < printed["idd_ua"] < 110


# ----------------------------------------------------------------------------
# Discriminator offset spread
# ----------------------------------------------------------------------------

def gaussian(count, sigma, seed=17):
    import numpy

    return list(numpy.random.default_rng(seed).normal(1.0, sigma, count))


def test_spread_needs_exactly_the_sample_count():
    assert check.spread(gaussian(200, 2e-3)) == pytest.approx(2e-3, rel=0.15)
    with pytest.raises(check.CheckError, match="199 offset samples, 200 expected"):
        check.spread(gaussian(199, 2e-3))


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), "1.0"])
def test_spread_refuses_a_sample_that_is_not_a_finite_number(bad):
    values = gaussian(200, 2e-3)
    values[57] = bad
    with pytest.raises(check.CheckError, match="not a finite number"):
        check.spread(values)


@pytest.mark.parametrize("scale, verdict", [(2.0, "FAIL"), (0.5, "FAIL"), (1 / math.sqrt(2), "FAIL"), (1.0, "PASS")])
def test_offset_line_fails_a_factor_of_two_and_root_two_too_low(scale, verdict):
    # the samples' own spread against a prediction scaled by each factor
    sampled = 1e3 * check.spread(gaussian(200, 2.6e-3, seed=5))
    record = copy.deepcopy(RECORD)
    record["corners"]["tt@1.8"]["disc"]["offset_v"] = scale * sampled * 1e-3
    simulated = agreeing(record)
    simulated["tt@1.8"]["disc.offset_mv"] = sampled
    lines, _ = check.compare(record, simulated)
    assert line_of(lines, "disc.offset_mv", "tt@1.8").startswith(verdict)


def test_offset_deck_without_a_disc_entry_fails():
    record = copy.deepcopy(RECORD)
    with pytest.raises(check.CheckError, match="the record has no disc"):
        check.offset_deck(record, typical(), 1.8)
    record["disc"] = {"devices": {"in": {}}, "vbl": 1.0}
    with pytest.raises(check.CheckError, match="lacks"):
        check.offset_deck(record, typical(), 1.8)


def test_offset_deck_draws_every_pair_from_the_mismatch_models():
    record = copy.deepcopy(RECORD)
    record["disc"] = {"vbl": 1.0, "i_tail": 4e-6, "devices": {
        "in": {"w": 6.0, "l": 1.0, "fingers": 2}, "load": {"w": 12.0, "l": 1.5, "fingers": 4},
        "tail": {"w": 2.0, "l": 2.0, "fingers": 2}}}
    text, vbl = check.offset_deck(record, typical(), 1.8, samples=3)
    assert vbl == 1.0
    assert ".option seed=" in text and text.count("echo offset_") == 3
    drawn = set(spice.model_lines(typical(), mismatch=True)) - set(spice.model_lines(typical()))
    assert drawn and all(line in text.splitlines() for line in drawn)
    assert len([line for line in text.splitlines() if line.startswith("xin")]) == 3


@pytest.mark.parametrize("run", [check.disc_supply, check.disc_coupling])
def test_missing_disc_netlist_fails_its_line(tmp_path, run):
    with pytest.raises(check.CheckError, match="no_disc.spice: missing"):
        run(typical(), 1.8, tmp_path, netlist=tmp_path / "no_disc.spice")


def test_disc_supply_counts_the_cell_alone(tmp_path):
    built(check.PARAMS, check.DISC, check.RECORD)
    found = check.disc_supply(typical(), 1.8, tmp_path)["disc.idd_ua"]
    sizing = json.loads(check.RECORD.read_text())["disc"]

    # the tail and the sink carry the cell's current; the bias diodes hang on their own supply
    hand = (sizing["i_tail"] + sizing["i_second"]) * 1e6
    assert found == pytest.approx(hand, rel=0.1)


def test_disc_coupling_is_the_capacitive_divider_of_the_schematic(tmp_path):
    built(check.PARAMS, check.DISC, check.RECORD)
    found = check.disc_coupling(typical(), 1.8, tmp_path)["disc.coupling"]
    record = json.loads(check.RECORD.read_text())

    # the schematic has no wiring on DIN, so its divider leaves out the sizing's allowance
    cc = record["disc"]["capacitors"]["cc"]["c"]
    c_din = record["corners"]["tt@1.8"]["disc"]["c_din_f"] - 10e-15
    assert found == pytest.approx(cc / (cc + c_din), rel=0.03)


# ----------------------------------------------------------------------------
# Discriminator delay
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("figure", ["disc.delay_ns", "disc.delay_3fc_ns"])
@pytest.mark.parametrize("key", ["tt@1.62", "tt@1.8"])
@pytest.mark.parametrize("simulated_value, reason", [
    (None, "not simulated"),
    ("OUT did not fire (ngspice printed fired_1fc = 0)", "did not fire"),
    ("ngspice printed no delay_ns", "printed no"),
    (math.nan, "nan"),
])
def test_missing_unfired_and_garbled_delays_fail(figure, key, simulated_value, reason):
    simulated = agreeing()
    if simulated_value is None:
        del simulated[key][figure]
    else:
        simulated[key][figure] = simulated_value
    failing(RECORD, simulated, figure, key, reason)


@pytest.mark.parametrize("figure, name", [("disc.delay_ns", "delay_ns"), ("disc.delay_3fc_ns", "delay_3fc_ns")])
@pytest.mark.parametrize("value", [None, "2.6 ns"])
def test_a_delay_the_record_lacks_or_garbles_fails(figure, name, value):
    record = copy.deepcopy(RECORD)
    record["corners"]["tt@1.8"]["disc"][name] = value
    failing(record, agreeing(), figure, "tt@1.8", "not a number")


def shaped_record(times_ns, mv):
    record = copy.deepcopy(RECORD)
    record["corners"]["tt@1.8"]["disc"]["shout_pulse"] = {"times_ns": times_ns, "mv_per_fc": mv}
    return record


def test_pulse_source_places_one_and_three_times_the_pulse():
    source = check.pulse_source(shaped_record([0.0, 5.0, 40.0], [0.0, 70.0, 0.0]), "tt@1.8")
    points = [tuple(map(float, line.split()[1:])) for line in source.splitlines() if re.match(r"\+ \S+ \S+$", line)]
    assert points[0] == (0.0, check.DELAY_LEVEL)
    assert (10e-9, pytest.approx(check.DELAY_LEVEL + 0.070)) in points
    assert (110e-9, pytest.approx(check.DELAY_LEVEL + 0.210)) in points
    assert all(later[0] > earlier[0] for earlier, later in zip(points, points[1:]))


@pytest.mark.parametrize("times_ns, mv", [
    ([0.0, 5.0], [0.0]),
    ([0.0, 5.0, 4.0], [0.0, 70.0, 0.0]),
    ([0.0, 150.0], [0.0, 0.0]),
    ([0.0, "x"], [0.0, 1.0]),
    ([0.0, 5.0], [0.0, math.nan]),
])
def test_a_garbled_pulse_in_the_record_is_refused(times_ns, mv):
    with pytest.raises(check.CheckError, match="SHOUT pulse"):
        check.pulse_source(shaped_record(times_ns, mv), "tt@1.8")


def test_a_record_without_a_pulse_is_refused():
    with pytest.raises(check.CheckError, match="shout_pulse"):
        check.pulse_source(RECORD, "tt@1.8")


def test_missing_disc_netlist_fails_the_delay(tmp_path):
    with pytest.raises(check.CheckError, match="no_disc.spice: missing"):
        check.disc_delay(RECORD, typical(), 1.8, tmp_path, netlist=tmp_path / "no_disc.spice")


def test_delay_deck_fails_a_pulse_under_the_threshold(tmp_path):
    built(check.PARAMS, check.DISC, check.RECORD)
    record = json.loads(check.RECORD.read_text())

    # the pulse at a fifth of its height stays under 0.7 fC for 1 fC, and reaches it for 3 fC
    shape = record["corners"]["tt@1.8"]["disc"]["shout_pulse"]
    shape["mv_per_fc"] = [value / 5 for value in shape["mv_per_fc"]]
    found = check.disc_delay(record, typical(), 1.8, tmp_path)
    assert found["disc.delay_ns"] == "OUT did not fire (ngspice printed fired_1fc = 0)"
    assert isinstance(found["disc.delay_3fc_ns"], str)
    lines, failures = check.compare(record, {"tt@1.8": found}, supplies=(1.8,))
    assert line_of(lines, "disc.delay_ns", "tt@1.8").startswith("FAIL")
    assert line_of(lines, "disc.delay_3fc_ns", "tt@1.8").startswith("FAIL")

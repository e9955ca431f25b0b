# ============================================================================
# test_noise_tempco.py  the noise bench with the resistors at the corner temperature
# ============================================================================

import importlib.util
import re
import sys
from pathlib import Path

import pytest

from klover_sizer import bench, spice

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "build/sizing/frontend_params.spice"
NETLIST = ROOT / "build/netlist/channel.spice"
LIMITS = ROOT / "signoff/frontend.limits.toml"

spec = importlib.util.spec_from_file_location("noise_tempco", ROOT / "benches/frontend/noise_tempco.py")
noise_tempco = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_tempco)
sys.path.insert(0, str(ROOT / "designs/frontend"))
from conditions import rf_temperature_factor  # noqa: E402

SEGMENTS = """.subckt two a b VSS
XR1 a m VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.81 mult=1 m=1
X8 m b VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.4
.ends
"""


def corner(name):
    return next(found for found in spice.corners(LIMITS) if found.name == name)


# ----------------------------------------------------------------------------
# Scaling of the segments
# ----------------------------------------------------------------------------

def test_every_segment_length_is_scaled():
    text, count = bench.scaled_resistors(SEGMENTS, 0.924)
    assert count == 2
    assert re.findall(r"[lL]=([0-9.]+)", text) == ["6.29244", "2.2176"]
    assert "mult=1 m=1" in text


def test_a_segment_without_a_plain_length_fails():
    with pytest.raises(spice.SpiceError, match="2 xhigh_po segments, of which 1"):
        bench.scaled_resistors(SEGMENTS.replace("l=2.4", "l={l_rs}"), 0.924)


@pytest.mark.parametrize("factor", [0.0, -1.0, float("nan")])
def test_a_factor_that_is_not_positive_fails(factor):
    with pytest.raises(spice.SpiceError, match="not a positive number"):
        bench.scaled_resistors(SEGMENTS, factor)


@pytest.mark.parametrize("celsius, factor", [(-40.0, 1.110), (27.0, 1.0), (85.0, 0.924)])
def test_the_ratio_at_the_locked_temperatures(celsius, factor):
    assert rf_temperature_factor(celsius) == pytest.approx(factor, abs=1e-9)


def test_noise_sp_scales_its_noise_elements_by_the_same_ratios():
    # noise.sp scales its noise-only elements itself; its two slopes must give the ratios above
    text = (ROOT / "benches/frontend/noise.sp").read_text()
    assert "1 + 0.110 * (27 - celsius) / 67" in text
    assert "1 - 0.076 * (celsius - 27) / 58" in text


# ----------------------------------------------------------------------------
# The deck
# ----------------------------------------------------------------------------

def test_deck_takes_the_rows_detector_and_the_flat_names(tmp_path):
    flat = tmp_path / "cells.spice"
    flat.write_text("X1 xshaper_a1 0 1k\n")
    text = noise_tempco.deck_text(noise_tempco.DECK, tmp_path / "header.spice", flat, "500f")
    assert re.findall(r"^\.param cdet\s*=\s*(\S+)", text, re.M) == ["500f"]
    assert "xdut.xshaper." not in text and "xdut.xshaper_a1" in text
    assert text.splitlines()[0].startswith("* noise")


def test_deck_without_one_cdet_line_fails(tmp_path):
    deck = tmp_path / "noise.sp"
    deck.write_text("* title\n.param cdet = 250f\n.param cdet=500f\n")
    with pytest.raises(spice.SpiceError, match="2 lines set .param cdet"):
        noise_tempco.deck_text(deck, tmp_path / "h", NETLIST, "250f")
    deck.write_text("* title\n.param qin = 1f\n")
    with pytest.raises(spice.SpiceError, match="0 lines set .param cdet"):
        noise_tempco.deck_text(deck, tmp_path / "h", NETLIST, "250f")


def test_deck_without_a_title_fails(tmp_path):
    deck = tmp_path / "noise.sp"
    deck.write_text(".param cdet = 250f\n")
    with pytest.raises(spice.SpiceError, match="title"):
        noise_tempco.deck_text(deck, tmp_path / "h", NETLIST, "250f")


def environment(tmp_path, name, netlist):
    header = tmp_path / "header.spice"
    header.write_text(spice.header(corner(name), 1.62) + f'.include "{PARAMS}"\n')
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
            "SIGNOFF_TEMP": str(corner(name).temp), "SIGNOFF_CDET": "250f"}


@pytest.mark.parametrize("missing", noise_tempco.NEEDED)
def test_a_missing_variable_fails(tmp_path, missing, capsys):
    found = environment(tmp_path, "tt", NETLIST)
    del found[missing]
    assert noise_tempco.main(found) == 2
    assert missing in capsys.readouterr().err


def test_a_netlist_without_segments_fails(tmp_path, capsys):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt channel IN\n.ends\n")
    assert noise_tempco.main(environment(tmp_path, "tt", cells)) == 1
    assert "no xhigh_po segment" in capsys.readouterr().err


def test_a_garbled_temperature_fails(tmp_path, capsys):
    found = environment(tmp_path, "tt", NETLIST)
    found["SIGNOFF_TEMP"] = "hot"
    assert noise_tempco.main(found) == 1
    assert "noise_tempco:" in capsys.readouterr().err


def test_a_missing_netlist_fails(tmp_path, capsys):
    assert noise_tempco.main(environment(tmp_path, "tt", tmp_path / "none.spice")) == 1
    assert "none.spice" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# The circuit's resistors and the noise elements agree
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def hot(tmp_path_factory):
    """The bench on the schematic channel at ss_hot_lowrc, 1.62 V, and its scaled cells."""
    folder = tmp_path_factory.mktemp("tempco")
    if not PARAMS.is_file() or not NETLIST.is_file():
        pytest.fail("build/ is missing: run make before the tests")
    found = environment(folder, "ss_hot_lowrc", NETLIST)
    out = folder / "out.txt"
    import contextlib
    with out.open("w") as stream, contextlib.redirect_stdout(stream):
        assert noise_tempco.main(found) == 0
    return spice.printed(out.read_text()), folder


def test_bench_prints_its_ratio_and_segments(hot):
    printed, _ = hot
    assert printed["r_scale"] == pytest.approx(0.924, abs=1e-4)
    assert printed["r_segments"] == 21
    assert 100 < printed["enc_e"] < 1000


def test_scaled_rf_in_the_circuit_equals_the_noise_element(hot):
    # The noise element of Rf is 0.924 times the kit's Rf (read from the bench's replicas); the
    # circuit's four scaled segments must read the same value within 0.2 %, or the gain and the
    # noise would be taken at two temperatures.
    printed, folder = hot
    text = (folder / "scaled_cells.spice").read_text()
    body = text.split(".subckt preamp", 1)[1].split(".ends", 1)[0]
    lengths = [float(value) for value in re.findall(r"xhigh_po_0p35\s+L=([0-9.]+)", body, re.I)]
    assert len(lengths) == 4
    lines = ["* scaled rf", spice.header(corner("ss_hot_lowrc"), 1.62), "vr r0 0 0.1"]
    lines += [f"xr{index} r{index} {'0' if index == 3 else f'r{index + 1}'} 0 sky130_fd_pr__res_xhigh_po_0p35 "
              f"l={length}" for index, length in enumerate(lengths)]
    lines += [".control", "op", "let rf = 0.1 / abs(i(vr))", "echo rf = $&rf", ".endc", ".end", ""]
    rf = spice.printed(spice.run("\n".join(lines), folder / "rf", name="rf"))["rf"]
    assert rf == pytest.approx(printed["rf_ohm"], rel=0.002)


# ----------------------------------------------------------------------------
# Shared deck helpers
# ----------------------------------------------------------------------------

def test_detector_line_is_set_once():
    text = bench.with_detector("* t\n.param cdet  = 250f\n.param tin = 0.5n\n", "500f")
    assert text.splitlines()[1] == ".param cdet = 500f"
    assert ".param tin = 0.5n" in text


@pytest.mark.parametrize("body, count", [("* t\n.param qin = 1f\n", 0), ("* t\n.param cdet=1f\n.param cdet = 2f\n", 2)])
def test_no_or_two_detector_lines_fail(body, count):
    with pytest.raises(spice.SpiceError, match=f"{count} lines set .param cdet"):
        bench.with_detector(body, "250f")


def test_probes_are_renamed_only_for_a_flat_channel():
    body = "rn xdut.xshaper.s xdut.xshaper.a1 1k\n"
    assert bench.flat_names(body, "X4 xshaper_a1 b VSS") == "rn xdut.xshaper_s xdut.xshaper_a1 1k\n"
    assert bench.flat_names(body, ".subckt channel\nxshaper pout shout shaper\n") == body

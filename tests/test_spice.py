# ============================================================================
# test_spice.py  corners, model cards and printed figures
# ============================================================================

from pathlib import Path

import pytest

from klover_sizer import rawfile, spice

LIMITS = Path(__file__).resolve().parents[1] / "signoff/frontend.limits.toml"


def test_corners_follow_the_limits_file():
    corners = spice.corners(LIMITS)
    assert [corner.name for corner in corners] == ["tt", "ss_hot", "ss_cold", "ff_cold", "fs_cold", "ss_hot_lowrc"]
    cold = corners[2]
    assert (cold.process, cold.vdd, cold.temp, cold.res, cold.cap) == ("ss", 1.62, -40.0, "high", "high")
    crossing = corners[5]
    assert (crossing.process, crossing.temp, crossing.res, crossing.cap) == ("ss", 85.0, "low", "low")


def test_unknown_kit_is_refused(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\nkit = "nokit"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    with pytest.raises(spice.SpiceError, match="kit 'nokit' is not sky130"):
        spice.corners(path)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no such limits file"):
        spice.corners(tmp_path / "absent.toml")


def test_corner_without_temperature_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kit = "sky130"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\n')
    with pytest.raises(spice.SpiceError, match="lacks 'temp'"):
        spice.corners(path)


def test_passive_corner_replaces_the_parameter_files():
    typical = "\n".join(spice.model_lines(spice.Corner("tt", "tt", 1.8, 27)))
    high = "\n".join(spice.model_lines(spice.Corner("ss_hot", "ss", 1.62, 85, "high", "high")))
    assert "parameters_res_nom.spice" in typical
    assert "parameters_res_high.spice" in high and "parameters_cap_high.spice" in high
    assert "parameters_fet_ss.spice" in high
    assert "res_nom" not in high


def test_unknown_process_is_refused():
    with pytest.raises(spice.SpiceError, match="no process 'xx'"):
        spice.model_lines(spice.Corner("odd", "xx", 1.8, 27))


def test_printed_reads_names_and_numbers():
    text = "Circuit: x\ngain_mv_fc = 57.3\nrise_ns = 1.25e+00\nnoise line\n"
    assert spice.printed(text) == {"gain_mv_fc": 57.3, "rise_ns": 1.25}


@pytest.mark.parametrize("line", ["gain_mv_fc = nan", "gain_mv_fc = inf", "gain_mv_fc = 5x3"])
def test_printed_refuses_garbled_values(line):
    with pytest.raises(spice.SpiceError):
        spice.printed(line + "\n")


def test_failing_deck_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run("* broken\nr1 a 0 {undefined_parameter}\n.op\n.end\n", tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        spice.run("* nothing\n.end\n", tmp_path)


# ----------------------------------------------------------------------------
# Device vectors of a plot
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("key", ["@m.xm1.msky130_fd_pr__nfet_01v8[gm]", "i(@m.xm1.msky130_fd_pr__nfet_01v8[gm])",
                                 "v(@m.xm1.msky130_fd_pr__nfet_01v8[gm])"])
def test_device_vector_is_found_bare_or_wrapped(key):
    plot = {key: [1.5e-4], "v(g)": [0.7]}
    assert rawfile.device_vector(plot, "@m.xm1.msky130_fd_pr__nfet_01v8[gm]") == [1.5e-4]


def test_missing_device_vector_is_refused():
    with pytest.raises(rawfile.RawError, match=r"holds no @m.xm2.msky130_fd_pr__nfet_01v8\[gm\]"):
        rawfile.device_vector({"@m.xm1.msky130_fd_pr__nfet_01v8[gm]": [1.0]}, "@m.xm2.msky130_fd_pr__nfet_01v8[gm]")

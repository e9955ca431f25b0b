# ============================================================================
# test_plot.py  gm/ID charts against the stored tables
# ============================================================================

import math
from pathlib import Path

import numpy
import pytest

from klover_sizer import cli, lookup, plot

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "build/tables/nfet_01v8_w3_tt_27.npz"
NAME = "nfet_01v8_tt_w3_vds0.9_vsb0"


@pytest.fixture(scope="module")
def table():
    if not TABLE.is_file():
        pytest.fail(f"{TABLE.relative_to(ROOT)} is missing: run make tables before the tests")
    return lookup.read(TABLE)


@pytest.fixture(scope="module")
def drawn(table, tmp_path_factory):
    figure, _ = plot.draw("nfet_01v8", corner="tt", finger=3.0, tables=TABLE.parent,
                          out=tmp_path_factory.mktemp("charts"))
    return figure


def line(figure, panel, label):
    axes = [axes for axes in figure.axes if axes.get_label() == panel]
    assert len(axes) == 1, f"no panel {panel}"
    found = [line for line in axes[0].get_lines() if line.get_label() == label]
    assert len(found) == 1, f"no line {label} in {panel}"
    return found[0].get_xdata(), found[0].get_ydata()


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_plot_command_writes_png_and_svg(table, tmp_path, capsys):
    status = cli.main(["plot", "nfet_01v8", "--corner", "tt", "--finger", "3", "--tables", str(TABLE.parent),
                       "--out", str(tmp_path)])
    assert status == 0
    png, svg = tmp_path / f"{NAME}.png", tmp_path / f"{NAME}.svg"
    assert png.stat().st_size > 10000 and png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert svg.stat().st_size > 10000 and "<svg" in svg.read_text()[:2000]
    assert capsys.readouterr().out.split() == [str(png), str(svg)]
    assert sorted(path.name for path in tmp_path.iterdir()) == [png.name, svg.name]


def test_missing_table_fails_with_its_name(tmp_path, capsys):
    empty = tmp_path / "tables"
    empty.mkdir()
    status = cli.main(["plot", "nfet_01v8", "--tables", str(empty), "--out", str(tmp_path / "charts")])
    assert status != 0
    assert str(empty / "nfet_01v8_w3_tt_27.npz") in capsys.readouterr().err
    assert not (tmp_path / "charts").exists()


def test_garbled_table_fails_with_its_name(tmp_path, capsys):
    (tmp_path / "nfet_01v8_w3_tt_27.npz").write_bytes(b"PK\x03\x04 not an archive")
    status = cli.main(["plot", "nfet_01v8", "--tables", str(tmp_path), "--out", str(tmp_path / "charts")])
    assert status != 0
    assert "nfet_01v8_w3_tt_27.npz: not a readable table" in capsys.readouterr().err


def test_vds_off_the_grid_fails(table, tmp_path, capsys):
    status = cli.main(["plot", "nfet_01v8", "--tables", str(TABLE.parent), "--vds", "2.5",
                       "--out", str(tmp_path)])
    assert status != 0
    assert "vds = 2.5 is outside the grid" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


# ----------------------------------------------------------------------------
# Drawn curves against direct lookups
# ----------------------------------------------------------------------------

def test_id_w_curve_agrees_with_lookup_at_gm_id(table, drawn):
    gm_id, id_w = line(drawn, "ID_W/gm_id", "L = 0.5 um")
    finite = numpy.isfinite(gm_id)
    assert finite.sum() > 100
    index = int(numpy.nanargmin(numpy.abs(gm_id - 10.0)))
    direct = lookup.lookup(table, "ID_W", l=0.5, gm_id=float(gm_id[index]), vds=0.9)
    assert id_w[index] == pytest.approx(direct, rel=1e-4)
    assert 1e-6 < direct < 1e-4


def test_ft_against_length_agrees_with_lookup(table, drawn):
    lengths, ft = line(drawn, "FT/l", "gm/ID = 10 S/A")
    index = int(numpy.argmin(numpy.abs(lengths - 1.0)))
    assert numpy.isfinite(ft).all()
    vgs = lookup.lookup_vgs(table, gm_id=10.0, l=float(lengths[index]), vds=0.9)
    gm = lookup.lookup(table, "GM", l=float(lengths[index]), vgs=vgs, vds=0.9)
    cgg = lookup.lookup(table, "CGG", l=float(lengths[index]), vgs=vgs, vds=0.9)
    assert ft[index] == pytest.approx(gm / (2 * math.pi * cgg) / 1e9, rel=1e-6)

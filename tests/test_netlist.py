# ============================================================================
# test_netlist.py  numeric sizes into xschem netlists
# ============================================================================

import json

import pytest

from klover_sizer import netlist

XSCHEM = """** sch_path: preamp.sch
.subckt preamp IN OUT GNDA
*.PININFO IN:I OUT:O GNDA:B
XM1 OUT IN GNDA GNDA sky130_fd_pr__nfet_01v8 L=l_in W=w_in nf=nf_in ad='int((nf+1)/2) * W/nf * 0.29'
XR1 OUT IN GNDA sky130_fd_pr__res_xhigh_po_0p35 L=l_rf mult=1 m=1
.ends
"""


def record(tmp_path, params, **extra):
    path = tmp_path / "frontend.json"
    path.write_text(json.dumps({"params": params, **extra}))
    return path


def test_placeholders_become_numbers():
    text = netlist.fill(XSCHEM, {"l_in": 0.3, "w_in": 48.0, "nf_in": 16, "l_rf": 6.81})
    assert "L=0.3 W=48 nf=16 ad='int((nf+1)/2) * W/nf * 0.29'" in text
    assert "L=6.81 mult=1" in text
    assert "sch_path: preamp.sch" in text


def test_missing_size_is_named():
    with pytest.raises(netlist.NetlistError, match="size l_rf is not in the sizing record"):
        netlist.fill(XSCHEM, {"l_in": 0.3, "w_in": 48.0, "nf_in": 16})


def test_non_positive_size_is_refused():
    with pytest.raises(netlist.NetlistError, match="w_in"):
        netlist.fill(XSCHEM, {"l_in": 0.3, "w_in": 0.0, "nf_in": 16, "l_rf": 6.81})


def test_missing_record_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="no sizing record"):
        netlist.read_record(tmp_path / "absent.json")


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "frontend.json"
    path.write_text('{"params": {"w_in": 4')
    with pytest.raises(netlist.NetlistError, match="not a sizing record"):
        netlist.read_record(path)


def test_record_without_params_fails(tmp_path):
    path = tmp_path / "frontend.json"
    path.write_text('{"devices": {}}')
    with pytest.raises(netlist.NetlistError, match="no params table"):
        netlist.read_record(path)


def test_nan_anywhere_in_record_is_named(tmp_path):
    path = record(tmp_path, {"w_in": 48.0}, corners={"tt@1.8": {"figures": {"gain_mv_fc": float("nan")}}})
    with pytest.raises(netlist.NetlistError, match=r"record.corners.tt@1.8.figures.gain_mv_fc is nan"):
        netlist.read_record(path)


def test_command_line_writes_filled_netlist(tmp_path):
    source = tmp_path / "xschem.spice"
    source.write_text(XSCHEM)
    out = tmp_path / "preamp.spice"
    netlist.main([str(record(tmp_path, {"l_in": 0.3, "w_in": 48.0, "nf_in": 16, "l_rf": 6.81})), str(source), str(out)])
    assert "W=48" in out.read_text()


def test_command_line_fails_on_missing_size(tmp_path):
    source = tmp_path / "xschem.spice"
    source.write_text(XSCHEM)
    with pytest.raises(SystemExit, match="size w_in is not in the sizing record"):
        netlist.main([str(record(tmp_path, {"l_in": 0.3})), str(source), str(tmp_path / "out.spice")])

# ============================================================================
# test_netlist_channel.py  channel netlist against the sizing record
# ============================================================================

from pathlib import Path

import pytest
from netlist_helpers import parameters, subcircuits

from klover_sizer import netlist, record

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "build/sizing/frontend.json"
NETLIST = ROOT / "build/netlist/channel.spice"

PORTS = {
    "channel": "IN CAL SHOUT VB_BLEED VB_LOAD VB_CASC VB_SF VB_SH VB_PR VDDA GNDA VSS",
    "preamp":  "IN FB OUT VB_BLEED VB_LOAD VB_CASC VB_SF VDDA GNDA VSS",
    "shaper":  "IN OUT VB_SH VB_PR VDDA GNDA VSS",
}

# shaper instances by record entry
MOSFETS = {
    "first_in":       ["XM1"],
    "first_load":     ["XM2"],
    "pseudo":         ["XM3"],
    "replica":        ["XM4"],
    "replica_source": ["XM9"],
    "second_in":      ["XM5"],
    "second_load":    ["XM6"],
    "third_in":       ["XM7"],
    "third_load":     ["XM8"],
}

# pseudo-resistor devices and their drain, gate, source and body
PSEUDO = {
    "XM3": ["A1", "GPR", "O1", "VSS"],
    "XM4": ["GPR", "GPR", "O1", "VSS"],
    "XM9": ["GPR", "VB_PR", "VDDA", "VDDA"],
}
RESISTORS = {
    "rs":         ["XR1"],
    "rsecond_in": ["XR2", "XR3", "XR4", "XR5"],
    "rsecond_fb": ["XR6", "XR7", "XR8", "XR9"],
    "rthird_in":  ["XR10", "XR11", "XR12", "XR13"],
    "rthird_fb":  ["XR14", "XR15", "XR16", "XR17"],
}
CAPACITORS = {"cc": ["XC1"], "cfirst": ["XC2"], "csecond": ["XC3"], "cthird": ["XC4"]}


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def sizing():
    for path in (RECORD, NETLIST):
        if not path.is_file():
            pytest.fail(f"{path.relative_to(ROOT)} is missing: run make netlists before the tests")
    return record.read(RECORD)


@pytest.fixture(scope="module")
def cells(sizing):
    return subcircuits(NETLIST.read_text())


# ----------------------------------------------------------------------------
# Structure
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(PORTS))
def test_subcircuit_has_its_ports_in_order(cells, name):
    assert name in cells, f"no .subckt {name} in {NETLIST.name}"
    assert cells[name]["ports"] == PORTS[name].split()


def test_channel_joins_fb_to_in_and_out_to_the_shaper(cells):
    elements = cells["channel"]["elements"]
    preamp = dict(zip(PORTS["preamp"].split(), elements["xpreamp"][1:-1]))
    shaper = dict(zip(PORTS["shaper"].split(), elements["xshaper"][1:-1]))
    assert elements["xpreamp"][-1] == "preamp" and elements["xshaper"][-1] == "shaper"
    assert preamp["FB"] == preamp["IN"] == "IN"
    assert preamp["OUT"] == shaper["IN"]
    assert shaper["OUT"] == "SHOUT"
    assert shaper["VB_PR"] == "VB_PR"


def test_pseudo_resistor_runs_from_a1_to_o1_with_its_gate_on_the_replica(cells):
    elements = cells["shaper"]["elements"]
    for name, nets in PSEUDO.items():
        assert elements[name][1:5] == nets, name
    assert not any("P1" in words[1:5] for words in elements.values())


def test_no_placeholder_is_left(sizing):
    for line in NETLIST.read_text().splitlines():
        if line.startswith("*"):
            continue
        assert not netlist.PLACEHOLDER.search(line), line


# ----------------------------------------------------------------------------
# Shaper sizes
# ----------------------------------------------------------------------------

def test_every_shaper_element_is_sized_from_the_record(sizing, cells):
    shaper = sizing["shaper"]
    elements = cells["shaper"]["elements"]
    named = [name for group in (MOSFETS, RESISTORS, CAPACITORS) for names in group.values() for name in names]
    assert sorted(elements) == sorted(named)

    for entry, names in MOSFETS.items():
        device = shaper["devices"][entry]
        for name in names:
            words = elements[name]
            assert words[5] == f"sky130_fd_pr__{device['kind']}fet_01v8", name
            found = parameters(words)
            assert float(found["W"]) == pytest.approx(device["w"], rel=1e-6), name
            assert float(found["L"]) == pytest.approx(device["l"], rel=1e-6), name
            assert int(found["nf"]) == device["fingers"], name

    for entry, names in RESISTORS.items():
        resistor = shaper["resistors"][entry]
        assert len(names) == resistor["segments"], entry
        for name in names:
            assert elements[name][4] == "sky130_fd_pr__res_xhigh_po_0p35", name
            assert float(parameters(elements[name])["L"]) == pytest.approx(resistor["l"], rel=1e-6), name

    for entry, names in CAPACITORS.items():
        capacitor = shaper["capacitors"][entry]
        for name in names:
            assert elements[name][3] == "sky130_fd_pr__cap_mim_m3_1", name
            found = parameters(elements[name])
            assert float(found["W"]) == pytest.approx(capacitor["w"], rel=1e-6), name
            assert float(found["L"]) == pytest.approx(capacitor["l"], rel=1e-6), name


def test_calibration_capacitor_is_sized_from_the_record(sizing, cells):
    capacitor = sizing["shaper"]["capacitors"]["cal"]
    words = cells["channel"]["elements"]["XC1"]
    assert words[1:4] == ["IN", "CAL", "sky130_fd_pr__cap_mim_m3_1"]
    found = parameters(words)
    assert float(found["W"]) == pytest.approx(capacitor["w"], rel=1e-6)
    assert float(found["L"]) == pytest.approx(capacitor["l"], rel=1e-6)

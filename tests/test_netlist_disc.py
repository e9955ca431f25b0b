# ============================================================================
# test_netlist_disc.py  discriminator netlist against the sizing record
# ============================================================================

from pathlib import Path

import pytest
from netlist_helpers import parameters, subcircuits

from klover_sizer import bench, netlist, record, spice

ROOT    = Path(__file__).resolve().parents[1]
RECORD  = ROOT / "build/sizing/frontend.json"
PARAMS  = ROOT / "build/sizing/frontend_params.spice"
NETLIST = ROOT / "build/netlist/disc.spice"
LIMITS  = ROOT / "signoff/frontend.limits.toml"
SANITY  = ROOT / "tests/cases/disc_sanity.sp"

PORTS = "IN VTH VBL RST VB_DISC VB_PR OUT VDDA GNDA VDDD VSS".split()

MODELS = {
    "n":   "sky130_fd_pr__nfet_01v8",
    "p":   "sky130_fd_pr__pfet_01v8",
    "cap": "sky130_fd_pr__cap_mim_m3_1",
}

# instance: terminals, kind, record entry
DEVICES = {
    "XCC":  ("DIN IN",                 "cap", "cc"),
    "XPR":  ("DIN GPR VBL VBL",        "n",   "pr"),
    "XREP": ("GPR GPR VBL VBL",        "n",   "rep"),
    "XPRS": ("GPR VB_PR VDDA VDDA",    "p",   "prs"),
    "XRN":  ("DIN RST VBL VSS",        "n",   "rstn"),
    "XRP":  ("DIN RSTB VBL VDDD",      "p",   "rstp"),
    "XRIN": ("RSTB RST VSS VSS",       "n",   "rinvn"),
    "XRIP": ("RSTB RST VDDD VDDD",     "p",   "rinvp"),
    "XM1":  ("D1 DIN TAIL VSS",        "n",   "in"),
    "XM2":  ("O1 VTH TAIL VSS",        "n",   "in"),
    "XM3":  ("D1 D1 VDDA VDDA",        "p",   "load"),
    "XM4":  ("O1 D1 VDDA VDDA",        "p",   "load"),
    "XM5":  ("TAIL VB_DISC GNDA VSS",  "n",   "tail"),
    "XM6":  ("O2 O1 VDDA VDDA",        "p",   "gain"),
    "XM7":  ("O2 VB_DISC GNDA VSS",    "n",   "sink"),
    "XM8":  ("OUT O2 VSS VSS",         "n",   "outn"),
    "XM9":  ("OUT O2 VDDD VDDD",       "p",   "outp"),
}

# the pseudo-resistor pocket has its own p-well on VBL
POCKET = {"XPR", "XREP"}

# sanity limits at tt and 1.8 V
DIN_OFFSET_V  = 1e-3
OUT_LOW_V     = 0.1
OUT_HIGH_V    = 1.7
IDD_TOLERANCE = 0.15
DELAY_NS      = 20.0


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

def terminals(words):
    """Nets of an element line, up to its model name."""
    model = next(index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
    return words[1:model], words[model]


@pytest.fixture(scope="module")
def sizing():
    for path, target in ((RECORD, "size"), (PARAMS, "size"), (NETLIST, "build/netlist/disc.spice")):
        if not path.is_file():
            pytest.fail(f"{path.relative_to(ROOT)} is missing: run make {target}")
    return record.read(RECORD)


@pytest.fixture(scope="module")
def cell(sizing):
    cells = subcircuits(NETLIST.read_text())
    assert list(cells) == ["disc"], f"{NETLIST.name} holds {list(cells)}"
    return cells["disc"]


# ----------------------------------------------------------------------------
# Structure
# ----------------------------------------------------------------------------

def test_subcircuit_has_its_ports_in_order(cell):
    assert cell["ports"] == PORTS


def test_netlist_holds_exactly_the_devices_of_the_concept(cell):
    assert sorted(cell["elements"]) == sorted(DEVICES)


@pytest.mark.parametrize("name", DEVICES)
def test_device_connects_its_nets(cell, sizing, name):
    nets, kind, entry = DEVICES[name]
    found, model = terminals(cell["elements"][name])
    assert found == nets.split()
    assert model == MODELS[kind]
    if kind != "cap":
        assert sizing["disc"]["devices"][entry]["kind"] == kind


def test_coupling_capacitor_has_its_top_plate_on_din(cell, sizing):
    # c0 is the capm plate and c1 the metal 3 plate, as the layout extracts them; the metal 3
    # plate and its wiring load IN, which SHOUT drives, and leave DIN alone
    words = cell["elements"]["XCC"]
    assert words[1:3] == ["DIN", "IN"]
    capacitor = sizing["disc"]["capacitors"]["cc"]
    found = parameters(words)
    assert float(found["W"]) == pytest.approx(capacitor["w"], rel=1e-6)
    assert float(found["L"]) == pytest.approx(capacitor["l"], rel=1e-6)


@pytest.mark.parametrize("name", [name for name, (_, kind, _) in DEVICES.items() if kind != "cap"])
def test_transistor_is_sized_from_the_record(cell, sizing, name):
    device = sizing["disc"]["devices"][DEVICES[name][2]]
    found = parameters(cell["elements"][name])
    assert float(found["W"]) == pytest.approx(device["w"], rel=1e-6)
    assert float(found["L"]) == pytest.approx(device["l"], rel=1e-6)
    assert int(found["nf"]) == device["fingers"]


def test_nmos_bodies_sit_on_vss_except_in_the_pocket(cell):
    for name, (_, kind, _) in DEVICES.items():
        if kind != "n":
            continue
        body = terminals(cell["elements"][name])[0][3]
        assert body == ("VBL" if name in POCKET else "VSS"), name


def test_every_multiplier_is_one(cell):
    for name, words in cell["elements"].items():
        for key, value in parameters(words).items():
            if key.lower() in ("m", "mult", "mf"):
                assert float(value) == 1, f"{name} {key}={value}"


def test_no_placeholder_is_left(cell):
    for line in NETLIST.read_text().splitlines():
        if line.startswith("*"):
            continue
        assert not netlist.PLACEHOLDER.search(line), line


# ----------------------------------------------------------------------------
# Sanity run at tt
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def sanity(sizing, tmp_path_factory):
    typical = next(corner for corner in spice.corners(LIMITS) if corner.name == "tt")
    deck = bench.assemble(SANITY, typical, 1.8, includes=[PARAMS], netlists=[NETLIST])
    output = spice.run(deck, tmp_path_factory.mktemp("disc_sanity"), name=SANITY.stem, timeout=120)
    return spice.printed(output)


def test_din_settles_on_vbl(sanity):
    assert abs(sanity["din_offset"]) < DIN_OFFSET_V


def test_out_is_low_with_the_threshold_above_din(sanity):
    assert sanity["out_below"] < OUT_LOW_V


def test_out_is_high_with_the_threshold_below_din(sanity):
    assert sanity["out_above"] > OUT_HIGH_V


def test_supply_current_matches_the_prediction(sanity, sizing):
    predicted = sizing["corners"]["tt@1.8"]["disc"]["idd_ua"]
    assert sanity["idd_ua"] == pytest.approx(predicted, rel=IDD_TOLERANCE)


def test_step_past_the_threshold_raises_out_in_time(sanity):
    assert 0 < sanity["delay_ns"] < DELAY_NS

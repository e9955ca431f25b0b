# ============================================================================
# test_rf_noise.py  kit Rf noise against 4kT/R
# ============================================================================

import math
import re
from pathlib import Path

import pytest

from klover_sizer import bench, spice

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    typical = spice.corners(ROOT / "signoff/frontend.limits.toml")[0]
    return bench.simulate(ROOT / "tests/cases/rf_noise.sp", typical, 1.8, tmp_path_factory.mktemp("rf_noise"))


def thermal(resistance, celsius=27.0):
    return math.sqrt(4 * BOLTZMANN * (celsius + 273.15) * resistance)


def test_ideal_resistor_gives_4ktr_by_hand(printed):
    # 57.6 nV/rtHz for 200 kOhm at 27 C
    assert printed["vn_ideal"] == pytest.approx(thermal(200e3), rel=0.02)


def test_kit_string_reads_200_kohm(printed):
    assert printed["r_kit"] == pytest.approx(200e3, rel=0.01)


def test_kit_rf_is_still_noiseless(printed):
    # ngspice gives the combined card's xhigh_po body no thermal noise, so every noise deck adds it at IN.
    # Once the kit gives more than 10 % of 4kT/R, that added element counts Rf twice and must go.
    share = (printed["vn_kit"] / thermal(printed["r_kit"])) ** 2
    assert share < 0.1, f"kit Rf gives {100 * share:.0f} % of 4kT/R: drop the noise-only Rf of the noise decks"


# ----------------------------------------------------------------------------
# Inside the extracted preamplifier
# ----------------------------------------------------------------------------

EXTRACTED = ROOT / "build/extracted/preamp.spice"
PARAMS = ROOT / "build/sizing/frontend_params.spice"
SEGMENT = re.compile(r"^(X\w+) (\S+) (\S+) \S+ sky130_fd_pr__res_xhigh_po_0p35 l=\S+$", re.M)


def ideal_rf_copy(text, resistance):
    """The extracted cell renamed preamp_ideal_rf, each Rf segment an ideal resistor."""
    renamed, cells = re.subn(r"^\.subckt preamp\b", ".subckt preamp_ideal_rf", text, flags=re.M | re.I)
    ideal, segments = SEGMENT.subn(rf"R\1 \2 \3 {resistance:.6g}", renamed)
    if cells != 1 or segments != 4:
        raise AssertionError(f"expected one preamp cell with four Rf segments, found {cells} and {segments}")
    return ideal


def test_ideal_copy_refuses_a_netlist_without_four_segments():
    with pytest.raises(AssertionError, match="found 1 and 0"):
        ideal_rf_copy(".subckt preamp IN OUT\nR1 IN OUT 200k\n.ends\n", 50e3)


@pytest.fixture(scope="module")
def preamp(tmp_path_factory):
    for path in (EXTRACTED, PARAMS):
        if not path.is_file():
            pytest.fail(f"{path.relative_to(ROOT)} is missing: run make test, which extracts the preamplifier")
    folder = tmp_path_factory.mktemp("preamp_rf_noise")
    copy = folder / "preamp_ideal_rf.spice"
    copy.write_text(ideal_rf_copy(EXTRACTED.read_text(), 50e3))
    typical = spice.corners(ROOT / "signoff/frontend.limits.toml")[0]
    return bench.simulate(ROOT / "tests/cases/preamp_rf_noise.sp", typical, 1.8, folder,
                          includes=[PARAMS], netlists=[EXTRACTED, copy])


def test_ideal_rf_adds_4ktrf_at_the_output(preamp):
    # at 1 MHz the loop holds IN, so Rf's noise current reaches OUT through Rf itself
    assert preamp["out_kit_v"] == pytest.approx(preamp["out_ideal_v"], abs=1e-3)
    added = math.sqrt(preamp["vn_ideal"] ** 2 - preamp["vn_kit"] ** 2)
    assert added == pytest.approx(thermal(200e3), rel=0.1)

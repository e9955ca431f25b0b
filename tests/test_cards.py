# ============================================================================
# test_cards.py  threshold shift read from the kit cards and table headers
# ============================================================================

import json
import math
from pathlib import Path

import numpy
import pytest

from klover_sizer import cards, lookup, spice, tables
from klover_sizer.tables import TableError

ROOT       = Path(__file__).resolve().parents[1]
CASES      = ROOT / "tests/cases"
STATEMENTS = CASES / "cards_statements.spice"
PARAMETERS = CASES / "cards_parameters.spice"
DEVICES    = CASES / "cards_devices.spice"
SOURCE     = lookup.TABLES / "nfet_01v8_w1_ss_85.npz"
CORNER     = spice.Corner("tt", "tt", 1.8, 27.0)
SLOW       = spice.Corner("ss", "ss", 1.8, 27.0)

NFET_VTH0 = "sw_vth0_sky130_fd_pr__nfet_01v8"


# ----------------------------------------------------------------------------
# Statements and assignments
# ----------------------------------------------------------------------------

def test_statements_join_continuations_and_drop_comments():
    assert cards.statements(STATEMENTS) == [
        ".param alpha = 1.5 beta={2*alpha} gamma = 'alpha+beta' delta=4e-3 Epsilon = {sw_x + 1}",
        ".option scale = 1.0",
        ".param zeta=7",
    ]


def test_assignments_take_braced_quoted_and_bare_values():
    statement = cards.statements(STATEMENTS)[0]
    assert cards.assignments(statement[len(".param"):]) == {
        "alpha": "1.5", "beta": "2*alpha", "gamma": "alpha+beta", "delta": "4e-3", "epsilon": "sw_x + 1"}


def test_assignments_of_a_subcircuit_line():
    assert cards.assignments("d g s b mult=1 l = 0.15 w={2*x}") == {"mult": "1", "l": "0.15", "w": "2*x"}


# ----------------------------------------------------------------------------
# Expressions
# ----------------------------------------------------------------------------

@pytest.mark.parametrize(("expression", "expected"), [
    ("1.5 + x", 3.5),
    ("x - 5", -3.0),
    ("x * 3", 6.0),
    ("7 / x", 3.5),
    ("x ** 3", 8.0),
    ("x ^ 3", 8.0),
    ("-x", -2.0),
    ("+x", 2.0),
    ("2 * -X + 1", -3.0),
    ("sqrt(4 * x)", math.sqrt(8.0)),
    ("exp(x - 2)", 1.0),
    ("abs(1 - x)", 1.0),
    ("x + AGAUSS(0.5, 1.0, 3)", 2.5),
    ("x * agauss(0, 0.1, 1)", 0.0),
    ("GAUSS(0.2, 0.05, 1)", 0.2),
    ("(x + 1) * (x - 1) / 3", 1.0),
])
def test_evaluate_every_operator_and_function(expression, expected):
    assert cards.evaluate(expression, {"x": 2.0}) == pytest.approx(expected, rel=1e-15, abs=1e-15)


def test_evaluate_over_arrays():
    widths = numpy.array([1.0, 2.0, 4.0])
    assert numpy.array_equal(cards.evaluate("0.035*7/w+0.965", {"w": widths}), 0.035 * 7 / widths + 0.965)


@pytest.mark.parametrize(("expression", "message"), [
    ("x + y", "needs y"),
    ("nokit_vth(x)", "cannot be evaluated"),
    ("sqrt(x, 2)", "cannot be evaluated"),
    ("agauss(x, 1)", "cannot be evaluated"),
    ("x % 2", "cannot be evaluated"),
    ("x < 2", "cannot be evaluated"),
    ("'text'", "cannot be evaluated"),
    ("(x + 1", "cannot be parsed"),
    ("x +* 2", "cannot be parsed"),
])
def test_evaluate_refuses_what_it_cannot_read(expression, message):
    with pytest.raises(cards.CardError, match=message):
        cards.evaluate(expression, {"x": 2.0})


def test_names_leave_out_the_functions():
    assert cards.names("sqrt(l*w*mult)*AGAUSS(0,1,1)+Sw_Vth0") == {"l", "w", "mult", "sw_vth0"}


# ----------------------------------------------------------------------------
# Cards of a made-up kit
# ----------------------------------------------------------------------------

@pytest.fixture
def kit(monkeypatch):
    """Points the card reader at the fake cards, with the given switch and files."""

    def use(switch=0, files=(PARAMETERS, DEVICES)):
        lines = [f".param mc_mm_switch={switch}", ".param mc_pr_switch=0"] + [f".include {path}" for path in files]
        monkeypatch.setattr(spice, "model_lines", lambda corner, mismatch=False: lines)

    return use


def test_threshold_shift_of_a_fake_card(kit):
    kit()
    shift = cards.threshold_shift(CORNER, "nokit_nfet")
    assert shift["parameters"] == {"mc_mm_switch": 0.0, "mismatch_factor": 1.0, "sw_mm_vth0_nokit_nfet": 0.004,
                                   "sw_vth0_nokit_nfet": 0.02, "sw_vth0_nokit_nfet_mc": 0.0}
    assert shift["source"] == "cards_devices.spice, subcircuit nokit_nfet"
    assert "swx_" not in shift["expression"]
    hand = 0.5 * 2 * 0.02 * (0.01 * 8 / 0.15 + 0.99) * (0.04 * 7 / 1.0 + 0.96)
    assert cards.shift_of(shift, 1.0, 0.15) == pytest.approx(hand, rel=1e-14)


def test_subcircuit_without_delvto_is_refused(kit):
    kit()
    with pytest.raises(cards.CardError, match="nokit_plain .* has no delvto"):
        cards.threshold_shift(CORNER, "nokit_plain")


def test_missing_subcircuit_is_refused(kit):
    kit()
    with pytest.raises(cards.CardError, match="hold no subcircuit nokit_pfet"):
        cards.threshold_shift(CORNER, "nokit_pfet")


def test_delvto_in_the_finger_count_is_refused(kit):
    kit()
    with pytest.raises(cards.CardError, match="depends on nf, which the tables do not carry"):
        cards.threshold_shift(CORNER, "nokit_fingered")


def test_continuation_before_any_statement_is_refused():
    with pytest.raises(cards.CardError, match="cards_stray.spice, line 1: a continuation line comes before"):
        cards.statements(CASES / "cards_stray.spice")


def test_missing_model_file_is_refused(kit):
    kit(files=(PARAMETERS, CASES / "cards_absent.spice", DEVICES))
    with pytest.raises(cards.CardError, match="cards_absent.spice: a model file of the kit is missing"):
        cards.threshold_shift(CORNER, "nokit_nfet")


def test_missing_parameter_is_refused(kit):
    kit(files=(DEVICES,))
    with pytest.raises(cards.CardError, match="define no parameter"):
        cards.threshold_shift(CORNER, "nokit_nfet")


@pytest.mark.parametrize("switch", (1, -1, 0.5))
def test_mismatch_switch_that_is_not_zero_is_refused(kit, switch):
    kit(switch=switch)
    with pytest.raises(cards.CardError, match=f"mc_mm_switch is {switch:g}"):
        cards.threshold_shift(CORNER, "nokit_nfet")


def test_threshold_shift_of_the_kit_at_ss():
    shift = cards.threshold_shift(SLOW, tables.DEVICES["nfet_01v8"])
    assert shift["parameters"][NFET_VTH0] == 0.015
    assert shift["parameters"]["mc_mm_switch"] == 0.0
    assert shift["expression"].endswith("*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)")


# ----------------------------------------------------------------------------
# corner_shift in a table header
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def stored():
    if not SOURCE.is_file():
        pytest.fail(f"{SOURCE.relative_to(ROOT)} is missing: run make tables")
    with numpy.load(SOURCE, allow_pickle=False) as archive:
        arrays = {name: archive[name] for name in archive.files}
    return json.loads(str(arrays.pop("header"))), arrays


def rewritten(folder, stored, change):
    """A copy of the source table whose header is passed through change first."""
    header, arrays = stored
    header = json.loads(json.dumps(header))
    change(header)
    path = folder / SOURCE.name
    with open(path, "wb") as handle:
        numpy.savez(handle, header=numpy.array(json.dumps(header, sort_keys=True)), **arrays)
    return path


def drop(header):
    del header["corner_shift"]


def text_parameter(header):
    header["corner_shift"]["parameters"][NFET_VTH0] = "0.015"


def nan_parameter(header):
    header["corner_shift"]["parameters"][NFET_VTH0] = math.nan


def unknown_parameter(header):
    header["corner_shift"]["expression"] += "+sw_vth0_nokit_nfet"


def unparsable(header):
    header["corner_shift"]["expression"] = header["corner_shift"]["expression"][:-4]


def not_a_table(header):
    header["corner_shift"] = "0.015"


def infinite_over_grid(header):
    header["corner_shift"]["expression"] += "+1/(l-l)"


def zero_divisor(header):
    header["corner_shift"]["parameters"]["gap"] = 0.0
    header["corner_shift"]["expression"] += "+1/gap"


def test_rewritten_copy_reads_as_the_table(tmp_path, stored):
    copy = lookup.read(rewritten(tmp_path, stored, lambda header: None))
    assert copy.shift(1.0, 0.15) == lookup.read(SOURCE).shift(1.0, 0.15) != 0.0


@pytest.mark.parametrize("change", [drop, text_parameter, nan_parameter, unknown_parameter, unparsable, not_a_table,
                                    infinite_over_grid, zero_divisor])
def test_garbled_or_missing_corner_shift_is_refused(tmp_path, stored, change):
    path = rewritten(tmp_path, stored, change)
    with pytest.raises(TableError) as refused:
        lookup.read(path)
    assert str(path) in str(refused.value)
    assert "corner_shift" in str(refused.value)


def test_no_listed_miss_of_the_cards_is_left():
    rows = [line.split()[0] for line in (ROOT / "signoff/pending").read_text().splitlines() if line.strip()]
    assert [row for row in rows if row.startswith("cases:cards_")] == []

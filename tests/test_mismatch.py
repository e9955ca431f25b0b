# ============================================================================
# test_mismatch.py  mismatch coefficients, offset prediction and spread check
# ============================================================================

import json
import math
import os
import re
import subprocess
import sys
import zipfile

import numpy
import pytest

from klover_sizer import lookup, mismatch, rawfile

ROOT   = lookup.ROOT
TABLES = lookup.TABLES
BUILT  = mismatch.path_for("nfet_01v8", TABLES)

# a size off the fitted ones, two 3 um fingers at L = 0.35 um, biased as diodes at gm/ID 15 S/A
WIDTH   = 6.0
LENGTH  = 0.35
FINGERS = 2
GM_ID   = 15.0
PAIRS   = 300
SEED    = 4242


def command(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "klover_sizer.cli", *arguments], cwd=ROOT, capture_output=True,
                          text=True, timeout=300, env=env)


@pytest.fixture(scope="module")
def coefficients():
    if not BUILT.is_file():
        pytest.fail(f"{BUILT.relative_to(ROOT)} is missing: run make mismatch")
    return mismatch.read(BUILT, "nfet_01v8")


@pytest.fixture(scope="module")
def diode_current():
    """The drain current at which the table gives gm/ID 15 S/A with VDS = VGS."""
    table = lookup.load("nfet_01v8", finger=3.0)
    vgs = 0.6
    for _ in range(20):
        vgs = lookup.lookup_vgs(table, gm_id=GM_ID, l=LENGTH, vds=vgs)
    return lookup.lookup(table, "ID_W", l=LENGTH, vgs=vgs, vds=vgs) * WIDTH


@pytest.fixture(scope="module")
def sampled(tmp_path_factory, diode_current):
    folder = tmp_path_factory.mktemp("pairs")
    (bias,) = mismatch.run("nfet_01v8", WIDTH, LENGTH, FINGERS, [diode_current], PAIRS, SEED, folder)
    return bias


# ----------------------------------------------------------------------------
# Predicted offset against its own run
# ----------------------------------------------------------------------------

def test_predicted_offset_holds_against_its_own_run_at_a_size_off_the_fit(coefficients, sampled):
    assert (WIDTH, LENGTH) not in [(width, length) for width, length, _ in mismatch.SIZES]
    assert len(sampled.offsets) == PAIRS
    assert numpy.mean(sampled.gm_id) == pytest.approx(GM_ID, rel=0.05)

    predicted = lookup.offset("nfet_01v8", WIDTH, LENGTH, GM_ID)
    spread = mismatch.compare_sigma(predicted, sampled.offsets)
    assert spread.passed, spread.line("offset of nfet_01v8 6/0.35")
    assert predicted == pytest.approx(coefficients.offset(WIDTH, LENGTH, GM_ID), rel=1e-12)


SHORT_NMOS = pytest.mark.xfail(strict=True, raises=AssertionError,
                               reason="listed miss: the kit scales the NMOS VTH0 shift by factors in 1/L and 1/W "
                                      "beyond 1/sqrt(W*L), so 1 x 0.5 um sits 28 % above the fit")


@pytest.mark.parametrize(("device", "index"), [
    pytest.param("nfet_01v8", 0, marks=SHORT_NMOS), ("nfet_01v8", 1), ("nfet_01v8", 2),
    ("pfet_01v8", 0), ("pfet_01v8", 1), ("pfet_01v8", 2),
])
def test_fit_holds_at_each_fitted_size(coefficients, device, index):
    found = mismatch.load(device)
    width, length, _ = mismatch.SIZES[index]
    assert (found.arrays["width"][index], found.arrays["length"][index]) == (width, length)
    ratio = found.arrays["sigma_vth"][index] / found.sigmas(width, length)[0]
    assert abs(ratio - 1) <= mismatch.TOLERANCE, f"{device} {width:g} x {length:g} um: sample over fit {ratio:.3f}"


@pytest.mark.parametrize("factor", [2.0, 0.5, 1 / math.sqrt(2)], ids=["twice", "half", "one device"])
def test_spread_check_fails_a_prediction_two_times_off_or_root_two_too_low(sampled, factor):
    predicted = lookup.offset("nfet_01v8", WIDTH, LENGTH, GM_ID) * factor
    assert not mismatch.compare_sigma(predicted, sampled.offsets).passed


@pytest.mark.parametrize(("ratio", "passed"), [(1.2499, True), (1.2501, False), (0.7501, True), (0.7499, False)])
def test_spread_check_passes_just_inside_and_fails_just_outside_on_each_side(sampled, ratio, passed):
    sigma = float(numpy.std(sampled.offsets, ddof=1))
    spread = mismatch.compare_sigma(sigma / ratio, sampled.offsets)
    assert spread.ratio == pytest.approx(ratio, rel=1e-9)
    assert spread.passed is passed
    assert spread.line("offset").startswith("PASS" if passed else "FAIL")


def test_offset_adds_both_terms_in_quadrature(coefficients):
    threshold, beta = lookup.pair_mismatch("nfet_01v8", 2.0, 0.5)
    assert threshold == pytest.approx(1e-3 * coefficients.a_vt / 1.0)
    assert beta == pytest.approx(1e-2 * coefficients.a_beta / 1.0)
    assert lookup.offset("nfet_01v8", 2.0, 0.5, 5.0) == pytest.approx(math.hypot(threshold, beta / 5.0))

    # four times the area halves the spread
    assert lookup.offset("nfet_01v8", 4.0, 1.0, 5.0) == pytest.approx(lookup.offset("nfet_01v8", 2.0, 0.5, 5.0) / 2)


@pytest.mark.parametrize(("w", "l", "gm_id", "shown"), [
    (0.0, 0.5, 10.0, "positive w"), (1.0, -0.5, 10.0, "positive l"), (1.0, math.nan, 10.0, "positive l"),
    (1.0, 0.5, 0.0, "positive gm/ID"), (1.0, 0.5, math.inf, "positive gm/ID"),
])
def test_offset_refuses_a_size_or_gm_id_that_is_not_positive(coefficients, w, l, gm_id, shown):
    with pytest.raises(mismatch.MismatchError, match=shown):
        coefficients.offset(w, l, gm_id)


# ----------------------------------------------------------------------------
# Seeds and corners
# ----------------------------------------------------------------------------

def test_one_seed_repeats_exactly_and_every_instance_draws_its_own(tmp_path):
    first, again, other = (mismatch.run("nfet_01v8", 1.0, 0.5, 1, [1e-6], 20, seed, tmp_path / name)[0]
                           for name, seed in (("first", 7), ("again", 7), ("other", 8)))
    assert numpy.array_equal(first.vgs, again.vgs)
    assert not numpy.array_equal(first.vgs, other.vgs)
    assert len(set(first.vgs.tolist())) == len(first.vgs)


def test_the_kit_draws_the_same_mismatch_at_every_process(tmp_path):
    typical, fast = (mismatch.run("nfet_01v8", 1.0, 0.5, 1, [1e-6], 200, 31, tmp_path / process, process=process)[0]
                     for process in ("tt", "ff"))
    assert abs(numpy.mean(fast.vgs) - numpy.mean(typical.vgs)) > 0.01
    assert numpy.corrcoef(typical.offsets, fast.offsets)[0, 1] > 0.999
    assert numpy.std(fast.offsets, ddof=1) == pytest.approx(numpy.std(typical.offsets, ddof=1), rel=0.02)


def test_deck_draws_from_the_mismatch_section_with_its_seed():
    text = mismatch.deck("pfet_01v8", 4.0, 1.0, 4, [1e-6, 2e-5], 3, 99)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=99" in text
    devices = [line for line in text.splitlines() if line.startswith("xm")]
    assert len(devices) == 6 and all("sky130_fd_pr__pfet_01v8 w=4 l=1 nf=4 " in line for line in devices)
    assert "alter vset dc = 20" in text and text.count("\nop\n") == 2


# ----------------------------------------------------------------------------
# Extraction and fit
# ----------------------------------------------------------------------------

def biased(offsets, gm_id, current=1e-6):
    vgs = numpy.full(2 * len(offsets), 0.6)
    vgs[0::2] += offsets
    return mismatch.Bias(current, vgs, numpy.full(2 * len(offsets), gm_id))


def test_extraction_returns_the_threshold_and_beta_terms():
    threshold = numpy.array([3e-3, -2e-3, 1e-3])
    beta = numpy.array([0.01, 0.002, -0.004])
    low = biased(threshold - beta / 18, 18.0)
    high = biased(threshold - beta / 6, 6.0)
    found_threshold, found_beta = mismatch.extract(low, high)
    assert numpy.allclose(found_threshold, threshold, rtol=0, atol=1e-12)
    assert numpy.allclose(found_beta, beta, rtol=0, atol=1e-10)


@pytest.mark.parametrize(("high_gm_id", "refused"), [(1 / 0.0601, False), (1 / 0.0599, True)])
def test_extraction_needs_id_over_gm_ten_millivolts_apart(high_gm_id, refused):
    low, high = biased(numpy.zeros(3), 20.0), biased(numpy.zeros(3), high_gm_id)
    if refused:
        with pytest.raises(mismatch.MismatchError, match="less than 10 mV apart"):
            mismatch.extract(low, high)
    else:
        mismatch.extract(low, high)


def test_fit_recovers_an_exact_coefficient_and_weights_each_size_by_its_count():
    widths, lengths = numpy.array([1.0, 4.0, 9.0]), numpy.array([0.5, 1.0, 2.0])
    exact = 5e-3 / numpy.sqrt(widths * lengths)
    assert mismatch.fit(widths, lengths, exact, [400] * 3) == pytest.approx(5e-3)

    skewed = exact * numpy.array([1.2, 1.0, 1.0])
    light = mismatch.fit(widths, lengths, skewed, [200, 400, 400])
    heavy = mismatch.fit(widths, lengths, skewed, [800, 400, 400])
    assert 5e-3 < light < heavy < 6e-3


# ----------------------------------------------------------------------------
# Reading the runs back
# ----------------------------------------------------------------------------

def raw(path, columns):
    names = list(columns)
    text = ["Title: probe", "Date: none", "Plotname: Operating Point", "Flags: real",
            f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    text += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    text += ["Binary:"]
    path.write_bytes(("\n".join(text) + "\n").encode() + numpy.array([columns[name] for name in names], "<f8").tobytes())
    return path


def operating_point(currents):
    model = "msky130_fd_pr__nfet_01v8"
    columns = {}
    for index, current in enumerate(currents):
        columns[f"v(d{index})"] = 0.6 + 1e-3 * index
        columns[f"@m.xm{index}.{model}[gm]"] = 15 * current
        columns[f"@m.xm{index}.{model}[id]"] = current
    return columns


@pytest.mark.parametrize("position", [0, 3])
@pytest.mark.parametrize(("share", "refused"), [(1.0009, False), (1.0011, True)])
def test_a_device_off_its_fed_current_is_refused(tmp_path, position, share, refused):
    currents = [1e-6] * 4
    currents[position] = 1e-6 * share
    currents[3 - position] = 1e-6 * 1.0003
    path = raw(tmp_path / "op0.raw", operating_point(currents))
    if refused:
        with pytest.raises(mismatch.MismatchError, match=re.escape("op0.raw: a device carries 1.001e-06 A")):
            mismatch._read("nfet_01v8", path, 1e-6, 2)
    else:
        bias = mismatch._read("nfet_01v8", path, 1e-6, 2)
        assert bias.offsets == pytest.approx([-1e-3, -1e-3])
        assert bias.gm_id == pytest.approx([15.0] * 4)


def test_a_run_without_a_device_or_its_raw_file_fails(tmp_path):
    columns = operating_point([1e-6] * 4)
    del columns["@m.xm2.msky130_fd_pr__nfet_01v8[gm]"]
    path = raw(tmp_path / "op0.raw", columns)
    with pytest.raises(mismatch.MismatchError, match=r"op0.raw: ngspice saved no @m.xm2"):
        mismatch._read("nfet_01v8", path, 1e-6, 2)
    with pytest.raises(rawfile.RawError, match="absent.raw: cannot read"):
        mismatch._read("nfet_01v8", tmp_path / "absent.raw", 1e-6, 2)


# ----------------------------------------------------------------------------
# Stored coefficients
# ----------------------------------------------------------------------------

def results(scale=5e-3):
    return [{"sigma_vth": scale / math.sqrt(width * length), "sigma_beta": 4e-4 / math.sqrt(width * length),
             "correlation": -0.99, "gm_id_low": 18.0, "gm_id_high": 6.0} for width, length, _ in mismatch.SIZES]


def stored(path, device="nfet_01v8", digest="abc", dropped=(), **changes):
    header = dict(mismatch.header_for(device, version="45", digest=digest), **changes)
    for key in dropped:
        del header[key]
    mismatch.save(path, header, mismatch.arrays_for(device, results()))
    return path


def garbled(path, member):
    """The archive with ten bytes overwritten inside the compressed data of one member."""
    with zipfile.ZipFile(path) as archive:
        offset = archive.getinfo(member).header_offset
    data = bytearray(path.read_bytes())
    start = offset + 30 + int.from_bytes(data[offset + 26:offset + 28], "little") + \
        int.from_bytes(data[offset + 28:offset + 30], "little")
    data[start + 2:start + 12] = b"\xff" * 10
    path.write_bytes(bytes(data))
    return path


def test_stored_coefficients_read_back_in_their_units(tmp_path):
    found = mismatch.read(stored(tmp_path / "m.npz"), "nfet_01v8")
    assert found.a_vt == pytest.approx(5.0) and found.a_beta == pytest.approx(0.04)
    assert found.sigmas(1.0, 1.0) == pytest.approx((5e-3, 4e-4))


def test_missing_file_is_refused_with_its_name(tmp_path):
    with pytest.raises(mismatch.MismatchError, match=re.escape(f"{tmp_path}/mismatch_nfet_01v8.npz: no such mismatch file")):
        lookup.offset("nfet_01v8", 1.0, 1.0, 10.0, folder=tmp_path)


@pytest.mark.parametrize("member", ["header", "sigma_vth"])
def test_garbled_file_is_refused_with_its_name(tmp_path, member):
    path = garbled(stored(tmp_path / "m.npz"), f"{member}.npy")
    with pytest.raises(mismatch.MismatchError, match=re.escape(f"{path}: not a readable mismatch file")):
        mismatch.read(path)
    assert mismatch.state(path, "nfet_01v8", "45", "abc") == "unreadable"


def test_file_holding_nan_is_refused_with_its_name(tmp_path):
    path = tmp_path / "m.npz"
    arrays = mismatch.arrays_for("nfet_01v8", results())
    header = mismatch.header_for("nfet_01v8", version="45", digest="abc")
    with pytest.raises(mismatch.MismatchError, match="sigma_vth holds NaN"):
        mismatch.save(path, header, dict(arrays, sigma_vth=numpy.array([1e-3, numpy.nan, 1e-3])))
    assert not path.exists()

    # written past save, as a damaged generator would
    arrays["sigma_vth"] = numpy.array([1e-3, numpy.nan, 1e-3])
    numpy.savez(path, header=numpy.array(json.dumps(header)), **arrays)
    with pytest.raises(mismatch.MismatchError, match=re.escape(f"{path}: sigma_vth holds NaN")):
        mismatch.read(path)


@pytest.mark.parametrize(("changes", "device", "shown"), [
    ({"kit": "nokit"}, "nfet_01v8", "the header names kit 'nokit', not sky130A"),
    ({}, "pfet_01v8", "the file holds nfet_01v8, not pfet_01v8"),
    ({"name": "nfet_g5v0"}, None, "the header names no known device ('nfet_g5v0')"),
    ({"dropped": ("seeds",)}, None, "the header has no seeds"),
])
def test_wrong_header_is_refused_with_the_file_named(tmp_path, changes, device, shown):
    path = stored(tmp_path / "m.npz", **changes)
    with pytest.raises(mismatch.MismatchError, match=re.escape(f"{path}: {shown}")):
        mismatch.read(path, device)


@pytest.mark.parametrize(("pairs", "refused"), [(199, True), (200, False)])
def test_a_size_of_fewer_than_200_pairs_is_refused(tmp_path, pairs, refused):
    path = tmp_path / "m.npz"
    arrays = mismatch.arrays_for("nfet_01v8", results())
    arrays["pairs"] = numpy.array([400.0, pairs, 400.0])
    mismatch.save(path, mismatch.header_for("nfet_01v8", version="45", digest="abc"), arrays)
    if refused:
        with pytest.raises(mismatch.MismatchError, match=re.escape(f"{path}: a size holds fewer than 200 pairs")):
            mismatch.read(path)
    else:
        assert mismatch.read(path).a_vt == pytest.approx(5.0)


def test_stored_file_is_current_only_for_its_models_ngspice_and_device(tmp_path):
    path = stored(tmp_path / "m.npz")
    assert mismatch.state(path, "nfet_01v8", "45", "abc") == "current"
    assert mismatch.state(path, "nfet_01v8", "45", "other models") == "stale"
    assert mismatch.state(path, "nfet_01v8", "44", "abc") == "stale"
    assert mismatch.state(path, "pfet_01v8", "45", "abc") == "stale"
    assert mismatch.state(tmp_path / "absent.npz", "nfet_01v8", "45", "abc") == "absent"
    stored(path, seeds=[1, 2, 3])
    assert mismatch.state(path, "nfet_01v8", "45", "abc") == "stale"


# ----------------------------------------------------------------------------
# Spread check inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize(("count", "refused"), [(199, True), (200, False)])
def test_spread_check_needs_200_samples(count, refused):
    samples = numpy.random.default_rng(5).normal(0, 1e-3, count)
    if refused:
        with pytest.raises(mismatch.MismatchError, match="199 samples are fewer than the 200"):
            mismatch.compare_sigma(1e-3, samples)
    else:
        assert mismatch.compare_sigma(1e-3, samples).count == 200


@pytest.mark.parametrize("bad", [numpy.nan, numpy.inf])
def test_spread_check_refuses_a_sample_that_is_not_finite(bad):
    samples = numpy.random.default_rng(6).normal(0, 1e-3, 300)
    samples[123] = bad
    with pytest.raises(mismatch.MismatchError, match=f"sample 123 is {bad}"):
        mismatch.compare_sigma(1e-3, samples)


@pytest.mark.parametrize(("predicted", "samples", "shown"), [
    (0.0, [1.0] * 300, "positive number"), (math.nan, [1.0] * 300, "positive number"),
    (1e-3, [[1.0] * 300], "one row"), (1e-3, ["high"] * 300, "not numbers"),
])
def test_spread_check_refuses_garbled_input(predicted, samples, shown):
    with pytest.raises(mismatch.MismatchError, match=shown):
        mismatch.compare_sigma(predicted, samples)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

@pytest.mark.parametrize(("arguments", "shown"), [
    (("--jobs", "0"), "argument --jobs: 0 is not at least 1"),
    (("--jobs", "many"), "argument --jobs: 'many' is not a whole number"),
    (("--device", "nokit_fet"), "argument --device: invalid choice: 'nokit_fet'"),
])
def test_mismatch_refuses_bad_options_with_one_line(tmp_path, arguments, shown):
    done = command("mismatch", *arguments, "--out", str(tmp_path))
    assert done.returncode == 2 and "Traceback" not in done.stderr
    errors = [line for line in done.stderr.splitlines() if "error:" in line]
    assert len(errors) == 1 and shown in errors[0], done.stderr
    assert list(tmp_path.iterdir()) == []


def test_mismatch_refuses_an_out_that_is_a_file_and_a_missing_ngspice(tmp_path):
    path = tmp_path / "plain"
    path.write_text("")
    done = command("mismatch", "--out", str(path))
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr.strip().splitlines() == [f"klover-sizer: {path}: not a folder"]

    done = command("mismatch", "--out", str(tmp_path), env=dict(os.environ, PATH=str(tmp_path)))
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr.strip().splitlines() == ["klover-sizer: ngspice is not on PATH"]


def test_mismatch_keeps_current_files(coefficients, tmp_path):
    for device in ("nfet_01v8", "pfet_01v8"):
        source = mismatch.path_for(device, TABLES)
        mismatch.path_for(device, tmp_path).write_bytes(source.read_bytes())
    done = command("mismatch", "--jobs", "1", "--out", str(tmp_path))
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == f"mismatch: 0 built, 2 current, in {tmp_path}"

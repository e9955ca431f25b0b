# ============================================================================
# test_disc_firing.py  readings of the discriminator firing study
# ============================================================================

import importlib.util
from pathlib import Path

import numpy
import pytest

from klover_sizer import spice

ROOT  = Path(__file__).resolve().parents[1]
STUDY = ROOT / "designs/frontend/studies/disc_firing.py"

spec = importlib.util.spec_from_file_location("disc_firing", STUDY)
firing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(firing)

VDD = 1.8
THRESHOLD = 0.05


# ----------------------------------------------------------------------------
# Synthetic traces
# ----------------------------------------------------------------------------

def triangle(times, start, rise, fall, peak):
    """A pulse from 0 up to peak over rise seconds and back over fall seconds."""
    up = numpy.clip((times - start) / rise, 0.0, 1.0)
    down = numpy.clip((times - start - rise) / fall, 0.0, 1.0)
    return peak * numpy.where(times < start + rise, up, 1.0 - down)


def step(times, on, off, level=VDD):
    return numpy.where((times >= on) & (times < off), level, 0.0)


TIMES = numpy.arange(0.0, 200e-9, 10e-12)


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def test_crossing_interpolates_between_samples():
    times = numpy.array([0.0, 1.0, 2.0, 3.0])
    trace = numpy.array([0.0, 0.0, 1.0, 1.0])
    assert firing.crossing(times, trace, 0.25, 0.0, 3.0) == pytest.approx(1.25)
    assert firing.crossing(times, trace, 0.25, 0.0, 3.0, rising=False) is None
    assert firing.crossing(times, trace, 0.25, 1.5, 3.0) is None


def test_crossing_sense():
    times = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    trace = numpy.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert firing.crossing(times, trace, 0.5, 0.0, 4.0) == pytest.approx(0.5)
    assert firing.crossing(times, trace, 0.5, 0.0, 4.0, rising=False) == pytest.approx(2.5)


def test_peak_just_under_the_threshold_does_not_cross():
    din = triangle(TIMES, 4e-9, 4e-9, 8e-9, THRESHOLD * 0.999)
    assert firing.crossing(TIMES, din, THRESHOLD, 2e-9, 100e-9) is None


def test_peak_just_over_the_threshold_crosses():
    din = triangle(TIMES, 4e-9, 4e-9, 8e-9, THRESHOLD * 1.001)
    assert firing.crossing(TIMES, din, THRESHOLD, 2e-9, 100e-9) == pytest.approx(8e-9, abs=0.02e-9)


# ----------------------------------------------------------------------------
# Delay and release of one pulse
# ----------------------------------------------------------------------------

def test_delay_and_release_of_a_pulse():
    din = triangle(TIMES, 4e-9, 4e-9, 8e-9, 2 * THRESHOLD)
    out = step(TIMES, 9e-9, 14e-9)
    found = firing.pulse_figures(TIMES, din, out, VDD, THRESHOLD, 2e-9)

    # DIN passes half its peak at 6 ns and falls under it at 12 ns
    assert found["delay_ns"] == pytest.approx(3.0, abs=0.02)
    assert found["release_ns"] == pytest.approx(2.0, abs=0.02)
    assert found["din_peak_mv"] == pytest.approx(1e3 * 2 * THRESHOLD, rel=1e-3)


def test_no_fire_gives_no_delay():
    din = triangle(TIMES, 4e-9, 4e-9, 8e-9, 2 * THRESHOLD)
    out = numpy.zeros_like(TIMES)
    found = firing.pulse_figures(TIMES, din, out, VDD, THRESHOLD, 2e-9)
    assert found["delay_ns"] is None and found["release_ns"] is None


def test_each_pulse_is_read_in_its_own_window():
    din = triangle(TIMES, 4e-9, 4e-9, 8e-9, 2 * THRESHOLD) + triangle(TIMES, 104e-9, 2e-9, 8e-9, 4 * THRESHOLD)
    out = step(TIMES, 9e-9, 14e-9) + step(TIMES, 105e-9, 120e-9)
    first = firing.pulse_figures(TIMES, din, out, VDD, THRESHOLD, firing.FIRST)
    second = firing.pulse_figures(TIMES, din, out, VDD, THRESHOLD, firing.SECOND)
    assert first["delay_ns"] == pytest.approx(3.0, abs=0.02)
    assert second["delay_ns"] == pytest.approx(0.5, abs=0.02)
    assert second["din_peak_mv"] > first["din_peak_mv"]


def test_out_high_before_the_pulse_is_no_fire():
    din = triangle(TIMES, 4e-9, 4e-9, 8e-9, 2 * THRESHOLD)
    out = numpy.full_like(TIMES, VDD)
    assert firing.pulse_figures(TIMES, din, out, VDD, THRESHOLD, 2e-9)["delay_ns"] is None


# ----------------------------------------------------------------------------
# Missing or garbled runs
# ----------------------------------------------------------------------------

def test_a_run_without_its_trace_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(firing.spice, "run", lambda *args, **kwargs: "")
    corner = spice.corners(firing.LIMITS)[0]
    with pytest.raises(spice.SpiceError, match="no trace"):
        firing.run(corner, VDD, THRESHOLD, 1e-15, 3e-15, tmp_path)


def test_a_garbled_trace_fails(tmp_path, monkeypatch):
    def garbled(deck, folder, name="deck", timeout=600):
        (Path(folder) / "trace.txt").write_text("0.0 1.0 0.0 nan-ish\n")
        return ""
    monkeypatch.setattr(firing.spice, "run", garbled)
    corner = spice.corners(firing.LIMITS)[0]
    with pytest.raises(ValueError):
        firing.run(corner, VDD, THRESHOLD, 1e-15, 3e-15, tmp_path)

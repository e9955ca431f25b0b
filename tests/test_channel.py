# ============================================================================
# test_channel.py  channel benches against hand values
# ============================================================================

import math
from pathlib import Path

import numpy
import pytest

from case_helpers import listed_miss
from klover_sizer import bench, spice

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "build/sizing/frontend_params.spice"
NETLIST = ROOT / "build/netlist/channel.spice"
LIMITS = ROOT / "signoff/frontend.limits.toml"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
T_PULSE = 0.5e-9


@pytest.fixture(scope="module")
def typical():
    return next(corner for corner in spice.corners(LIMITS) if corner.name == "tt")


@pytest.fixture(scope="module")
def pulse(typical, tmp_path_factory):
    return bench.simulate(ROOT / "benches/frontend/pulse.sp", typical, 1.8, tmp_path_factory.mktemp("pulse"),
                          includes=[PARAMS], netlists=[NETLIST])


@pytest.fixture(scope="module")
def noise(typical, tmp_path_factory):
    return bench.simulate(ROOT / "benches/frontend/noise.sp", typical, 1.8, tmp_path_factory.mktemp("noise"),
                          includes=[PARAMS], netlists=[NETLIST])


# ----------------------------------------------------------------------------
# Peaking time by hand
# ----------------------------------------------------------------------------

def peak_time(constants, box=T_PULSE, step=2e-12, span=80e-9):
    """Time of the maximum of a chain of real poles driven by a box of charge."""
    times = numpy.arange(0.0, span, step)
    s = 2j * math.pi * numpy.fft.rfftfreq(len(times), step)
    transfer = numpy.ones_like(s)
    for constant in constants:
        transfer = transfer / (1 + s * constant)
    drive = numpy.where(times < box, 1.0, 0.0)
    response = numpy.fft.irfft(numpy.fft.rfft(drive) * transfer, len(times))
    return times[int(numpy.argmax(response))]


def hand_constants(record):
    """Time constants of the chain at tt: Rf Cf, the two RC stages, and the amplifiers' own poles.

    The preamplifier's rise gives its pole as rise / 2.2, and each shaper amplifier
    closes its loop at gm beta / C with C the capacitance on its output.
    """
    entry = record["corners"]["tt@1.8"]
    passives = record["passives"]["corners"]["tt"]
    values = entry["shaper"]["values"]
    devices = entry["shaper"]["devices"]
    constants = [passives["rf"] * passives["cf"], entry["figures"]["rise_ns"] * 1e-9 / 2.2]
    for name in ("second", "third"):
        constants.append(values[f"r{name}_fb"] * values[f"c{name}"])

    # first stage: the capacitive divider at A1 feeds back CFIRST
    first, load = devices["first_in"], devices["first_load"]
    beta = values["cfirst"] / (values["cfirst"] + values["cc"] + first["cgg"])
    constants.append((first["cdd"] + load["cdd"] + values["csecond"]) / (first["gm"] * beta))
    for name, following in (("second", "cthird"), ("third", None)):
        drive, load = devices[f"{name}_in"], devices[f"{name}_load"]
        r_in, r_fb = values[f"r{name}_in"], values[f"r{name}_fb"]
        beta = r_in / (r_in + r_fb)
        loaded = drive["cdd"] + load["cdd"] + (values[following] if following else record["shaper"]["c_disc"])
        constants.append(loaded / (drive["gm"] * beta))
    return constants


def test_peaking_time_of_the_bench_agrees_with_the_hand_chain(record, pulse):
    # The hand chain holds Rf Cf, the preamplifier's rise, the two RC stages and each
    # amplifier's closed-loop pole taken as one real pole. The amplifiers' further
    # poles and the stages' loading only delay the peak, so the bench lies between
    # 1 and 1.6 times the hand value, and a factor of 2 either way fails.
    hand = peak_time(hand_constants(record))
    assert 1.0 <= pulse["peak_1fc_ns"] * 1e-9 / hand <= 1.6


def test_hand_chain_reduces_to_2_tau_for_equal_constants():
    tau = 1.2e-9
    assert peak_time([tau] * 3, box=1e-12) == pytest.approx(2 * tau, rel=0.01)


def test_a_doubled_chain_falls_outside_the_band(record, pulse):
    # every time constant doubled roughly doubles the hand value, which the 1 to 1.6 band then refuses
    constants = hand_constants(record)
    doubled = peak_time([2 * value for value in constants], box=2 * T_PULSE)
    assert doubled == pytest.approx(2 * peak_time(constants), rel=0.02)
    assert pulse["peak_1fc_ns"] * 1e-9 / doubled < 1.0


# ----------------------------------------------------------------------------
# ENC by hand
# ----------------------------------------------------------------------------

def weights(tau):
    """Series and parallel weights of a unit CR-RC^2 over its 2 e^-2 peak, and the weight of any density."""
    frequencies = numpy.logspace(-4, 4, 8001) / tau
    shaped = numpy.abs(2j * math.pi * frequencies * tau / (1 + 2j * math.pi * frequencies * tau) ** 3) ** 2
    peak = 2 * math.exp(-2)
    logs = numpy.log(frequencies)

    def integral(values):
        return float(numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(logs)))
    return integral(shaped * frequencies) / peak ** 2, integral(shaped / (2 * math.pi * frequencies) ** 2 * frequencies) / peak ** 2, \
        lambda density: integral(shaped * density(frequencies) * frequencies) / peak ** 2


def hand_enc(record, tau, cdet=250e-15):
    """ENC of the preamplifier's input, load and bleed, Rf and the leakage behind a CR-RC^2 of tau, at tt."""
    entry = record["corners"]["tt@1.8"]
    devices = entry["devices"]
    first = devices["in"]
    kelvin = 300.15
    ctotal = cdet + record["passives"]["corners"]["tt"]["cf"] + first["cgg"]

    # drain noise of the input, load and bleed, referred to the input's gate as a voltage
    def series(frequencies):
        total = 0.0
        for name in ("in", "load", "bleed"):
            point = devices[name]
            logs = numpy.log10(point["frequency"])
            thermal = numpy.exp(numpy.interp(numpy.log10(frequencies), logs, numpy.log(point["sth"])))
            slope = (math.log(point["sfl"][-1]) - math.log(point["sfl"][-2])) / (logs[-1] - logs[-2])
            flicker = numpy.exp(numpy.interp(numpy.log10(frequencies), logs, numpy.log(point["sfl"]),
                                             right=None))
            flicker = numpy.where(numpy.log10(frequencies) > logs[-1],
                                  point["sfl"][-1] * 10 ** (slope * (numpy.log10(frequencies) - logs[-1])), flicker)
            total = total + (thermal + flicker) / first["gm"] ** 2
        return total

    _, parallel, shaped = weights(tau)
    series_charge = ctotal ** 2 * shaped(series)
    rf = record["passives"]["corners"]["tt"]["rf"]
    parallel_charge = (4 * BOLTZMANN * kelvin / rf + 2 * CHARGE * 20e-9) * parallel
    return math.sqrt(series_charge + parallel_charge) / CHARGE


@listed_miss("the shaper's own noise now adds half again to the preamplifier's: 299.8 e- on the bench against "
             "197.6 e- by hand at tt and 1.8 V, 1.52 times (cases:channel_hand_enc)")
def test_enc_of_the_bench_agrees_with_the_hand_value(record, pulse, noise):
    # The hand value holds the preamplifier's input, load and bleed, Rf and the leakage
    # behind a CR-RC^2 of half the bench's peaking time. The shaper's own noise can only
    # add to it (about a third at tt), so the bench lies between 1 and 1.5 times the hand
    # value, and a factor of 2 either way fails.
    hand = hand_enc(record, pulse["peak_1fc_ns"] * 1e-9 / 2)
    assert 1.0 <= noise["enc_e"] / hand <= 1.5


def test_hand_enc_parallel_part_by_formula(record):
    # white series noise weighs 1/(32 tau), and 4kT/Rf and 2qI weigh 3 tau/32, over (2 e^-2)^2
    tau = 2e-9
    series, parallel, _ = weights(tau)
    peak = 2 * math.exp(-2)
    assert series == pytest.approx(1 / (32 * tau) / peak ** 2, rel=0.005)
    assert parallel == pytest.approx(3 * tau / 32 / peak ** 2, rel=0.005)

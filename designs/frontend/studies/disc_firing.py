#!/usr/bin/env python3
# ============================================================================
# disc_firing.py  discriminator firing on the channel's own pulse
# ============================================================================

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from klover_sizer import spice  # noqa: E402

LIMITS = ROOT / "signoff/frontend.limits.toml"
PARAMS = ROOT / "build/sizing/frontend_params.spice"
CHANNEL = ROOT / "build/netlist/channel.spice"
DISC = ROOT / "build/netlist/disc.spice"
RUNS = ROOT / "build/studies/disc_firing"

# threshold in fC of the DIN gain, the charges tried and the bisection's resolution
THRESHOLD_FC = 0.7
CHARGES_FC = (1.0, 3.0)
LOWEST_FC, HIGHEST_FC = 0.7, 1.6
RESOLUTION_FC = 0.01

# the first charge at 2 ns, the second 100 ns later
FIRST, SECOND = 2e-9, 102e-9

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# The channel and the discriminator are run as schematic netlists with the benches' bias
# diodes. RST is held for the first nanosecond to set DIN on VBL, because the pseudo-resistor
# would take milliseconds.

BODY = """
vdda  vdda  0   {{vdd}}
vddd  vddd  0   {{vdd}}
vbias vbias 0   {{vdd}}
vgnd  gnda  0   0
vsub  vss   0   0

ibleed vb_bleed 0       {{i_bleed}}
xbleed vb_bleed vb_bleed vdda vdda bias_bleed
iload  vb_load  0       {{i_load}}
xload  vb_load  vb_load  vdda vdda bias_load
isf    vdda     vb_sf   {{i_sf}}
xsink  vb_sf    vb_sf    gnda gnda bias_sink
icasc  vdda     vb_casc {{i_casc_bias}}
xcasc  vb_casc  vb_casc  gnda gnda bias_casc
ish    vb_sh    0       {{i_sh}}
xsh    vb_sh    vb_sh    vdda vdda bias_sh
idisc  0        vb_disc {{i_disc}}
xdbias vb_disc  vb_disc  gnda vss  bias_disc
ipr    vb_pr    0       {{i_pr}}
xpbias vb_pr    vb_pr    vbias vbias bias_pr

vvbl  vbl  0   {{v_bl}}
vvth  vth  vbl {threshold}
vrst  rst  0   pwl(0 {{vdd}} 1n {{vdd}} 1.1n 0)

cdet  in   gnda 250f
ileak 0    in   20n
iq1   0    in   pulse(0 {first} 2n   10p 10p 490p 1)
iq2   0    in   pulse(0 {second} 102n 10p 10p 490p 1)
xch   in 0 shout vb_bleed vb_load vb_casc vb_sf vb_sh vb_pr vdda gnda vss channel
xdut  shout vth vbl rst vb_disc vb_pr out vdda gnda vddd vss disc

.control
tran 20p 200n 0 50p
wrdata {trace} v(xdut.din) v(out) v(vbl)
.endc
.end
"""


def deck(corner, vdd, threshold, first, second, trace):
    parts = ["* disc_firing  discriminator on the channel's pulse", spice.header(corner, vdd), PARAMS.read_text(),
             CHANNEL.read_text(), DISC.read_text(),
             BODY.format(threshold=threshold, first=first / 0.5e-9, second=second / 0.5e-9, trace=trace)]
    return "\n".join(parts)


# ----------------------------------------------------------------------------
# One run and its reading
# ----------------------------------------------------------------------------

def run(corner, vdd, threshold, first, second, folder):
    """DIN over VBL and OUT over time, in s and V."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    trace = folder / "trace.txt"
    trace.unlink(missing_ok=True)
    spice.run(deck(corner, vdd, threshold, first, second, trace), folder, name="firing")
    if not trace.is_file():
        raise spice.SpiceError(f"{folder}: ngspice wrote no trace")
    data = numpy.loadtxt(trace)
    return data[:, 0], data[:, 1] - data[:, 5], data[:, 3]


def crossing(times, trace, level, start, stop, rising=True):
    """First time in [start, stop) that trace passes level in the given sense, or None."""
    inside = (times >= start) & (times < stop)
    when, values = times[inside], trace[inside]
    above = values > level if rising else values < level
    found = numpy.nonzero(above[1:] & ~above[:-1])[0]
    if not len(found):
        return None
    index = found[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return when[index] + share * (when[index + 1] - when[index])


def pulse_figures(times, din, out, vdd, threshold, start):
    """Peak of DIN, and the delay and width of OUT for the pulse starting at start."""
    stop = start + 100e-9
    inside = (times >= start) & (times < stop)
    rise = crossing(times, din, threshold, start, stop)
    fall = crossing(times, din, threshold, rise, stop, rising=False) if rise is not None else None
    fired = crossing(times, out, vdd / 2, start, stop)
    released = crossing(times, out, vdd / 2, fired, stop, rising=False) if fired is not None else None
    return {"din_peak_mv": 1e3 * float(din[inside].max()),
            "delay_ns": None if fired is None or rise is None else 1e9 * (fired - rise),
            "release_ns": None if released is None or fall is None else 1e9 * (released - fall)}


# ----------------------------------------------------------------------------
# Study of one corner and supply
# ----------------------------------------------------------------------------

def study(corner, vdd, folder):
    """DIN gain, delay of 1 fC and 3 fC over 0.7 fC, and the least charge that fires."""
    times, din, out = run(corner, vdd, 0.5, 1e-15, 3e-15, folder / "gain")
    gain = pulse_figures(times, din, out, vdd, 0.5, FIRST)["din_peak_mv"]
    threshold = THRESHOLD_FC * gain * 1e-3

    times, din, out = run(corner, vdd, threshold, CHARGES_FC[0] * 1e-15, CHARGES_FC[1] * 1e-15, folder / "fire")
    found = {"gain_mv_fc": gain, "threshold_mv": 1e3 * threshold}
    for charge, start in zip(CHARGES_FC, (FIRST, SECOND)):
        figures = pulse_figures(times, din, out, vdd, threshold, start)
        found[f"delay_{charge:g}fc_ns"] = figures["delay_ns"]
        found[f"release_{charge:g}fc_ns"] = figures["release_ns"]

    # least firing charge, by bisection on the first pulse
    low, high = LOWEST_FC, HIGHEST_FC
    steps = math.ceil(math.log2((high - low) / RESOLUTION_FC))
    for step in range(steps):
        middle = 0.5 * (low + high)
        times, din, out = run(corner, vdd, threshold, middle * 1e-15, 3e-15, folder / f"bisect{step}")
        if pulse_figures(times, din, out, vdd, threshold, FIRST)["delay_ns"] is None:
            low = middle
        else:
            high = middle
    found["least_fc"] = high
    return found


def main():
    parser = argparse.ArgumentParser(description="discriminator firing on the channel's pulse")
    parser.add_argument("--corner", action="append", help="corner of the limits file (default every one)")
    parser.add_argument("--vdd", type=float, action="append", help="supply (default 1.62 and 1.8)")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()

    found = spice.corners(LIMITS)
    names = args.corner or [corner.name for corner in found]
    unknown = set(names) - {corner.name for corner in found}
    if unknown:
        parser.error(f"no corner {', '.join(sorted(unknown))} in {LIMITS.name}")
    points = [(corner, vdd) for corner in found if corner.name in names for vdd in (args.vdd or (1.62, 1.8))]

    def one(point):
        corner, vdd = point
        return point, study(corner, vdd, RUNS / f"{corner.name}_{vdd:g}")

    def shown(value, form="{:.2f}"):
        return "none" if value is None else form.format(value)

    print(f"{'corner':18s} {'gain':>6s} {'thresh':>7s} {'1 fC':>6s} {'3 fC':>6s} {'rel 1':>6s} {'rel 3':>6s} "
          f"{'least':>6s}")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for (corner, vdd), result in pool.map(one, points):
            print(f"{corner.name + '@' + format(vdd, 'g'):18s} {result['gain_mv_fc']:6.1f} {result['threshold_mv']:7.1f} "
                  f"{shown(result['delay_1fc_ns']):>6s} {shown(result['delay_3fc_ns']):>6s} "
                  f"{shown(result['release_1fc_ns']):>6s} {shown(result['release_3fc_ns']):>6s} "
                  f"{result['least_fc']:6.2f}")


if __name__ == "__main__":
    main()

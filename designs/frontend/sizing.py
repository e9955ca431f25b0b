#!/usr/bin/env python3
# ============================================================================
# sizing.py  first-cut preamplifier sizes from kit operating points
# ============================================================================

import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from klover_sizer import headroom, oppoint, spice  # noqa: E402

LIMITS = ROOT / "signoff/frontend.limits.toml"
SUPPLIES = (1.62, 1.8)

# ----------------------------------------------------------------------------
# Design choices
# ----------------------------------------------------------------------------

FINGER = 3.0

DEVICES = {
    #            kind  fingers  l      pocket
    "in":    dict(kind="n", fingers=16, l=0.3),
    "casc":  dict(kind="n", fingers=6,  l=0.3),
    "bleed": dict(kind="p", fingers=2,  l=1.0),
    "load":  dict(kind="p", fingers=8,  l=0.5),
    "sf":    dict(kind="n", fingers=12, l=0.3),
    "sink":  dict(kind="n", fingers=2,  l=1.0),
}

I_IN = 40e-6
I_LOAD = 5e-6
I_SF = 20e-6
I_BLEED = I_IN - I_LOAD

CF = 14e-15
RF = 200e3
RF_SEGMENTS = 4
RF_WIDTH = 0.35

# cascode gate bias: a diode-connected narrow device sets VX near this at tt
VX_TARGET = 0.3
CASC_BIAS = dict(kind="n", w=1.0, fingers=1, l=2.0)

CDET = 250e-15
Q_TEST = 1e-15
T_PULSE = 0.5e-9


def size_of(name):
    device = DEVICES[name]
    return device["kind"], FINGER * device["fingers"], device["l"], device["fingers"]


def bias(name, current, vds, vsb=0.0, diode=False):
    kind, w, l, fingers = size_of(name)
    return oppoint.Bias(name, kind, w, l, fingers, current, vds, vsb, diode)


# ----------------------------------------------------------------------------
# Passives from the kit models
# ----------------------------------------------------------------------------

def resistor_length(corner, folder):
    """Body length of one Rf segment for RF in RF_SEGMENTS equal segments at a corner."""
    lengths = (5.0, 10.0)
    lines = [f"* xhigh_po length at {corner.name}", spice.header(corner)]
    for index, length in enumerate(lengths):
        lines += [f"v{index} a{index} 0 0.1", f"x{index} a{index} 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={length}"]
    lines += [".control", "op"] + [f"let r{index} = 0.1 / abs(i(v{index}))" for index in range(2)] + [f"echo r{index} = $&r{index}" for index in range(2)] + [".endc", ".end", ""]
    values = spice.printed(spice.run("\n".join(lines), folder, name=f"rf_{corner.name}"))
    slope = (values["r1"] - values["r0"]) / (lengths[1] - lengths[0])
    heads = values["r0"] - slope * lengths[0]
    length = (RF / RF_SEGMENTS - heads) / slope
    return round(length, 2), slope, heads


def capacitor_side(corner, folder):
    """Side of a square cap_mim_m3_1 that gives CF at a corner."""
    sides = (2.0, 4.0)
    lines = [f"* mim side at {corner.name}", spice.header(corner)]
    for index, side in enumerate(sides):
        lines += [f"v{index} a{index} 0 dc 0 ac 1", f"x{index} a{index} 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}"]
    omega = 2 * math.pi * 1e6
    lines += [".control", "ac lin 1 1e6 1e6"]
    lines += [f"let c{index} = abs(imag(i(v{index}))) / {omega}" for index in range(2)]
    lines += [f"echo c{index} = $&c{index}" for index in range(2)] + [".endc", ".end", ""]
    values = spice.printed(spice.run("\n".join(lines), folder, name=f"cf_{corner.name}"))
    # C = area * a + perimeter * p, solved from the two squares
    a_side, b_side = sides
    per_area = (values["c1"] / (4 * b_side) - values["c0"] / (4 * a_side)) / (b_side / 4 - a_side / 4)
    per_edge = (values["c0"] - per_area * a_side ** 2) / (4 * a_side)
    side = (-4 * per_edge + math.sqrt(16 * per_edge ** 2 + 4 * per_area * CF)) / (2 * per_area)
    return round(side, 2), per_area, per_edge


def casc_bias_current(corner, vgs_target, folder):
    """Current that puts the cascode bias diode at vgs_target, by log interpolation."""
    currents = [0.5e-6 * 2 ** step for step in range(8)]
    biases = [oppoint.Bias(f"cb{index}", CASC_BIAS["kind"], CASC_BIAS["w"], CASC_BIAS["l"], CASC_BIAS["fingers"],
                           current, 0.0, 0.0, True) for index, current in enumerate(currents)]
    points = oppoint.solve(biases, corner, folder)
    voltages = [points[f"cb{index}"]["vgs"] for index in range(len(currents))]
    for index in range(len(currents) - 1):
        low, high = voltages[index], voltages[index + 1]
        if low <= vgs_target <= high:
            share = (vgs_target - low) / (high - low)
            logs = math.log(currents[index]), math.log(currents[index + 1])
            return math.exp(logs[0] + share * (logs[1] - logs[0]))
    raise headroom.HeadroomError(f"cascode bias: {vgs_target:.3f} V lies outside {voltages[0]:.3f} to {voltages[-1]:.3f} V")


# ----------------------------------------------------------------------------
# Operating point of the loop at one corner and supply
# ----------------------------------------------------------------------------

def operating_point(corner, vdd, i_casc_bias, folder):
    """Node voltages and device points, iterated until VX settles.

    Rf holds OUT at the input VGS, the follower sets Y one VGS above it, and the
    cascode gate bias sets X.
    """
    vx = VX_TARGET
    for _ in range(6):
        first = oppoint.solve([bias("in", I_IN, vx),
                               oppoint.Bias("casc_bias", CASC_BIAS["kind"], CASC_BIAS["w"], CASC_BIAS["l"],
                                            CASC_BIAS["fingers"], i_casc_bias, 0.0, 0.0, True)], corner, folder)
        vout = first["in"]["vgs"]
        vb_casc = first["casc_bias"]["vgs"]
        second = oppoint.solve([bias("sf", I_SF, vdd - vout)], corner, folder)
        vy = vout + second["sf"]["vgs"]
        third = oppoint.solve([bias("casc", I_LOAD, vy - vx, vsb=vx)], corner, folder)
        settled = vb_casc - third["casc"]["vgs"]
        if abs(settled - vx) < 1e-3:
            vx = settled
            break
        vx = settled
    biases = [bias("in", I_IN, vx), bias("casc", I_LOAD, vy - vx, vsb=vx), bias("bleed", I_BLEED, vdd - vx),
              bias("load", I_LOAD, vdd - vy), bias("sf", I_SF, vdd - vout), bias("sink", I_SF, vout)]
    points = oppoint.solve(biases, corner, folder)
    oppoint.capacitances(biases, points, corner, folder)
    nodes = {"in": vout, "out": vout, "x": vx, "y": vy, "vb_casc": vb_casc,
             "vb_bleed": vdd - points["bleed"]["vgs"], "vb_load": vdd - points["load"]["vgs"],
             "vb_sf": points["sink"]["vgs"]}
    return nodes, points


# ----------------------------------------------------------------------------
# Predicted figures
# ----------------------------------------------------------------------------

def input_capacitance(points, cdet):
    """Capacitance at the input node, with the input's gate-drain part multiplied by the gain to X."""
    miller = 1 + points["in"]["gm"] / points["casc"]["gm"]
    return cdet + CF + points["in"]["cgg"] - points["in"]["cgd"] + miller * points["in"]["cgd"]


def cascode_node_capacitance(points):
    """Capacitance at Y, with the follower's gate-source part reduced by its gain."""
    follower = points["sf"]
    gain = follower["gm"] / (follower["gm"] + follower["gds"] + points["sink"]["gds"])
    return points["load"]["cdd"] + points["casc"]["cdd"] + follower["cgd"] + (1 - gain) * (follower["cgg"] - follower["cgd"])


def pulse_shape(gbw, cin, t_pulse=T_PULSE, cf=CF, rf=RF, step=1e-12, span=40e-9):
    """Peak (V per C) and 10-90 % rise of the output for a box of charge.

    The amplifier is an integrator of unity-gain frequency gbw closed by Cf and Rf
    onto the input capacitance cin (which includes Cf), which gives
    Rf cin v'' + (1 + wu Rf Cf) v' + wu v = wu Rf i, solved from its two poles.
    """
    omega = 2 * math.pi * gbw
    a2, a1, a0 = rf * cin, 1 + omega * rf * cf, omega
    root = numpy.sqrt(complex(a1 * a1 - 4 * a2 * a0))
    s1, s2 = (-a1 + root) / (2 * a2), (-a1 - root) / (2 * a2)
    if abs(s1 - s2) < 1e-9 * abs(s1):
        s2 = s1 * (1 + 1e-6)
    times = numpy.arange(0.0, span, step)

    def stepped(t):
        t = numpy.maximum(t, 0.0)
        value = 1 + (s2 * numpy.exp(s1 * t) - s1 * numpy.exp(s2 * t)) / (s1 - s2)
        return rf * numpy.real(value) * (t > 0)

    trace = (stepped(times) - stepped(times - t_pulse)) / t_pulse
    top = int(numpy.argmax(trace))
    peak = float(trace[top])
    rise = [int(numpy.argmax(trace[:top + 1] >= level * peak)) * step for level in (0.1, 0.9)]
    return peak, rise[1] - rise[0]


def predicted(points, cdet):
    cin = input_capacitance(points, cdet)
    cy = cascode_node_capacitance(points)
    gbw = points["in"]["gm"] / (2 * math.pi * cy)
    peak, rise = pulse_shape(gbw, cin)
    return {"gbw_hz": gbw, "cin_f": cin, "cy_f": cy,
            "gain_mv_fc": peak * 1e-15 * 1e3, "rise_ns": rise * 1e9,
            "idd_ua": (I_IN + I_SF) * 1e6}


def write_bench_params(record, path):
    """Sizes and bias currents as .param lines for the benches' bias devices."""
    lines = ["* frontend_params.spice  generated by designs/frontend/sizing.py, do not edit"]
    values = dict(record["params"])
    casc_bias = record["bias"]["casc_bias"]
    values.update({"w_casc_bias": casc_bias["w"], "l_casc_bias": casc_bias["l"], "nf_casc_bias": casc_bias["fingers"]})
    values.update({name: record["bias"][name] for name in ("i_bleed", "i_load", "i_sf", "i_casc_bias")})
    lines += [f".param {name:<13s} = {value:.6g}" for name, value in sorted(values.items())]
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/sizing/frontend.json"))
    parser.add_argument("--work", default=str(ROOT / "build/sizing/runs"))
    args = parser.parse_args(argv)
    work = Path(args.work)

    corners = spice.corners(LIMITS)
    typical = next(corner for corner in corners if corner.name == "tt")

    rf_length, rf_slope, rf_heads = resistor_length(typical, work / "passives")
    cf_side, cf_area, cf_edge = capacitor_side(typical, work / "passives")

    first = oppoint.solve([bias("in", I_IN, VX_TARGET)], typical, work / "target")
    vy = first["in"]["vgs"] + 0.65
    casc = oppoint.solve([bias("casc", I_LOAD, vy - VX_TARGET, vsb=VX_TARGET)], typical, work / "target")
    i_casc_bias = casc_bias_current(typical, casc["casc"]["vgs"] + VX_TARGET, work / "target")

    jobs = [(corner, vdd) for corner in corners for vdd in SUPPLIES]

    def one(job):
        corner, vdd = job
        return operating_point(corner, vdd, i_casc_bias, work / f"{corner.name}_{vdd}")

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(one, jobs))

    record = {"generator": "designs/frontend/sizing.py", "block": "frontend", "finger_width": FINGER,
              "devices": {}, "passives": {}, "bias": {}, "corners": {}, "params": {}}
    for name, device in DEVICES.items():
        kind, w, l, fingers = size_of(name)
        record["devices"][name] = {"kind": kind, "w": w, "l": l, "fingers": fingers}
        record["params"].update({f"w_{name}": w, f"l_{name}": l, f"nf_{name}": fingers})
    record["passives"] = {
        "cf": {"w": cf_side, "l": cf_side, "c": CF, "per_um2": cf_area, "per_um": cf_edge},
        "rf": {"segments": RF_SEGMENTS, "w": RF_WIDTH, "l": rf_length, "r": RF, "per_um": rf_slope, "heads": rf_heads},
    }
    record["params"].update({"w_cf": cf_side, "l_cf": cf_side, "l_rf": rf_length})
    record["bias"] = {"i_in": I_IN, "i_bleed": I_BLEED, "i_load": I_LOAD, "i_sf": I_SF, "i_casc_bias": i_casc_bias,
                      "casc_bias": {**CASC_BIAS}}

    short = []
    for (corner, vdd), (nodes, points) in zip(jobs, results):
        key = f"{corner.name}@{vdd}"
        found = headroom.check(key, vdd, points)
        short += found
        name, margin, needed = headroom.worst(key, vdd, points)
        record["corners"][key] = {"corner": corner.name, "vdd": vdd, "temp": corner.temp, "nodes": nodes,
                                  "devices": points, "worst": {"item": name, "margin": margin, "needed": needed},
                                  "figures": predicted(points, CDET)}

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    if short:
        for item in short:
            print(f"sizing: {item}", file=sys.stderr)
        raise SystemExit(f"sizing: the headroom budget does not close ({len(short)} shortfalls)")
    out.write_text(json.dumps(record, indent=2, sort_keys=True) + "\n")
    write_bench_params(record, out.with_name("frontend_params.spice"))
    for key, entry in record["corners"].items():
        worst = entry["worst"]
        figures = entry["figures"]
        print(f"{key:14s} worst {worst['item']:14s} {1e3 * (worst['margin'] - worst['needed']):6.1f} mV spare"
              f"  gain {figures['gain_mv_fc']:5.1f} mV/fC  rise {figures['rise_ns']:5.2f} ns  gbw {figures['gbw_hz'] / 1e9:4.2f} GHz")
    print(f"sizing: wrote {out}")


if __name__ == "__main__":
    main()

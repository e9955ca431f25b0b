#!/usr/bin/env python3
# ============================================================================
# sizing.py  preamplifier sizes and figures from the gm/ID tables
# ============================================================================

import argparse
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from klover_sizer import headroom, lookup, network, spice  # noqa: E402
from klover_sizer.network import BOLTZMANN, CHARGE, GROUND  # noqa: E402

LIMITS = ROOT / "signoff/frontend.limits.toml"
SUPPLIES = (1.62, 1.8)
TYPICAL_VDD = 1.8

# ----------------------------------------------------------------------------
# Specification figures used here
# ----------------------------------------------------------------------------

Q_MAX = 4e-15
I_LEAK = 20e-9
CDETS = {"250": 250e-15, "500": 500e-15}

# ----------------------------------------------------------------------------
# Design choices
# ----------------------------------------------------------------------------

FINGER = 3.0

DEVICES = {
    #            kind       gm/ID        L
    "in":    dict(kind="n", gm_id=21.0, l=0.15),
    "casc":  dict(kind="n", gm_id=14.0, l=0.15),
    "bleed": dict(kind="p", gm_id=8.0,  l=1.0),
    "load":  dict(kind="p", gm_id=14.5, l=0.25),
    "sf":    dict(kind="n", gm_id=21.5, l=0.15),
    "sink":  dict(kind="n", gm_id=8.0,  l=1.0),
}

I_IN = 35e-6
I_LOAD = 30e-6
I_SF = 14e-6
I_BLEED = I_IN - I_LOAD

# OUT swings down by Q/Cf; 60 mV of the OUT rule's 0.35 V is kept for the loop's overshoot
OUT_SWING = headroom.OUT_SWING - 0.06

# Rf Cf sets the decay of the preamplifier pulse
TAU_FEEDBACK = 2.8e-9

RF_SEGMENTS = 4
RF_WIDTH = 0.35

# series white noise of the input, within this share of enc_250, fixes its current
ENC_LIMIT = 400.0
SERIES_SHARE = 0.6
GAMMA = 0.8

# cascode gate bias: a diode-connected narrow device sets the input drain here at tt
VX_TARGET = 0.3
CASC_BIAS = dict(kind="n", fingers=1, finger=1.0, l=2.0)

# stated load of the shaper input at OUT, and the channel's planned shaping
C_SHAPER = 15e-15
PEAKING = 6e-9
TAU_SHAPER = PEAKING / 2

# combined models give xhigh_po no temperature coefficient; its ratio to 27 C from the older set
RF_TEMPERATURE = ((-40.0, 1.110), (27.0, 1.0), (85.0, 0.924))

# wiring of the drawn floorplan to AC ground, from its extracted netlist, for the margins after layout
WIRING = {"x": 20e-15, "y": 8e-15, "out": 17e-15, "in": 6e-15}

Q_TEST = 1e-15
T_PULSE = 0.5e-9
FREQUENCIES = numpy.logspace(3, 11, 8 * 100 + 1)
NOISE_FREQUENCIES = numpy.logspace(3, 10, 7 * 60 + 1)


def rf_temperature_factor(celsius):
    temps, factors = zip(*RF_TEMPERATURE)
    return float(numpy.interp(celsius, temps, factors))


# ----------------------------------------------------------------------------
# Reference figures recomputed for SKY130
# ----------------------------------------------------------------------------

def feedback_capacitor():
    """Cf from the largest charge and the swing that the OUT rule leaves, rounded up to 0.5 fF."""
    return math.ceil(Q_MAX / OUT_SWING / 0.5e-15) * 0.5e-15


def feedback_resistor(cf):
    return round(TAU_FEEDBACK / cf / 1e3) * 1e3


def shaper_weights(tau):
    """Series and parallel white-noise weights of a CR-RC^2 normalised to its peak.

    ENC^2 = (e_n^2 C^2 series / tau + i_n^2 parallel tau) / q^2, both found by
    integrating the unity-gain shaper over frequency.
    """
    frequencies = numpy.logspace(-4, 4, 4001) / tau
    shaped = network.cr_rc2(frequencies, tau)
    # a unit step through the CR-RC^2 peaks at t = 2 tau with 2 e^-2
    peak = 2 * math.exp(-2)
    series = network.integrate_log(frequencies, numpy.abs(shaped) ** 2) * tau / peak ** 2
    parallel = network.integrate_log(frequencies, numpy.abs(shaped / (2j * math.pi * frequencies)) ** 2) / tau / peak ** 2
    return series, parallel


def input_current_needed(choice, ctotal, celsius=27.0):
    """Least input current that keeps the white series ENC within its share of enc_250."""
    series, _ = shaper_weights(TAU_SHAPER)
    limit = SERIES_SHARE * ENC_LIMIT * CHARGE
    gm = 4 * BOLTZMANN * network.kelvin(celsius) * GAMMA * ctotal ** 2 * series / (limit ** 2 * TAU_SHAPER)
    return gm / choice["gm_id"]


# ----------------------------------------------------------------------------
# Passives from the kit models
# ----------------------------------------------------------------------------

def passives(corner, folder, rf_length=None, cf_side=None):
    """Rf segment and Cf at a corner, from two lengths and two squares of the kit's devices.

    With rf_length and cf_side given, also the built values and the capacitance of
    one segment to its body.
    """
    lengths, sides = (5.0, 10.0), (2.0, 4.0)
    omega = 2 * math.pi * 1e6
    lines = [f"* passives at {corner.name}", spice.header(corner)]
    for index, length in enumerate([*lengths, rf_length or lengths[0]]):
        lines += [f"vr{index} r{index} 0 dc 0.1 ac 0", f"xr{index} r{index} 0 s{index} sky130_fd_pr__res_xhigh_po_0p35 l={length}",
                  f"vs{index} s{index} 0 dc 0 ac 0"]
    lines += ["vp p 0 dc 0 ac 1", f"xp p p 0 sky130_fd_pr__res_xhigh_po_0p35 l={rf_length or lengths[0]}"]
    for index, side in enumerate([*sides, cf_side or sides[0]]):
        lines += [f"vc{index} c{index} 0 dc 0 ac 1", f"xc{index} c{index} 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}"]
    lines += [".control", "op"] + [f"let r{index} = 0.1 / abs(i(vr{index}))" for index in range(3)]
    lines += [f"echo r{index} = $&r{index}" for index in range(3)]
    lines += ["ac lin 1 1e6 1e6", f"let cpar = abs(imag(i(vp))) / {omega}", "echo cpar = $&cpar"]
    lines += [f"let c{index} = abs(imag(i(vc{index}))) / {omega}" for index in range(3)]
    lines += [f"echo c{index} = $&c{index}" for index in range(3)] + [".endc", ".end", ""]
    values = spice.printed(spice.run("\n".join(lines), folder, name=f"passives_{corner.name}"))

    slope = (values["r1"] - values["r0"]) / (lengths[1] - lengths[0])
    heads = values["r0"] - slope * lengths[0]
    a_side, b_side = sides
    per_area = (values["c1"] / (4 * b_side) - values["c0"] / (4 * a_side)) / (b_side / 4 - a_side / 4)
    per_edge = (values["c0"] - per_area * a_side ** 2) / (4 * a_side)
    found = {"rf_per_um": slope, "rf_heads": heads, "cf_per_um2": per_area, "cf_per_um": per_edge}
    if rf_length is not None:
        found.update({"segment": values["r2"], "rf": RF_SEGMENTS * values["r2"], "segment_body": values["cpar"],
                      "cf": values["c2"]})
    return found


def rf_length_for(found, rf):
    return round((rf / RF_SEGMENTS - found["rf_heads"]) / found["rf_per_um"], 2)


def cf_side_for(found, cf):
    area, edge = found["cf_per_um2"], found["cf_per_um"]
    return round((-4 * edge + math.sqrt(16 * edge ** 2 + 4 * area * cf)) / (2 * area), 2)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

# corners of one process and temperature share their tables, which take about 40 MB each
LOADED = {}


class Tables:
    """The device tables of one corner."""

    def __init__(self, corner, folder=None):
        self.corner = corner
        self.found = {}
        for kind, device in (("n", "nfet_01v8"), ("p", "pfet_01v8")):
            for finger in (1.0, FINGER):
                key = (device, corner.process, corner.temp, finger, str(folder))
                if key not in LOADED:
                    LOADED[key] = lookup.load(device, process=corner.process, temp=corner.temp, finger=finger,
                                              folder=folder)
                self.found[kind, finger] = LOADED[key]

    def __call__(self, kind, finger=FINGER):
        return self.found[kind, finger]


def diode_vgs(table, fingers, l, current):
    """VGS of a diode-connected device carrying current."""
    width = fingers * table.finger
    vgs = 0.6
    for _ in range(30):
        settled = lookup.vgs_for_density(table, current / width, l, min(max(vgs, 0.1), 1.8))
        if abs(settled - vgs) < 1e-5:
            break
        vgs = settled
    return settled


def drain_current(table, fingers, l, vgs, vds, vsb=0.0):
    return lookup.lookup(table, "ID", l=l, vgs=vgs, vds=vds, vsb=vsb) * fingers * table.finger


def junction_ratio(fingers):
    """Source over drain junction area of a folded device with the drain inside."""
    return ((fingers + 2) // 2) / ((fingers + 1) // 2)


# ----------------------------------------------------------------------------
# Sizes at tt
# ----------------------------------------------------------------------------

def size_devices(tables, vdd=TYPICAL_VDD):
    """Fingers of every device at its gm/ID, with the node voltages settled at tt."""
    vx, vout, vy = VX_TARGET, 0.6, 1.2
    currents = {"in": I_IN, "casc": I_LOAD, "bleed": I_BLEED, "load": I_LOAD, "sf": I_SF, "sink": I_SF}
    for _ in range(20):
        drains = {"in": (vx, 0.0), "casc": (vy - vx, vx), "bleed": (vdd - vx, 0.0), "load": (vdd - vy, 0.0),
                  "sf": (vdd - vout, 0.0), "sink": (vout, 0.0)}
        sized = {}
        for name, choice in DEVICES.items():
            vds, vsb = drains[name]
            table = tables(choice["kind"])
            exact = lookup.fingers_for(table, choice["gm_id"], choice["l"], currents[name], vds, vsb)
            # an even finger count puts every drain between two gates, as in the tables' devices
            even = max(2, 2 * round(max(1, round(exact)) / 2))
            sized[name] = lookup.operating(table, even, choice["l"], currents[name], vds, vsb)
        settled = sized["in"]["vgs"] - I_LEAK * feedback_resistor(feedback_capacitor())
        moved = abs(settled - vout) + abs(settled + sized["sf"]["vgs"] - vy)
        vout, vy = settled, settled + sized["sf"]["vgs"]
        if moved < 1e-4:
            break
    return {name: sized[name]["fingers"] for name in DEVICES}, sized


def casc_bias_current(tables, fingers, vdd=TYPICAL_VDD):
    """Current of the cascode bias diode that puts the input drain at VX_TARGET at tt."""
    sized = size_devices(tables, vdd)[1]
    gate = VX_TARGET + sized["casc"]["vgs"]
    table = tables("n", CASC_BIAS["finger"])
    return drain_current(table, CASC_BIAS["fingers"], CASC_BIAS["l"], gate, gate)


# ----------------------------------------------------------------------------
# Operating point at a corner
# ----------------------------------------------------------------------------

def operating_point(tables, fingers, bias, rf, vdd):
    """Node voltages and device points with the benches' diode bias, from the tables.

    The bleed, load and sink mirror diodes of their own size, fed by the bias
    currents, and the cascode gate sits on its narrow diode. Rf holds OUT at the
    input VGS less the leakage across Rf.
    """
    def device(name):
        choice = DEVICES[name]
        return tables(choice["kind"]), fingers[name], choice["l"]

    references = {"bleed": bias["i_bleed"], "load": bias["i_load"], "sink": bias["i_sf"]}
    gates = {name: diode_vgs(*device(name), current) for name, current in references.items()}
    gates["casc"] = diode_vgs(tables("n", CASC_BIAS["finger"]), CASC_BIAS["fingers"], CASC_BIAS["l"], bias["i_casc_bias"])

    vx, vy = VX_TARGET, 1.2
    for _ in range(50):
        i_bleed = drain_current(*device("bleed"), gates["bleed"], vdd - vx)
        i_load = drain_current(*device("load"), gates["load"], vdd - vy)
        vin = lookup.vgs_for_density(tables("n"), (i_bleed + i_load) / (fingers["in"] * FINGER), DEVICES["in"]["l"], vx)
        vout = vin - I_LEAK * rf
        i_sink = drain_current(*device("sink"), gates["sink"], vout)
        vgs_sf = lookup.vgs_for_density(tables("n"), i_sink / (fingers["sf"] * FINGER), DEVICES["sf"]["l"], vdd - vout)
        vgs_casc = lookup.vgs_for_density(tables("n"), i_load / (fingers["casc"] * FINGER), DEVICES["casc"]["l"],
                                          vout + vgs_sf - vx, vx)
        settled_x, settled_y = gates["casc"] - vgs_casc, vout + vgs_sf
        moved = abs(settled_x - vx) + abs(settled_y - vy)
        vx, vy = 0.5 * (vx + settled_x), settled_y
        if moved < 1e-5:
            break
    else:
        raise headroom.HeadroomError(f"at {tables.corner.name}@{vdd}: the operating point did not settle")

    biases = {"in": (i_bleed + i_load, vx, 0.0), "casc": (i_load, vy - vx, vx), "bleed": (i_bleed, vdd - vx, 0.0),
              "load": (i_load, vdd - vy, 0.0), "sf": (i_sink, vdd - vout, 0.0), "sink": (i_sink, vout, 0.0)}
    points = {}
    for name, (current, vds, vsb) in biases.items():
        point = lookup.operating(*device(name), current, vds, vsb)
        point["csb"] = (point["cdd"] - point["cgd"]) * junction_ratio(fingers[name])
        points[name] = point
    diodes = {}
    for name in ("bleed", "load", "sink"):
        table, count, length = device(name)
        diodes[name] = lookup.operating(table, count, length, references[name], gates[name])
    diodes["casc"] = lookup.operating(tables("n", CASC_BIAS["finger"]), CASC_BIAS["fingers"], CASC_BIAS["l"],
                                      bias["i_casc_bias"], gates["casc"])
    for point in diodes.values():
        point["csb"] = 0.0
    nodes = {"in": vin, "out": vout, "x": vx, "y": vy, "vb_casc": gates["casc"], "vb_bleed": vdd - gates["bleed"],
             "vb_load": vdd - gates["load"], "vb_sf": gates["sink"]}
    return nodes, points, diodes


# ----------------------------------------------------------------------------
# Small-signal model
# ----------------------------------------------------------------------------

def noise_density(point):
    """Drain noise current density of a device over frequency, from its table samples."""
    logs = numpy.log10(point["frequency"])
    thermal = numpy.log(point["sth"])
    flicker = numpy.log(point["sfl"])

    def density(frequencies):
        where = numpy.log10(frequencies)
        slope = (flicker[-1] - flicker[-2]) / (logs[-1] - logs[-2])
        shaped = numpy.interp(where, logs, flicker)
        shaped = numpy.where(where > logs[-1], flicker[-1] + slope * (where - logs[-1]), shaped)
        return numpy.exp(numpy.interp(where, logs, thermal)) + numpy.exp(shaped)
    return density


def preamp(points, diodes, passives_at, cdet, decoupled=False, noisy=True, temp=27.0, opened=False, wiring=None,
           shaper_load=True):
    """The preamplifier with the benches' bias, detector and shaper load, FB and IN across a probe.

    Opened, FB is grounded and IN driven instead, for the open-loop gain.
    """
    net = network.Network()
    placed = {"in": ("x", "in", GROUND, GROUND), "casc": ("y", "vb_casc", "x", GROUND),
              "bleed": ("x", "vb_bleed", GROUND, GROUND), "load": ("y", "vb_load", GROUND, GROUND),
              "sf": (GROUND, "y", "out", "out"), "sink": ("out", "vb_sf", GROUND, GROUND)}
    for name, nodes in placed.items():
        point = dict(points[name])
        if noisy:
            point["noise"] = noise_density(point)
        net.mosfet(name, *nodes, point)
    for name, gate in (("bleed", "vb_bleed"), ("load", "vb_load"), ("sink", "vb_sf"), ("casc", "vb_casc")):
        net.mosfet(f"{name} diode", gate, gate, GROUND, GROUND, diodes[name])
        if decoupled:
            net.capacitor(gate, GROUND, 1e-9, f"{gate} decoupling")

    # Rf in its segments with the body capacitance split to their ends
    ends = ["out", *[f"rf{index}" for index in range(1, RF_SEGMENTS)], "fb"]
    segment = passives_at["rf"] / RF_SEGMENTS
    for index in range(RF_SEGMENTS):
        net.conductance(ends[index], ends[index + 1], 1 / segment, f"rf segment {index}")
        net.capacitor(ends[index], GROUND, passives_at["segment_body"] / 2, f"rf body {index}")
        net.capacitor(ends[index + 1], GROUND, passives_at["segment_body"] / 2, f"rf body {index}")
    net.capacitor("out", "fb", passives_at["cf"], "cf")
    net.capacitor("in", GROUND, cdet, "detector")
    if shaper_load:
        net.capacitor("out", GROUND, C_SHAPER, "shaper load")
    for node, capacitance in (wiring or {}).items():
        net.capacitor(node, GROUND, capacitance, f"{node} wiring")
    if opened:
        net.voltage("in", GROUND, "drive")
        net.voltage("fb", GROUND, "fb grounded")
    else:
        net.voltage("in", "fb", "probe")
    if noisy:
        net.noise_current("in", GROUND, network.thermal(passives_at["rf_noise"], temp), "rf")
        net.noise_current("in", GROUND, network.shot(I_LEAK), "leakage")
    return net


def loop_figures(net):
    loop = network.tian_loop_gain(net, FREQUENCIES, "probe", "in")
    return network.margin(FREQUENCIES, loop)


def open_loop(points, diodes, passives_at, cdet):
    """DC gain and -3 dB frequency of v(out)/v(in), with IN driven and the feedback network on a grounded FB."""
    opened = preamp(points, diodes, passives_at, cdet, noisy=False, opened=True)
    gain = numpy.abs(opened.solve(FREQUENCIES, voltages={"drive": 1.0})("out"))
    below = numpy.nonzero(gain < gain[0] / math.sqrt(2))[0]
    if not len(below):
        raise network.NetworkError("the open-loop gain does not fall by 3 dB in the sweep")
    index = below[0]
    share = (math.log(gain[index - 1]) - math.log(gain[0] / math.sqrt(2))) / math.log(gain[index - 1] / gain[index])
    corner = math.exp(math.log(FREQUENCIES[index - 1]) + share * math.log(FREQUENCIES[index] / FREQUENCIES[index - 1]))
    return float(gain[0]), corner


def pulse_figures(net):
    times, trace = network.pulse(net, "in", "out", Q_TEST, T_PULSE)
    amplitude, _, rise = network.edge(times, trace)
    return amplitude / Q_TEST * 1e-12, rise * 1e9


def enc(net, tau):
    """ENC behind an ideal CR-RC^2, with the noise integrated from 1 kHz to 10 GHz."""
    total, shares = net.output_noise(NOISE_FREQUENCIES, "out")
    shaped = numpy.abs(network.cr_rc2(NOISE_FREQUENCIES, tau)) ** 2
    rms = math.sqrt(network.integrate_log(NOISE_FREQUENCIES, total * shaped))
    times, trace = network.pulse(net, "in", "out", CHARGE, T_PULSE, step=10e-12, span=200e-9,
                                 shaping=lambda frequencies: network.cr_rc2(frequencies, tau))
    peak = float(numpy.max(numpy.abs(trace)))
    parts = {name: math.sqrt(network.integrate_log(NOISE_FREQUENCIES, share * shaped)) / peak
             for name, share in shares.items()}
    return rms / peak, parts


def predicted(nodes, points, diodes, passives_at, temp):
    # the preamplifier's VDDA feeds the bleed, the load and the follower
    figures = {"idd_ua": (points["bleed"]["id"] + points["load"]["id"] + points["sf"]["id"]) * 1e6}
    noise_parts = {}
    for label, cdet in CDETS.items():
        loop_net = preamp(points, diodes, passives_at, cdet, noisy=False, temp=temp)
        crossing, phase = loop_figures(loop_net)
        figures[f"fc_{label}_hz"], figures[f"pm_{label}_deg"] = crossing, phase
        wired = preamp(points, diodes, passives_at, cdet, noisy=False, temp=temp, wiring=WIRING)
        figures[f"fc_{label}_wired_hz"], figures[f"pm_{label}_wired_deg"] = loop_figures(wired)
        noise_net = preamp(points, diodes, passives_at, cdet, decoupled=True, temp=temp)
        figures[f"enc_{label}_e"], noise_parts[label] = enc(noise_net, TAU_SHAPER)
        if label == "250":
            figures["gain_mv_fc"], figures["rise_ns"] = pulse_figures(loop_net)
            figures["a0"], figures["pole_hz"] = open_loop(points, diodes, passives_at, cdet)
            figures["gbw_hz"] = figures["a0"] * figures["pole_hz"]
    return figures, noise_parts


# ----------------------------------------------------------------------------
# Bench parameters
# ----------------------------------------------------------------------------

def write_bench_params(record, path):
    """Sizes and bias currents as .param lines for the benches' bias devices."""
    lines = ["* frontend_params.spice  generated by designs/frontend/sizing.py, do not edit"]
    values = dict(record["params"])
    casc_bias = record["bias"]["casc_bias"]
    values.update({"w_casc_bias": casc_bias["w"], "l_casc_bias": casc_bias["l"], "nf_casc_bias": casc_bias["fingers"]})
    values.update({name: record["bias"][name] for name in ("i_bleed", "i_load", "i_sf", "i_casc_bias")})
    values["c_shaper"] = record["shaping"]["c_shaper"]
    values["c_disc"] = record["shaper"]["c_disc"]
    values["i_sh"] = record["shaper"]["i_bias"]
    lines += [f".param {name:<13s} = {value:.6g}" for name, value in sorted(values.items())]
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def evaluate(job, fingers, bias, built, tables_folder, shaping):
    import shaper

    corner, vdd = job
    tables = Tables(corner, tables_folder)
    passives_at = dict(built[corner.name])
    factor = rf_temperature_factor(corner.temp)
    nodes, points, diodes = operating_point(tables, fingers, bias, passives_at["rf"], vdd)

    # the model's Rf for the figures that simulation repeats, and Rf at its temperature beside them
    passives_at["rf_noise"] = passives_at["rf"]
    figures, parts = predicted(nodes, points, diodes, passives_at, corner.temp)
    physical = dict(passives_at, rf=passives_at["rf"] * factor, rf_noise=passives_at["rf"] * factor)
    hot_figures, hot_parts = predicted(nodes, points, diodes, physical, corner.temp)
    for label in CDETS:
        figures[f"pm_{label}_rf_temp_deg"] = hot_figures[f"pm_{label}_deg"]
        figures[f"pm_{label}_wired_rf_temp_deg"] = hot_figures[f"pm_{label}_wired_deg"]
        figures[f"enc_{label}_rf_temp_e"] = hot_figures[f"enc_{label}_e"]
    preamp_at = {"devices": points, "diodes": diodes, "passives": dict(passives_at)}
    shaped = shaper.evaluate(tables, shaping["fingers"], shaping["i_bias"], built[corner.name], shaping["resistors"],
                             shaping["capacitors"], preamp_at, vdd, corner.temp, factor)
    return nodes, points, diodes, figures, {"model_rf": parts, "rf_at_temperature": hot_parts}, shaped


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the preamplifier from the gm/ID tables.")
    parser.add_argument("--out", default=str(ROOT / "build/sizing/frontend.json"))
    parser.add_argument("--work", default=str(ROOT / "build/sizing/runs"))
    parser.add_argument("--tables", default=str(lookup.TABLES))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    work = Path(args.work)

    corners = spice.corners(LIMITS)
    typical = next(corner for corner in corners if corner.name == "tt")

    # reference figures
    cf = feedback_capacitor()
    rf = feedback_resistor(cf)
    first = passives(typical, work / "passives")
    rf_length, cf_side = rf_length_for(first, rf), cf_side_for(first, cf)

    # sizes at tt
    tables = Tables(typical, args.tables)
    fingers, sized = size_devices(tables)
    ctotal = CDETS["250"] + cf + sized["in"]["cgg"]
    needed = input_current_needed(DEVICES["in"], ctotal)
    if needed > I_IN:
        raise SystemExit(f"sizing: the input needs {needed * 1e6:.1f} uA for its share of enc_250, "
                         f"{I_IN * 1e6:.1f} uA is chosen")
    bias = {"i_in": I_IN, "i_bleed": I_BLEED, "i_load": I_LOAD, "i_sf": I_SF,
            "i_casc_bias": casc_bias_current(tables, fingers)}

    # shaper sizes at tt
    import shaper
    shaper_fingers, _ = shaper.size_stages(tables)
    resistors, capacitors = shaper.passive_sizes(first)
    shaping = {"fingers": shaper_fingers, "i_bias": shaper.STAGES["first"]["id"], "resistors": resistors,
               "capacitors": capacitors}

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        built = dict(zip([corner.name for corner in corners],
                         pool.map(lambda corner: passives(corner, work / "passives", rf_length, cf_side), corners)))
        jobs = [(corner, vdd) for corner in corners for vdd in SUPPLIES]
        results = list(pool.map(lambda job: evaluate(job, fingers, bias, built, args.tables, shaping), jobs))

    record = {"generator": "designs/frontend/sizing.py", "block": "frontend", "finger_width": FINGER,
              "devices": {}, "passives": {}, "bias": {}, "corners": {}, "params": {},
              "choices": {name: dict(choice) for name, choice in DEVICES.items()}}
    for name, choice in DEVICES.items():
        w = fingers[name] * FINGER
        record["devices"][name] = {"kind": choice["kind"], "w": w, "l": choice["l"], "fingers": fingers[name],
                                   "gm_id": sized[name]["gm_id"]}
        record["params"].update({f"w_{name}": w, f"l_{name}": choice["l"], f"nf_{name}": fingers[name]})
    record["passives"] = {
        "cf": {"w": cf_side, "l": cf_side, "c": cf, "per_um2": first["cf_per_um2"], "per_um": first["cf_per_um"]},
        "rf": {"segments": RF_SEGMENTS, "w": RF_WIDTH, "l": rf_length, "r": rf, "per_um": first["rf_per_um"],
               "heads": first["rf_heads"]},
        "corners": built,
    }
    record["params"].update({"w_cf": cf_side, "l_cf": cf_side, "l_rf": rf_length})
    record["bias"] = {**bias, "casc_bias": {"w": CASC_BIAS["finger"] * CASC_BIAS["fingers"], "l": CASC_BIAS["l"],
                                            "fingers": CASC_BIAS["fingers"]}}
    record["shaping"] = {"tau_s": TAU_SHAPER, "peaking_s": PEAKING, "c_shaper": C_SHAPER}
    record["noise"] = {"i_leak": I_LEAK, "rf_ohm": {}, "input_current_needed": needed}
    record["reference"] = {"cf": cf, "rf": rf, "tau_feedback": TAU_FEEDBACK, "out_swing": OUT_SWING,
                           "i_in": I_IN, "i_in_needed": needed}

    shaper_sizes = shaper.device_sizes(shaper_fingers)
    record["shaper"] = {"devices": shaper_sizes, "resistors": resistors, "capacitors": capacitors,
                        "stages": {name: dict(stage) for name, stage in shaper.STAGES.items()},
                        "tau_s": shaper.TAU, "c_disc": shaper.C_DISC, "i_bias": shaping["i_bias"]}
    for name, item in shaper_sizes.items():
        record["params"].update({f"w_{name}": item["w"], f"l_{name}": item["l"], f"nf_{name}": item["fingers"]})
    for name, item in resistors.items():
        record["params"][f"l_{name}"] = item["l"]
    for name, item in capacitors.items():
        record["params"].update({f"w_{name}": item["w"], f"l_{name}": item["l"]})

    short = []
    for (corner, vdd), (nodes, points, diodes, figures, parts, shaped) in zip(jobs, results):
        key = f"{corner.name}@{vdd}"
        short += headroom.check(key, vdd, points)
        shaper_nodes, shaper_points, shaper_bias, values, channel, channel_parts, excursions = shaped
        found, _ = shaper.swing_margins(key, shaper_nodes, shaper_points, excursions)
        short += found
        channel["idd_ua"] = figures["idd_ua"] + channel["shaper_idd_ua"]
        name, margin, needed_margin = headroom.worst(key, vdd, points)
        record["noise"]["rf_ohm"][corner.name] = built[corner.name]["rf"]
        record["corners"][key] = {"corner": corner.name, "vdd": vdd, "temp": corner.temp, "nodes": nodes,
                                  "devices": {name: strip(point) for name, point in points.items()},
                                  "bias_devices": {name: strip(point) for name, point in diodes.items()},
                                  "worst": {"item": name, "margin": margin, "needed": needed_margin},
                                  "figures": figures, "enc_parts": parts,
                                  "shaper": {"nodes": shaper_nodes, "values": values,
                                             "devices": {name: strip(point) for name, point in shaper_points.items()},
                                             "bias_device": strip(shaper_bias)},
                                  "channel": {"figures": channel, "enc_parts": channel_parts}}

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    if short:
        for item in sorted(short, key=lambda item: item.margin - item.needed):
            print(f"sizing: {item}", file=sys.stderr)
        raise SystemExit(f"sizing: the headroom budget does not close ({len(short)} shortfalls)")
    out.write_text(json.dumps(record, indent=2, sort_keys=True) + "\n")
    write_bench_params(record, out.with_name("frontend_params.spice"))
    report(record)
    print(f"{'channel':17s} {'peaking':>8s} {'at 500':>7s} {'wired':>6s} {'gain':>6s} {'enc250':>7s} {'at T':>6s}"
          f" {'enc500':>7s} {'idd':>6s}")
    for key, entry in record["corners"].items():
        figures = entry["channel"]["figures"]
        print(f"{key:17s} {figures['peaking_250_ns']:8.2f} {figures['peaking_500_ns']:7.2f}"
              f" {figures['peaking_500_wired_ns']:6.2f} {figures['gain_mv_fc']:6.1f}"
              f" {figures['enc_250_e']:7.1f} {figures['enc_250_rf_temp_e']:6.1f} {figures['enc_500_e']:7.1f}"
              f" {figures['idd_ua']:6.1f}")
    print(f"sizing: wrote {out}")


def strip(point):
    return {key: value for key, value in point.items() if not callable(value)}


def report(record):
    print(f"{'corner':17s} {'worst margin':>22s} {'gain':>6s} {'rise':>5s} {'a0':>5s} {'gbw':>5s} {'pm250':>6s} {'pm500':>6s}"
          f" {'wired':>6s}"
          f" {'enc250':>7s} {'enc500':>7s} {'idd':>5s}")
    for key, entry in record["corners"].items():
        worst, figures = entry["worst"], entry["figures"]
        print(f"{key:17s} {worst['item']:14s} {1e3 * (worst['margin'] - worst['needed']):5.1f} mV"
              f" {figures['gain_mv_fc']:6.1f} {figures['rise_ns']:5.2f} {figures['a0']:5.0f} {figures['gbw_hz'] / 1e9:5.2f}"
              f" {figures['pm_250_deg']:6.1f} {figures['pm_500_deg']:6.1f} {figures['pm_500_wired_deg']:6.1f}"
              f" {figures['enc_250_e']:7.1f}"
              f" {figures['enc_500_e']:7.1f} {figures['idd_ua']:5.1f}")


if __name__ == "__main__":
    main()

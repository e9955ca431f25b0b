# ============================================================================
# preamp.py  charge preamplifier choices, sizes and figures
# ============================================================================

import math

import numpy

from conditions import (CDETS, FINGER, FREQUENCIES, I_LEAK, NOISE_FREQUENCIES, Q_MAX, Q_TEST, T_PULSE,
                        TYPICAL_VDD, diode_vgs, drain_current, noise_density, noise_parts, rf_temperature_factor)
from klover_sizer import headroom, lookup, network, spice
from klover_sizer.network import BOLTZMANN, CHARGE, GROUND

# ----------------------------------------------------------------------------
# Design choices
# ----------------------------------------------------------------------------

DEVICES = {
    #            kind       gm/ID        L
    "in":    dict(kind="n", gm_id=21.0, l=0.15),
    "casc":  dict(kind="n", gm_id=14.0, l=0.15),
    "bleed": dict(kind="p", gm_id=6.0,  l=2.0),
    "load":  dict(kind="p", gm_id=14.5, l=0.25),
    "sf":    dict(kind="n", gm_id=21.5, l=0.15),
    "sink":  dict(kind="n", gm_id=8.0,  l=1.0),
}

# The input current is set by enc_250 at 85 C with the low R corner, where the resistors' coefficient
# shortens Rf Cf and the shaper's constants and the input's series noise weighs most. The load
# keeps 30 uA, so the bleed takes the rest at a low gm/ID to keep its own noise down.
I_IN = 50e-6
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

# wiring of the drawn floorplan to AC ground, from its extracted netlist, for the margins after layout
WIRING = {"x": 20e-15, "y": 8e-15, "out": 17e-15, "in": 6e-15}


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
            # an even finger count puts every drain between two gates, as in the tables' devices
            even, _ = lookup.whole_fingers(table, choice["gm_id"], choice["l"], currents[name], vds, vsb, step=2,
                                           least=2)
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


def size(tables, folder):
    """Fingers, bias currents and passives at tt, with the input current held to its share of enc_250."""
    cf = feedback_capacitor()
    rf = feedback_resistor(cf)
    found = passives(tables.corner, folder)
    fingers, sized = size_devices(tables)
    needed = input_current_needed(DEVICES["in"], CDETS["250"] + cf + sized["in"]["cgg"])
    if needed > I_IN:
        raise SystemExit(f"sizing: the input needs {needed * 1e6:.1f} uA for its share of enc_250, "
                         f"{I_IN * 1e6:.1f} uA is chosen")
    bias = {"i_in": I_IN, "i_bleed": I_BLEED, "i_load": I_LOAD, "i_sf": I_SF,
            "i_casc_bias": casc_bias_current(tables, fingers)}
    return {"fingers": fingers, "sized": sized, "bias": bias, "cf": cf, "rf": rf, "found": found,
            "rf_length": rf_length_for(found, rf), "cf_side": cf_side_for(found, cf), "i_in_needed": needed}


# ----------------------------------------------------------------------------
# Operating point at a corner
# ----------------------------------------------------------------------------

def junction_ratio(fingers):
    """Source over drain junction area of a folded device with the drain inside."""
    return ((fingers + 2) // 2) / ((fingers + 1) // 2)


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
        widths = {name: fingers[name] * FINGER for name in ("in", "sf", "casc")}
        vin = lookup.vgs_for_density(tables("n"), (i_bleed + i_load) / widths["in"], DEVICES["in"]["l"], vx,
                                     w=widths["in"])
        vout = vin - I_LEAK * rf
        i_sink = drain_current(*device("sink"), gates["sink"], vout)
        vgs_sf = lookup.vgs_for_density(tables("n"), i_sink / widths["sf"], DEVICES["sf"]["l"], vdd - vout,
                                        w=widths["sf"])
        vgs_casc = lookup.vgs_for_density(tables("n"), i_load / widths["casc"], DEVICES["casc"]["l"],
                                          vout + vgs_sf - vx, vx, w=widths["casc"])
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

def small_signal(points, diodes, passives_at, cdet, decoupled=False, noisy=True, temp=27.0, opened=False,
                 wiring=None, shaper_load=True, split_input=False):
    """The preamplifier with the benches' bias, detector and shaper load, FB and IN across a probe.

    Opened, FB is grounded and IN driven instead, for the open-loop gain. With
    split_input, the input device's noise enters as two sources, "in thermal"
    and "in flicker", in place of one source "in".
    """
    net = network.Network()
    placed = {"in": ("x", "in", GROUND, GROUND), "casc": ("y", "vb_casc", "x", GROUND),
              "bleed": ("x", "vb_bleed", GROUND, GROUND), "load": ("y", "vb_load", GROUND, GROUND),
              "sf": (GROUND, "y", "out", "out"), "sink": ("out", "vb_sf", GROUND, GROUND)}
    for name, nodes in placed.items():
        point = dict(points[name])
        if noisy and not (split_input and name == "in"):
            point["noise"] = noise_density(point)
        net.mosfet(name, *nodes, point)
    if noisy and split_input:
        drain, _, source, _ = placed["in"]
        thermal, flicker = noise_parts(points["in"])
        net.noise_current(drain, source, thermal, "in thermal")
        net.noise_current(drain, source, flicker, "in flicker")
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
    opened = small_signal(points, diodes, passives_at, cdet, noisy=False, opened=True)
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
    shares = {}
    for label, cdet in CDETS.items():
        loop_net = small_signal(points, diodes, passives_at, cdet, noisy=False, temp=temp)
        crossing, phase = loop_figures(loop_net)
        figures[f"fc_{label}_hz"], figures[f"pm_{label}_deg"] = crossing, phase
        wired = small_signal(points, diodes, passives_at, cdet, noisy=False, temp=temp, wiring=WIRING)
        figures[f"fc_{label}_wired_hz"], figures[f"pm_{label}_wired_deg"] = loop_figures(wired)
        noise_net = small_signal(points, diodes, passives_at, cdet, decoupled=True, temp=temp, split_input=True)
        figures[f"enc_{label}_e"], parts = enc(noise_net, TAU_SHAPER)

        # the input's own thermal and flicker parts, and its whole part as before
        thermal, flicker = parts.pop("in thermal"), parts.pop("in flicker")
        figures[f"enc_in_thermal_{label}_e"], figures[f"enc_in_flicker_{label}_e"] = thermal, flicker
        parts["in"] = math.hypot(thermal, flicker)
        shares[label] = parts
        if label == "250":
            figures["gain_mv_fc"], figures["rise_ns"] = pulse_figures(loop_net)
            figures["a0"], figures["pole_hz"] = open_loop(points, diodes, passives_at, cdet)
            figures["gbw_hz"] = figures["a0"] * figures["pole_hz"]
    return figures, shares


# ----------------------------------------------------------------------------
# Figures at a corner
# ----------------------------------------------------------------------------

def evaluate(tables, sizes, found, vdd):
    """Operating point and predicted figures at one corner and supply, with Rf as modelled and at its temperature."""
    temp = tables.corner.temp
    passives_at = dict(found)
    nodes, points, diodes = operating_point(tables, sizes["fingers"], sizes["bias"], passives_at["rf"], vdd)

    # the model's Rf for the figures that simulation repeats, and Rf at its temperature beside them
    factor = rf_temperature_factor(temp)
    passives_at["rf_noise"] = passives_at["rf"]
    figures, parts = predicted(nodes, points, diodes, passives_at, temp)
    physical = dict(passives_at, rf=passives_at["rf"] * factor, rf_noise=passives_at["rf"] * factor)
    hot_figures, hot_parts = predicted(nodes, points, diodes, physical, temp)
    for label in CDETS:
        figures[f"pm_{label}_rf_temp_deg"] = hot_figures[f"pm_{label}_deg"]
        figures[f"pm_{label}_wired_rf_temp_deg"] = hot_figures[f"pm_{label}_wired_deg"]
        figures[f"enc_{label}_rf_temp_e"] = hot_figures[f"enc_{label}_e"]
    return {"nodes": nodes, "devices": points, "diodes": diodes, "passives": passives_at, "figures": figures,
            "enc_parts": {"model_rf": parts, "rf_at_temperature": hot_parts}}

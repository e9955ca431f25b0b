# ============================================================================
# shaper.py  CR-RC2 shaper sizes and channel figures from the tables
# ============================================================================

import math

import numpy

import preamp
from conditions import (CDETS, NOISE_FREQUENCIES, T_PULSE, TYPICAL_VDD, diode_vgs, drain_current, noise_density,
                        rf_temperature_factor)
from disc import I_REPLICA
from klover_sizer import headroom, lookup, network
from klover_sizer.network import BOLTZMANN, CHARGE, GROUND

# ----------------------------------------------------------------------------
# Circuit
# ----------------------------------------------------------------------------
# Cell shaper, ports IN OUT VB_SH VB_PR VDDA GNDA VSS, nodes S A1 O1 GPR A2 O2 A3:
#   cc      cap_mim_m3_1  IN (metal 3 plate) to S
#   rs      one xhigh_po segment, S to A1, body VSS
#   first   first_in nfet d=O1 g=A1 s=GNDA b=VSS, first_load pfet d=O1 g=VB_SH s=VDDA b=VDDA
#   cfirst  cap_mim_m3_1  O1 (metal 3 plate) to A1
#   pseudo  nfet d=A1 g=GPR s=O1 b=VSS
#           replica nfet d=GPR g=GPR s=O1 b=VSS, replica_source pfet d=GPR g=VB_PR s=VDDA b=VDDA
#   second  rsecond_in (4 segments) O1 to A2, second_in d=O2 g=A2, second_load d=O2,
#           rsecond_fb (4 segments) and csecond (metal 3 plate on O2) from O2 to A2
#   third   rthird_in (4 segments) O2 to A3, third_in d=OUT g=A3, third_load d=OUT,
#           rthird_fb (4 segments) and cthird (metal 3 plate on OUT) from OUT to A3
# NMOS sources are on GNDA and bodies on VSS; resistor bodies on VSS.
# Cell channel, ports IN CAL SHOUT VB_BLEED VB_LOAD VB_CASC VB_SF VB_SH VB_PR VDDA GNDA VSS:
# preamp with IN and FB on IN and OUT on POUT, shaper from POUT to SHOUT, and cal
# (cap_mim_m3_1, metal 3 plate on CAL) from CAL to IN.

# ----------------------------------------------------------------------------
# Design choices
# ----------------------------------------------------------------------------

# stage amplifiers: NMOS common source, PMOS current-source load on VB_SH
STAGES = {
    #              current   input gm/ID, L, finger           load gm/ID, L, finger
    "first":  dict(id=20e-6, gm_id=18.0, l=0.35, finger=3.0, load_gm_id=8.0, load_l=1.0, load_finger=1.0),
    "second": dict(id=8e-6,  gm_id=18.0, l=0.5,  finger=1.0, load_gm_id=8.0, load_l=1.0, load_finger=1.0),
    "third":  dict(id=8e-6,  gm_id=18.0, l=0.5,  finger=1.0, load_gm_id=8.0, load_l=1.0, load_finger=1.0),
}

# the first stage is a capacitive gain of CC / C_FIRST, held at DC by a pseudo-resistor
CC = preamp.C_SHAPER
C_FIRST = 5e-15
R_SERIES = 20e3

# the second and third stages are RC low-passes of one time constant
TAU = 0.7e-9
R_SECOND_IN = 70e3
R_SECOND_FB = 120e3
R_THIRD_IN = 70e3
R_THIRD_FB = 100e3

# wiring of the drawn channel to AC ground, and across each feedback capacitor, from its
# extracted netlist, for the peaking time after layout
WIRING = {"x": 20e-15, "y": 8e-15, "out": 22e-15, "in": 11e-15,
          "a_first": 3.6e-15, "a_second": 5.7e-15, "a_third": 5.6e-15, "shout": 5.6e-15}
COUPLING = {"cfirst": 1.05e-15, "csecond": 1.17e-15, "cthird": 1.26e-15}

SEGMENTS = {"rs": 1, "rsecond_in": 4, "rsecond_fb": 4, "rthird_in": 4, "rthird_fb": 4}
RESISTORS = {"rs": R_SERIES, "rsecond_in": R_SECOND_IN, "rsecond_fb": R_SECOND_FB,
             "rthird_in": R_THIRD_IN, "rthird_fb": R_THIRD_FB}
# the drawn feedback capacitors leave room for the wiring that the layout adds across them
CAPACITORS = {"cc": CC, "cfirst": C_FIRST - COUPLING["cfirst"], "csecond": TAU / R_SECOND_FB - COUPLING["csecond"],
              "cthird": TAU / R_THIRD_FB - COUPLING["cthird"], "cal": 20e-15}

# pseudo-resistor: an NMOS from A1 to O1 in weak inversion, its gate held by a replica diode
# on O1 that a PMOS on VB_PR feeds with the discriminator's replica current. The unbiased PMOS
# pair it replaces took seconds to bring A1 to O1 after power-up. The NMOS devices have fingers
# of 1 um, as the tables that predict them.
PSEUDO = {
    #                   kind  W (um) L (um) fingers
    "pseudo":         ("n", 1.0,   1.0,   1),
    "replica":        ("n", 2.0,   0.5,   2),
    "replica_source": ("p", 0.42,  4.0,   1),
}

# predicted input capacitance of the discriminator that will load SHOUT
C_DISC = 20e-15

Q_SMALL = 1e-15
Q_LARGE = 4e-15


# ----------------------------------------------------------------------------
# Passives at a corner
# ----------------------------------------------------------------------------

def resistor_length(found, resistance, segments):
    return round((resistance / segments - found["rf_heads"]) / found["rf_per_um"], 2)


def resistor_value(found, length, segments):
    return segments * (found["rf_heads"] + found["rf_per_um"] * length)


def capacitor_value(found, side):
    return found["cf_per_um2"] * side ** 2 + found["cf_per_um"] * 4 * side


# ----------------------------------------------------------------------------
# Sizes at tt
# ----------------------------------------------------------------------------

def size_stages(tables, vdd=TYPICAL_VDD):
    """Even finger counts of every stage device at its gm/ID, with the stage biased at its own VGS."""
    fingers, sized = {}, {}
    for name, stage in STAGES.items():
        table = tables("n", stage["finger"])
        vds = 0.5
        for _ in range(10):
            even, _ = lookup.whole_fingers(table, stage["gm_id"], stage["l"], stage["id"], vds, step=2, least=2)
            point = lookup.operating(table, even, stage["l"], stage["id"], vds)
            if abs(point["vgs"] - vds) < 1e-4:
                break
            vds = point["vgs"]
        fingers[f"{name}_in"], sized[f"{name}_in"] = even, point
        load_table = tables("p", stage["load_finger"])
        even, _ = lookup.whole_fingers(load_table, stage["load_gm_id"], stage["load_l"], stage["id"], vdd - vds,
                                       step=2, least=2)
        fingers[f"{name}_load"] = even
        sized[f"{name}_load"] = lookup.operating(load_table, even, stage["load_l"], stage["id"], vdd - vds)
    return fingers, sized


# ----------------------------------------------------------------------------
# Operating point at a corner
# ----------------------------------------------------------------------------

def operating_point(tables, fingers, i_bias, resistors, vdd):
    """Stage nodes and device points with the loads mirrored from a copy of the first load.

    The first stage sits at its own VGS through the pseudo-resistor. The second and
    third take their input level from the stage before through their input
    resistor, so a VGS difference shifts their output by the stage gain. The
    current of that resistor pair leaves the stage before and joins the stage's
    own input device, so the chain is solved again until those currents settle.
    """
    first = STAGES["first"]
    gate = diode_vgs(tables("p", first["load_finger"]), fingers["first_load"], first["load_l"], i_bias)
    leaving = {name: 0.0 for name in STAGES}
    for _ in range(60):
        nodes, points, arriving = {"vb_sh": vdd - gate}, {}, {}
        previous, before = None, None
        for name, stage in STAGES.items():
            load = (tables("p", stage["load_finger"]), fingers[f"{name}_load"], stage["load_l"])
            drive = (tables("n", stage["finger"]), fingers[f"{name}_in"], stage["l"])
            output, vgs, inflow = 0.5, 0.5, 0.0
            for _ in range(60):
                current = drain_current(*load, gate, vdd - output) + inflow - leaving[name]
                width = drive[1] * drive[0].finger
                vgs = lookup.vgs_for_density(drive[0], current / width, stage["l"], min(max(output, 0.1), 1.8),
                                             w=width)
                if previous is None:
                    settled = vgs
                else:
                    r_in, r_fb = resistors[f"r{name}_in"], resistors[f"r{name}_fb"]
                    inflow = (previous - vgs) / r_in
                    settled = vgs - r_fb * inflow
                moved = abs(settled - output)
                output = 0.5 * (output + settled)
                if moved < 1e-6:
                    break
            else:
                raise headroom.HeadroomError(f"{name} stage at {tables.corner.name}@{vdd}: the operating point did "
                                             f"not settle")
            nodes[f"a_{name}"], nodes[f"o_{name}"] = vgs, output
            points[f"{name}_in"] = lookup.operating(*drive, current, output)
            points[f"{name}_load"] = lookup.operating(*load, current - inflow + leaving[name], vdd - output)
            if before is not None:
                arriving[before] = inflow
            previous, before = output, name
        moved = max(abs(arriving.get(name, 0.0) - leaving[name]) for name in STAGES)
        leaving = {name: arriving.get(name, 0.0) for name in STAGES}
        if moved < 1e-10:
            break
    else:
        raise headroom.HeadroomError(f"shaper at {tables.corner.name}@{vdd}: the stage currents did not settle")
    bias = lookup.operating(tables("p", first["load_finger"]), fingers["first_load"], first["load_l"], i_bias, gate)
    for point in (*points.values(), bias):
        point["csb"] = 0.0
    return nodes, points, bias


def swing_margins(corner_key, nodes, points, swings):
    """Saturation margins of the stage devices at the far end of the 4 fC swing.

    swings maps each stage output to its signed excursion at 4 fC.
    """
    found = {}
    for name in STAGES:
        excursion = swings[f"o_{name}"]
        drive, load = points[f"{name}_in"], points[f"{name}_load"]
        found[f"{name}_in at 4 fC"] = (drive["vds"] + min(excursion, 0.0) - drive["vdsat"], headroom.SATURATION_MARGIN)
        found[f"{name}_load at 4 fC"] = (load["vds"] - max(excursion, 0.0) - load["vdsat"], headroom.SATURATION_MARGIN)

    # the coupling capacitor's shaper side sits at the first stage's VGS
    drive = points["first_in"]
    found["coupling level"] = (nodes["a_first"] - drive["vdsat"], headroom.SATURATION_MARGIN)
    return [headroom.Shortfall(corner_key, item, margin, needed) for item, (margin, needed) in found.items()
            if margin < needed], found


# ----------------------------------------------------------------------------
# Small-signal channel
# ----------------------------------------------------------------------------

def pseudo_points(tables, o_first, vdd):
    """The pseudo-resistor at balance, with its replica diode and the replica's source.

    The pseudo-resistor and the replica have their source on O1 and their body on VSS.
    At VDS = 0 the channel conducts Isat (1 - exp(-VDS/UT)), so its conductance is
    Isat/UT and its noise is the shot noise of both directions, 4 q Isat = 4kT Isat/UT,
    which is the thermal noise of that conductance. Its transconductance is zero there.
    Its capacitances are read at 0.1 V, the lowest VDS of the tables, and shared equally
    between its two ends, because at 0.1 V the table puts the channel charge on the
    source as in saturation.
    """
    table = tables("n", 1.0)
    _, pr_w, pr_l, _ = PSEUDO["pseudo"]
    _, _, rep_l, rep_fingers = PSEUDO["replica"]
    replica = lookup.operating(table, rep_fingers, rep_l, I_REPLICA, 0.3, o_first)
    gate = replica["vgs"]

    def read(quantity):
        return lookup.lookup(table, quantity, l=pr_l, vgs=gate, vds=0.1, vsb=o_first, w=pr_w) * pr_w

    saturated = read("ID")
    thermal = BOLTZMANN * (tables.corner.temp + 273.15) / CHARGE
    pseudo = {quantity: read(quantity.upper()) for quantity in ("cgg", "cgs", "cgd", "cdd", "cdb")}
    channel = (pseudo["cgs"] + pseudo["cgd"]) / 2
    pseudo.update({"cgs": channel, "cgd": channel, "cdd": channel + pseudo["cdb"], "csb": pseudo["cdb"],
                   "gm": 0.0, "gmb": 0.0, "gds": saturated / thermal, "isat": saturated, "vgs": gate,
                   "vds": 0.0, "vsb": o_first})
    replica["csb"] = 0.0

    # the source's width is under one table finger, so it is read as a fraction of one
    kind, w, l, _ = PSEUDO["replica_source"]
    source = lookup.operating(tables(kind, 1.0), w, l, I_REPLICA, vdd - o_first - gate)
    return {"pseudo": pseudo, "replica": replica, "replica_source": source}


def add_pseudo(net, points, temp, noisy):
    # the replica source on GPR is a current source of 0.1 nA and adds little to the node
    pseudo = points["pseudo"]
    net.mosfet("pseudo", "a_first", "gpr", "o_first", GROUND, {key: pseudo[key] for key in
               ("gm", "gmb", "gds", "cgg", "cgs", "cgd", "cdd", "csb")})
    net.mosfet("pseudo replica", "gpr", "gpr", "o_first", GROUND,
               {key: points["replica"][key] for key in ("gm", "gmb", "gds", "cgg", "cgs", "cgd", "cdd", "csb")})
    if noisy:
        net.noise_current("a_first", "o_first", network.thermal(1 / pseudo["gds"], temp), "pseudo")


def add_shaper(net, points, bias, values, noisy=True, temp=27.0, decoupled=False, wired=False):
    """The shaper after the preamplifier's OUT, with the discriminator's load on SHOUT."""
    def part(name, point):
        point = dict(point)
        if noisy:
            point["noise"] = noise_density(point)
        return point

    net.capacitor("out", "s_series", values["cc"], "cc")
    resistor(net, "s_series", "a_first", values["rs"], "rs", noisy, temp)
    chain = [("first", "a_first", "o_first"), ("second", "a_second", "o_second"), ("third", "a_third", "shout")]
    for name, node, output in chain:
        net.mosfet(f"{name}_in", output, node, GROUND, GROUND, part(name, points[f"{name}_in"]))
        net.mosfet(f"{name}_load", output, "vb_sh", GROUND, GROUND, part(name, points[f"{name}_load"]))
    net.mosfet("shaper bias", "vb_sh", "vb_sh", GROUND, GROUND, bias)
    if decoupled:
        net.capacitor("vb_sh", GROUND, 1e-9, "vb_sh decoupling")

    net.capacitor("o_first", "a_first", values["cfirst"], "cfirst")
    add_pseudo(net, points, temp, noisy)
    for name, source, node, output in (("second", "o_first", "a_second", "o_second"),
                                       ("third", "o_second", "a_third", "shout")):
        resistor(net, source, node, values[f"r{name}_in"], f"r{name}_in", noisy, temp)
        resistor(net, output, node, values[f"r{name}_fb"], f"r{name}_fb", noisy, temp)
        net.capacitor(output, node, values[f"c{name}"], f"c{name}")
    net.capacitor("shout", GROUND, C_DISC, "discriminator")
    if wired:
        for node in ("a_first", "a_second", "a_third", "shout"):
            net.capacitor(node, GROUND, WIRING[node], f"{node} wiring")
        for name, (output, node) in {"cfirst": ("o_first", "a_first"), "csecond": ("o_second", "a_second"),
                                     "cthird": ("shout", "a_third")}.items():
            net.capacitor(output, node, COUPLING[name], f"{name} coupling")
    return "shout"


def resistor(net, a, b, value, name, noisy, temp):
    net.conductance(a, b, 1 / value, name)
    if noisy:
        net.noise_current(a, b, network.thermal(value, temp), name)


def channel(preamp_points, preamp_diodes, passives_at, points, bias, values, cdet, noisy=True, temp=27.0,
            decoupled=False, wired=False):
    wiring = {node: WIRING[node] for node in ("x", "y", "out", "in")} if wired else None
    net = preamp.small_signal(preamp_points, preamp_diodes, passives_at, cdet, decoupled=decoupled, noisy=noisy,
                              temp=temp, shaper_load=False, wiring=wiring)
    out = add_shaper(net, points, bias, values, noisy=noisy, temp=temp, decoupled=decoupled, wired=wired)
    return net, out


def pulse(net, output, charge):
    times, trace = network.pulse(net, "in", output, charge, T_PULSE, step=10e-12, span=400e-9)
    top = int(numpy.argmax(numpy.abs(trace)))
    return times[top], trace[top], times, trace


def figures_of(net_loop, net_noise, output):
    """Peaking time and amplitude at SHOUT for 1 fC, and ENC from the noise at SHOUT over its one-electron peak."""
    peak_time, amplitude, _, _ = pulse(net_loop, output, Q_SMALL)
    total, shares = net_noise.output_noise(NOISE_FREQUENCIES, output)
    rms = math.sqrt(network.integrate_log(NOISE_FREQUENCIES, total))
    per_electron = abs(amplitude) * CHARGE / Q_SMALL
    parts = {name: math.sqrt(network.integrate_log(NOISE_FREQUENCIES, share)) / per_electron
             for name, share in shares.items()}
    return {"peaking_ns": peak_time * 1e9, "gain_mv_fc": abs(amplitude) / Q_SMALL * 1e-12,
            "enc_e": rms / per_electron}, parts


def swings(net, charge=Q_LARGE):
    """Signed excursion of each stage output for a charge."""
    found = {}
    for node in ("o_first", "o_second", "shout"):
        _, value, _, _ = pulse(net, node, charge)
        found[node] = value
    found["o_third"] = found.pop("shout")
    return found


# ----------------------------------------------------------------------------
# Sizing and figures for the record
# ----------------------------------------------------------------------------

def passive_sizes(found):
    """Segment lengths and MIM sides at tt for every shaper passive and the calibration capacitor."""
    resistors = {name: {"segments": SEGMENTS[name], "w": preamp.RF_WIDTH, "r": value,
                        "l": resistor_length(found, value, SEGMENTS[name])}
                 for name, value in RESISTORS.items()}
    capacitors = {}
    for name, value in CAPACITORS.items():
        side = preamp.cf_side_for(found, value)
        capacitors[name] = {"w": side, "l": side, "c": value}
    return resistors, capacitors


def values_at(found, resistors, capacitors):
    """Resistances and capacitances that the kit gives at a corner for the drawn sizes."""
    values = {name: resistor_value(found, item["l"], item["segments"]) for name, item in resistors.items()}
    values |= {name: capacitor_value(found, item["w"]) for name, item in capacitors.items()}
    return values


def device_sizes(fingers):
    sizes = {}
    for name, stage in STAGES.items():
        sizes[f"{name}_in"] = {"kind": "n", "fingers": fingers[f"{name}_in"], "l": stage["l"],
                               "w": fingers[f"{name}_in"] * stage["finger"]}
        sizes[f"{name}_load"] = {"kind": "p", "fingers": fingers[f"{name}_load"], "l": stage["load_l"],
                                 "w": fingers[f"{name}_load"] * stage["load_finger"]}
    for name, (kind, w, l, count) in PSEUDO.items():
        sizes[name] = {"kind": kind, "fingers": count, "l": l, "w": w}
    for item in sizes.values():
        item["finger"] = item["w"] / item["fingers"]
    return sizes


def size(tables, found):
    """Stage fingers, bias current and drawn passives at tt."""
    fingers, _ = size_stages(tables)
    resistors, capacitors = passive_sizes(found)
    return {"fingers": fingers, "i_bias": STAGES["first"]["id"], "resistors": resistors, "capacitors": capacitors}


def evaluate(tables, sizes, found, preamp_at, vdd):
    """Shaper operating point, the channel's predicted figures and the stage margins at one corner and supply.

    preamp_at holds the preamplifier's device points, bias devices and passives at the corner.
    """
    temp, factor = tables.corner.temp, rf_temperature_factor(tables.corner.temp)
    values = values_at(found, sizes["resistors"], sizes["capacitors"])
    nodes, points, bias = operating_point(tables, sizes["fingers"], sizes["i_bias"], values, vdd)
    points |= pseudo_points(tables, nodes["o_first"], vdd)
    figures, parts = {}, {}
    for label, cdet in CDETS.items():
        for variant, scale in (("", 1.0), ("_rf_temp", factor)):
            passives_at = dict(preamp_at["passives"], rf=preamp_at["passives"]["rf"] * scale,
                               rf_noise=preamp_at["passives"]["rf"] * scale)
            loop, out = channel(preamp_at["devices"], preamp_at["diodes"], passives_at, points, bias, values, cdet,
                                noisy=False)
            noise, _ = channel(preamp_at["devices"], preamp_at["diodes"], passives_at, points, bias, values, cdet,
                               decoupled=True, temp=temp)
            found_figures, found_parts = figures_of(loop, noise, out)
            figures[f"enc_{label}{variant}_e"] = found_figures["enc_e"]
            if variant == "":
                wired, _ = channel(preamp_at["devices"], preamp_at["diodes"], passives_at, points, bias, values, cdet,
                                   noisy=False, wired=True)
                figures[f"peaking_{label}_wired_ns"] = pulse(wired, "shout", Q_SMALL)[0] * 1e9
                figures[f"peaking_{label}_ns"] = found_figures["peaking_ns"]
                figures[f"gain_{label}_mv_fc"] = found_figures["gain_mv_fc"]
                parts[label] = found_parts
                if label == "250":
                    excursions = swings(loop)
    figures["peaking_ns"] = max(figures["peaking_250_ns"], figures["peaking_500_ns"])
    figures["gain_mv_fc"] = figures["gain_250_mv_fc"]
    figures["shaper_idd_ua"] = sum(points[f"{name}_load"]["id"] for name in STAGES) * 1e6
    figures["swing_v"] = excursions
    return nodes, points, bias, values, figures, parts, excursions

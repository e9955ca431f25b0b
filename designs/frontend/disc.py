# ============================================================================
# disc.py  AC-coupled discriminator sizes and figures from the tables
# ============================================================================

import math

import preamp
from conditions import FINGER, I_REPLICA, diode_vgs, drain_current
from klover_sizer import lookup
from klover_sizer.network import BOLTZMANN, CHARGE

# ----------------------------------------------------------------------------
# Design choices
# ----------------------------------------------------------------------------

# the corners of the threshold_dispersion row, where the offset is held
THRESHOLD_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
Q_OFFSET = 0.1e-15

# VBL leaves the tail 0.25 V at ss_cold; the pseudo-resistor and its replica sit in a deep n-well
# pocket whose p-well is tied to VBL, so they see no body effect and their drains hardly leak
VBL = 1.0

# the first stage's current is set by the speed of O1: it must climb from the rest set by a
# threshold 0.7 fC over DIN to the second stage's trip while a 1 fC pulse stays over it (design
# review finding 24); the second stage takes a quarter of it, so that its gate on O1 is one finger
I_TAIL = 20e-6
I_SECOND = 5e-6

# analog devices, each sized for its current at gm/ID and L; the mirror load is of fixed size, short
# and narrow, so that its gates put little capacitance on D1, and long enough for its offset and
# for the pair's VDS at ss_cold and 1.62 V
ANALOG = {
    #            kind       gm/ID       L          finger
    "in":   dict(kind="n", gm_id=None, l=1.0, finger=FINGER),
    "tail": dict(kind="n", gm_id=8.0,  l=2.0, finger=1.0),
}
LOAD = dict(kind="p", l=0.5, finger=1.0, fingers=2)

# the second stage's PMOS is the load's copy at the same current density, so it trips where O1
# meets D1 at every corner and supply; the sink mirrors the tail at I_SECOND / I_TAIL of its width
GAIN_SCALE = I_SECOND / (I_TAIL / 2)
SINK_SCALE = I_SECOND / I_TAIL

# devices of fixed size: (kind, W, L, fingers), W and L in um; the pseudo-resistor and its replica
# have fingers of 1 um, as the tables that predict them
FIXED = {
    "outn":  ("n", 1.0,  0.15, 1),
    "outp":  ("p", 2.0,  0.15, 1),
    "pr":    ("n", 1.0,  4.0,  1),
    "rep":   ("n", 2.0,  0.5,  2),
    "prs":   ("p", 0.42, 4.0,  1),
    "rstn":  ("n", 0.42, 0.15, 1),
    "rstp":  ("p", 0.42, 0.15, 1),
    "rinvn": ("n", 0.42, 0.15, 1),
    "rinvp": ("p", 0.84, 0.15, 1),
}

# the coupling capacitor is RATIO times DIN's own capacitance, so the pulse keeps 10/11 of its height
RATIO = 10.0

# wiring of DIN to AC ground, from the extracted layout (9.6 fF to VSS, VBL and TAIL)
WIRING_DIN = 10e-15

# pair fingers tried, and the share of the offset budget that the pair and load may take
PAIR_FINGERS = range(2, 21, 2)
OFFSET_SHARE = 0.9

# O2 below VDDA with DIN under VTH, where the second stage's PMOS is fully on
O2_DROP = 0.03
HIGH_PASS_LIMIT = 1e3


# ----------------------------------------------------------------------------
# Sizes at tt
# ----------------------------------------------------------------------------

def pair_point(tables, fingers, l_in, l_load, vdd, current=I_TAIL / 2):
    """Operating points of one input device and one load device with DIN at VBL, and the tail node."""
    tail = VBL - 0.6
    for _ in range(30):
        pair = lookup.operating(tables("n"), fingers, l_in, current, 0.4, tail)
        settled = VBL - pair["vgs"]
        if abs(settled - tail) < 1e-5:
            break
        tail = settled
    load_table = tables(LOAD["kind"], LOAD["finger"])
    mirror = diode_vgs(load_table, LOAD["fingers"], l_load, current)
    load = lookup.operating(load_table, LOAD["fingers"], l_load, current, mirror)
    drain = vdd - mirror
    pair = lookup.operating(tables("n"), fingers, l_in, current, drain - tail, tail)
    return pair, load, tail, drain


def pair_offset(pair, load, fingers, l_in, l_load):
    """Input offset sigma in V of the pair with its mirror load, and the parts of each, from their points."""
    width = fingers * FINGER
    sigma_pair = lookup.offset("nfet_01v8", width, l_in, pair["gm_id"])
    load_width = LOAD["fingers"] * LOAD["finger"]
    sigma_load = lookup.offset("pfet_01v8", load_width, l_load, load["gm_id"]) * load["gm"] / pair["gm"]
    return math.hypot(sigma_pair, sigma_load), sigma_pair, sigma_load


def din_capacitance(tables, pair):
    """DIN to AC ground: the input device's gate, the pseudo-resistor and switch drains, and wiring."""
    drains = 0.0

    # read on the tables' own devices: the cut-off drains hardly move with the threshold,
    # and VGS = 0 less a corner shift would fall off the grid
    for name in ("pr", "rstn", "rstp"):
        kind, w, l, _ = FIXED[name]
        drains += lookup.lookup(tables(kind, 1.0), "CDD", l=l, vgs=0.0, vds=0.1, vsb=0.0) * w
    return pair["cgg"] + drains + WIRING_DIN


def size(tables, lowest_gain_mv_fc, found, vdd=1.8):
    """Pair fingers for the offset at the lowest SHOUT gain of the threshold corners, and every other size."""
    l_in, l_load = ANALOG["in"]["l"], LOAD["l"]
    budget = OFFSET_SHARE * Q_OFFSET * lowest_gain_mv_fc * 1e12 * RATIO / (RATIO + 1)
    for fingers in PAIR_FINGERS:
        pair, load, _, _ = pair_point(tables, fingers, l_in, l_load, vdd)
        sigma, _, _ = pair_offset(pair, load, fingers, l_in, l_load)
        if sigma <= budget:
            break
    else:
        raise SystemExit(f"sizing: no pair of up to {PAIR_FINGERS[-1]} fingers holds the offset to "
                         f"{budget * 1e3:.2f} mV ({sigma * 1e3:.2f} mV at {fingers} fingers)")
    c_din = din_capacitance(tables, pair)

    load_width = LOAD["fingers"] * LOAD["finger"]
    devices = {"in": {"kind": "n", "w": fingers * FINGER, "l": ANALOG["in"]["l"], "fingers": fingers},
               "load": {"kind": "p", "w": load_width, "l": LOAD["l"], "fingers": LOAD["fingers"]}}
    choice = ANALOG["tail"]
    table = tables(choice["kind"], choice["finger"])
    step = round(1 / SINK_SCALE)
    count, _ = lookup.whole_fingers(table, choice["gm_id"], choice["l"], I_TAIL, 0.3, step=step, least=step)
    devices["tail"] = {"kind": "n", "w": count * choice["finger"], "l": choice["l"], "fingers": count}

    # the sink mirrors the tail's bias line at SINK_SCALE of its width, and the gain device copies the
    # load at GAIN_SCALE of its width
    sink = round(count * SINK_SCALE)
    devices["sink"] = {"kind": "n", "w": sink * choice["finger"], "l": choice["l"], "fingers": sink}
    gain = round(LOAD["fingers"] * GAIN_SCALE)
    devices["gain"] = {"kind": "p", "w": gain * LOAD["finger"], "l": LOAD["l"], "fingers": gain}
    for name, (kind, w, l, count) in FIXED.items():
        devices[name] = {"kind": kind, "w": w, "l": l, "fingers": count}

    cc = RATIO * c_din
    side = preamp.cf_side_for(found, cc)
    return {"devices": devices, "c_din": c_din, "c_in_tt": pair["cgg"], "capacitors": {"cc": {"w": side, "l": side, "c": cc}},
            "offset_budget_v": budget, "lowest_gain_mv_fc": lowest_gain_mv_fc, "vbl": VBL,
            "i_tail": I_TAIL, "i_second": I_SECOND, "i_replica": I_REPLICA}


# ----------------------------------------------------------------------------
# Figures at one corner and supply
# ----------------------------------------------------------------------------

def pseudo_resistance(tables):
    """Small-signal resistance of the pseudo-resistor at DIN = VBL.

    In weak inversion the channel conducts Isat (1 - exp(-VDS/UT)), so its conductance at
    VDS = 0 is Isat/UT, with Isat read at 0.1 V, where the exponential has died out.
    """
    kind, w, l, _ = FIXED["rep"]
    gate = lookup.vgs_for_density(tables(kind, 1.0), I_REPLICA / w, l, 0.3, 0.0, w=w)
    kind, w, l, _ = FIXED["pr"]
    saturated = lookup.lookup(tables(kind, 1.0), "ID", l=l, vgs=gate, vds=0.1, vsb=0.0, w=w) * w
    thermal = BOLTZMANN * (tables.corner.temp + 273.15) / CHARGE
    return thermal / saturated, gate


def evaluate(tables, sizes, vdd, gain_mv_fc):
    """Offset, coupling, high-pass corner and current of the discriminator at one corner and supply."""
    devices = sizes["devices"]
    fingers = devices["in"]["fingers"]

    # the tail and sink mirror the bench's diode of their own size, and the pair shares what the tail carries
    bias_table = tables("n", 1.0)
    vb = diode_vgs(bias_table, devices["tail"]["fingers"], devices["tail"]["l"], I_TAIL)
    tail = I_TAIL
    for _ in range(2):
        pair, load, tail_node, drain = pair_point(tables, fingers, devices["in"]["l"], devices["load"]["l"], vdd,
                                                  tail / 2)
        tail = drain_current(bias_table, devices["tail"]["fingers"], devices["tail"]["l"], vb, tail_node)
    sigma, sigma_pair, sigma_load = pair_offset(pair, load, fingers, devices["in"]["l"], devices["load"]["l"])

    # the tail follows a step on one gate of the pair by half, so half of that gate's Cgs is bootstrapped;
    # Cc itself is sized on the whole Cgg, which leaves it the larger
    c_din = sizes["c_din"] - sizes["c_in_tt"] + pair["cgg"] - 0.5 * pair["cgs"]
    cc = sizes["capacitors"]["cc"]["c"]
    coupling = cc / (cc + c_din)
    resistance, gate = pseudo_resistance(tables)
    corner_hz = 1 / (2 * math.pi * resistance * (cc + c_din))

    # with DIN under VTH the second stage pulls O2 to VDDA, which is the larger of the two currents
    second = drain_current(bias_table, devices["sink"]["fingers"], devices["sink"]["l"], vb, vdd - O2_DROP)
    points = {"in": pair, "load": load,
              "tail": lookup.operating(bias_table, devices["tail"]["fingers"], devices["tail"]["l"], tail, tail_node),
              "sink": lookup.operating(bias_table, devices["sink"]["fingers"], devices["sink"]["l"], second,
                                       vdd - O2_DROP)}
    gain_din = gain_mv_fc * coupling
    return {"offset_v": sigma, "offset_pair_v": sigma_pair, "offset_load_v": sigma_load,
            "offset_fc": sigma * 1e3 / gain_din,
            "coupling": coupling, "c_din_f": c_din, "gain_din_mv_fc": gain_din,
            "pseudo_ohm": resistance, "pseudo_gate_v": gate, "high_pass_hz": corner_hz,
            "idd_ua": (tail + second + I_REPLICA) * 1e6, "tail_node_v": tail_node, "d1_v": drain,
            "pair_gm_id": pair["gm_id"], "load_gm_id": load["gm_id"],
            "devices": {name: {key: value for key, value in point.items() if key not in ("sth", "sfl", "frequency")}
                        for name, point in points.items()}}


class Shortfall:
    """A discriminator figure past its rule at one corner and supply."""

    def __init__(self, key, item, value, limit):
        self.key, self.item, self.margin, self.needed = key, item, -value, -limit

    def __str__(self):
        return f"disc {self.item} at {self.key}: {-self.margin:.4g}, at most {-self.needed:.4g}"


def shortfalls(key, corner, found):
    """The rules of the coupling node at every corner, and the offset at the threshold corners."""
    short = []
    if found["high_pass_hz"] > HIGH_PASS_LIMIT:
        short.append(Shortfall(key, "high-pass corner (Hz)", found["high_pass_hz"], HIGH_PASS_LIMIT))
    if found["coupling"] < RATIO / (RATIO + 1) - 0.02:
        short.append(Shortfall(key, "coupling loss (share lost)", 1 - found["coupling"], 1 / (RATIO + 1) + 0.02))
    if corner in THRESHOLD_CORNERS and found["offset_fc"] > Q_OFFSET * 1e15:
        short.append(Shortfall(key, "offset (fC rms)", found["offset_fc"], Q_OFFSET * 1e15))
    return short

# ============================================================================
# disc.py  AC-coupled discriminator sizes and figures from the tables
# ============================================================================

import math

import numpy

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

# delay of a charge over a threshold of THRESHOLD_FC, each charge in fC under its record key
THRESHOLD_FC = 0.7
DELAY_CHARGES = {"delay_ns": 1.0, "delay_3fc_ns": 3.0}

# the 1 fC SHOUT pulse as kept in the record and driven by the check's deck
SHAPE_STEP = 0.1e-9
SHAPE_SPAN = 40e-9

# time step of the delay model, and DIN held at VBL ahead of the pulse so that every node starts at rest
STEP = 5e-12
SETTLE = 5e-9

# fine grids of the current surfaces, inside the tables' own VGS and VDS axes
GRID_VGS = numpy.arange(0.05, 1.75 + 1e-9, 0.005)
GRID_VDS = numpy.arange(0.1, 1.8 + 1e-9, 0.02)
GRID_VSB = numpy.arange(0.0, 0.8 + 1e-9, 0.05)

# VDS over the tables' lowest at which a device is read as saturated, for its forward and reverse currents
SATURATED = 0.3

# quantities of the current surfaces, in this order
QUANTITIES = ("ID", "CDD", "CGG", "CGD", "CGS", "CDB")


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


def evaluate(tables, sizes, vdd, gain_mv_fc, shape):
    """Offset, coupling, high-pass corner, current and delay of the discriminator at one corner and supply.

    shape is the 1 fC SHOUT pulse of the corner as times in s and volts over its baseline (pulse_shape).
    """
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

    # delay of each charge on the SHOUT pulse through the coupling
    stages = Stages(tables, devices, vdd, vb)
    threshold = VBL + THRESHOLD_FC * gain_din * 1e-3
    delays = {}
    for name, charge in DELAY_CHARGES.items():
        delays[name] = stages.delay(shape[0], VBL + coupling * charge * numpy.asarray(shape[1]), threshold)

    return {"offset_v": sigma, "offset_pair_v": sigma_pair, "offset_load_v": sigma_load,
            "offset_fc": sigma * 1e3 / gain_din,
            "coupling": coupling, "c_din_f": c_din, "gain_din_mv_fc": gain_din,
            "pseudo_ohm": resistance, "pseudo_gate_v": gate, "high_pass_hz": corner_hz,
            "idd_ua": (tail + second + I_REPLICA) * 1e6, "tail_node_v": tail_node, "d1_v": drain,
            "pair_gm_id": pair["gm_id"], "load_gm_id": load["gm_id"],
            "vth_v": threshold,
            **{name: found["delay_ns"] for name, found in delays.items()},
            "delay_parts": {name: found for name, found in delays.items()},
            "shout_pulse": {"times_ns": [time * 1e9 for time in shape[0]],
                            "mv_per_fc": [volt * 1e3 for volt in shape[1]]},
            "devices": {name: {key: value for key, value in point.items() if key not in ("sth", "sfl", "frequency")}
                        for name, point in points.items()}}


# ----------------------------------------------------------------------------
# Delay
# ----------------------------------------------------------------------------

def pulse_shape(times, trace):
    """The 1 fC SHOUT pulse on SHAPE_STEP over SHAPE_SPAN, in volts over its level ahead of the charge."""
    grid = numpy.arange(round(SHAPE_SPAN / SHAPE_STEP) + 1) * SHAPE_STEP
    return grid.tolist(), (numpy.interp(grid, times, trace) - trace[0]).tolist()


def drain_share(fingers):
    """Drain junction of a device per width against the tables' device of two fingers."""
    return 2 * ((fingers + 1) // 2) / fingers


class Surface:
    """Drain current and capacitances of one device over VGS, VDS and VSB, read once from its table."""

    def __init__(self, table, width, l, fingers, bodies=GRID_VSB[:4]):
        self.axes = (GRID_VGS, GRID_VDS, bodies)
        gates, drains, sources = numpy.meshgrid(*self.axes, indexing="ij")
        self.values = numpy.stack([lookup.lookup(table, quantity, l=l, vgs=gates, vds=drains, vsb=sources, w=width)
                                   for quantity in QUANTITIES]) * width

        # the tables' device of two fingers shares one drain between them; a device of an odd finger
        # count carries more drain junction for its width, one whole drain for a single finger
        extra = drain_share(fingers) - 1.0
        self.values[QUANTITIES.index("CDD")] += extra * self.values[QUANTITIES.index("CDB")]
        self.values[QUANTITIES.index("CDB")] *= 1.0 + extra

    def grid(self, vgs, vds, vsb):
        corner, weights = [], []
        for value, axis in zip((vgs, vds, vsb), self.axes):
            where = min(max((value - axis[0]) / (axis[1] - axis[0]), 0.0), len(axis) - 1.000001)
            index = int(where)
            corner.append(index)
            weights.append(where - index)
        (i, j, k), (x, y, z) = corner, weights
        cell = self.values[:, i:i + 2, j:j + 2, k:k + 2]
        plane = cell[:, 0] * (1 - x) + cell[:, 1] * x
        line = plane[:, 0] * (1 - y) + plane[:, 1] * y
        return line[:, 0] * (1 - z) + line[:, 1] * z

    def __call__(self, vgs, vds, vsb=0.0):
        """ID and the capacitances of QUANTITIES at a bias point, held at the edges of the grids.

        Under the tables' lowest VDS the current is the forward less the reverse current, each read
        saturated with source and drain exchanged for the reverse, and scaled to meet the table there.
        """
        found = self.grid(vgs, vds, vsb)
        lowest = GRID_VDS[0]
        if vds >= lowest:
            return found
        saturated = GRID_VDS[0] + SATURATED

        def split(drain):
            return self.grid(vgs, saturated, vsb)[0] - self.grid(vgs - drain, saturated, vsb + drain)[0]
        whole = split(lowest)
        found[0] = found[0] * split(max(vds, 0.0)) / whole if whole > 0 else 0.0
        return found


SURFACES = {}


class Stages:
    """The comparator's nodes stepped in time on large-signal currents and capacitances from the tables.

    TAIL carries I1 + I2 - I5 and the charge that DIN moves through M1's Cgs. D1 carries I1 against
    the diode M3, O1 carries I4 - I2, O2 carries I6 - I7, and OUT carries the inverter's I9 - I8.
    The capacitances are read at the step's bias, because M2 holds several times more drain
    capacitance in triode at rest than in saturation, and the gate-drain capacitances of M4, M6, M8
    and M9 join the nodes that swing against each other.
    """

    NODES = ("tail", "d1", "o1", "o2", "out")

    def __init__(self, tables, devices, vdd, vb):
        self.vdd, self.vb = vdd, vb

        # corners of one process and temperature share their surfaces, as they share their tables
        def surface(name, bodies=GRID_VSB[:4]):
            device = devices[name]
            key = (tables.corner.process, tables.corner.temp, device["kind"], name == "in", device["w"], device["l"],
                   device["fingers"], len(bodies))
            if key not in SURFACES:
                table = tables(device["kind"], FINGER if name == "in" else 1.0)
                SURFACES[key] = Surface(table, device["w"], device["l"], device["fingers"], bodies)
            return SURFACES[key]

        self.pair = surface("in", GRID_VSB)
        self.tail, self.load, self.gain, self.sink = (surface(name) for name in ("tail", "load", "gain", "sink"))
        self.outn, self.outp = surface("outn"), surface("outp")

    def step(self, din, slope, vth, nodes):
        """The nodes one STEP later, with DIN at din and rising by slope."""
        vdd = self.vdd
        tail, d1, o1, o2, out = (nodes[name] for name in self.NODES)

        m1 = self.pair(din - tail, d1 - tail, tail)
        m2 = self.pair(vth - tail, o1 - tail, tail)
        m3 = self.load(vdd - d1, vdd - d1)
        m4 = self.load(vdd - d1, vdd - o1)
        m5 = self.tail(self.vb, tail)
        m6 = self.gain(vdd - o1, vdd - o2)
        m7 = self.sink(self.vb, o2)
        m8 = self.outn(o2, out)
        m9 = self.outp(vdd - o2, vdd - out)

        # currents into each node, and the capacitance matrix
        currents = numpy.array([m1[0] + m2[0] - m5[0] + m1[4] * slope, m3[0] - m1[0] + m1[3] * slope,
                                m4[0] - m2[0], m6[0] - m7[0], m9[0] - m8[0]])
        matrix = numpy.diag([m1[4] + m1[5] + m2[4] + m2[5] + m5[1], m1[1] + m3[1] + m3[2] + m4[2],
                             m2[1] + m4[1] + m6[2], m6[1] + m7[1] + m8[2] + m9[2], m8[1] + m9[1]])
        for first, second, coupling in ((1, 2, m4[3]), (2, 3, m6[3]), (3, 4, m8[3] + m9[3])):
            matrix[first, second] = matrix[second, first] = -coupling

        # a node on its bound that its own current pushes further stands still, and must not drag the others
        bounds = {"tail": (0.0, vdd), "d1": (tail, vdd), "o1": (tail, vdd), "o2": (0.0, vdd), "out": (0.0, vdd)}
        free = [index for index, name in enumerate(self.NODES)
                if not (nodes[name] <= bounds[name][0] and currents[index] < 0)
                and not (nodes[name] >= bounds[name][1] and currents[index] > 0)]
        slopes = numpy.zeros(len(self.NODES))
        if free:
            slopes[free] = numpy.linalg.solve(matrix[numpy.ix_(free, free)], currents[free])

        moved = {}
        for name, change in zip(self.NODES, slopes):
            low, high = bounds[name]
            moved[name] = min(max(nodes[name] + STEP * change, low), high)
        return moved

    def delay(self, times, din, vth):
        """Delay from DIN crossing vth to OUT at VDDD / 2, with its parts, or no delay and the reason."""
        vdd = self.vdd
        count = int(round((SETTLE + times[-1]) / STEP))
        clock = numpy.arange(count + 1) * STEP
        driven = numpy.interp(clock - SETTLE, times, din, left=din[0])

        above = numpy.nonzero(driven > vth)[0]
        if not len(above):
            return {"delay_ns": None, "reason": f"DIN peaks at {driven.max():.4f} V, under VTH at {vth:.4f} V"}
        first = above[0]
        crossing = clock[first - 1] + (vth - driven[first - 1]) / (driven[first] - driven[first - 1]) * STEP

        # rough rest, settled during SETTLE
        nodes = {"tail": VBL - 0.6, "d1": vdd / 2, "o1": VBL - 0.5, "o2": vdd, "out": 0.0}
        events, closest = {}, None
        rising = numpy.gradient(driven, STEP)
        for index in range(count + 1):
            nodes = self.step(driven[index], rising[index], vth, nodes)
            now = clock[index]
            if now < crossing:
                continue
            if closest is None or nodes["o1"] - nodes["d1"] > closest[0] - closest[1]:
                closest = (nodes["o1"], nodes["d1"])
            for part, reached in (("trip", nodes["o1"] >= nodes["d1"]), ("second", nodes["o2"] <= vdd / 2),
                                  ("inverter", nodes["out"] >= vdd / 2)):
                if part not in events:
                    if reached:
                        events[part] = now
                    break
            if "inverter" in events:
                break
        else:
            if "trip" not in events:
                reason = f"O1 comes closest to D1 at {closest[0]:.3f} V against {closest[1]:.3f} V, under the trip"
            else:
                reason = "O1 passes D1, but " + ("O2 stays over VDDD / 2" if "second" not in events
                                                 else "OUT stays under VDDD / 2")
            return {"delay_ns": None, "reason": reason}

        return {"delay_ns": float(events["inverter"] - crossing) * 1e9,
                "crossing_to_trip_ns": float(events["trip"] - crossing) * 1e9,
                "second_stage_ns": float(events["second"] - events["trip"]) * 1e9,
                "inverter_ns": float(events["inverter"] - events["second"]) * 1e9,
                "crossing_ns": float(crossing - SETTLE) * 1e9}


class Shortfall:
    """A discriminator figure past its rule at one corner and supply."""

    def __init__(self, key, item, value, limit):
        self.key, self.item, self.margin, self.needed = key, item, -value, -limit

    def __str__(self):
        return f"disc {self.item} at {self.key}: {-self.margin:.4g}, at most {-self.needed:.4g}"


class NoFire(Shortfall):
    """A charge of DELAY_CHARGES that the comparator does not fire on, at one corner and supply."""

    def __init__(self, key, name, reason):
        self.key, self.item, self.margin, self.needed, self.reason = key, name, -1.0, 0.0, reason

    def __str__(self):
        return f"disc {self.item} at {self.key}: no fire, {self.reason}"


def shortfalls(key, corner, found):
    """The rules of the coupling node and the firing at every corner, and the offset at the threshold corners."""
    short = []
    for name in DELAY_CHARGES:
        if found[name] is None:
            short.append(NoFire(key, name, found["delay_parts"][name]["reason"]))
    if found["high_pass_hz"] > HIGH_PASS_LIMIT:
        short.append(Shortfall(key, "high-pass corner (Hz)", found["high_pass_hz"], HIGH_PASS_LIMIT))
    if found["coupling"] < RATIO / (RATIO + 1) - 0.02:
        short.append(Shortfall(key, "coupling loss (share lost)", 1 - found["coupling"], 1 / (RATIO + 1) + 0.02))
    if corner in THRESHOLD_CORNERS and found["offset_fc"] > Q_OFFSET * 1e15:
        short.append(Shortfall(key, "offset (fC rms)", found["offset_fc"], Q_OFFSET * 1e15))
    return short

#!/usr/bin/env python3
# ============================================================================
# shaper.py  CR-RC2 shaper layout from the sizing record
# ============================================================================

import sys
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from klover_sizer.layout.drawing import (GATE_REACH, PAD, Block, Drawing, center_x, center_y,  # noqa: E402
                                         count, generator_main, grid, grid_size, join_buses, met1, mosfet_size,
                                         side, strap, tie_to_ring)
from klover_sizer.layout.geometry import box  # noqa: E402
from klover_sizer.layout.mim import MET3_GROW, mim_cap  # noqa: E402
from klover_sizer.layout.mosfet import Mosfet, mosfet  # noqa: E402
from klover_sizer.layout.resistor import xhigh_po, xhigh_po_row  # noqa: E402
from klover_sizer.layout.taps import NWELL_MIN_SPACE, tap_ring  # noqa: E402
from klover_sizer.layout.via import WIDTH  # noqa: E402
from klover_sizer.record import RecordError  # noqa: E402

CELL = "shaper"

# ----------------------------------------------------------------------------
# Devices and their gate sides
# ----------------------------------------------------------------------------

# record name, kind, gate side
DEVICES = [
    ("first_in",       "n", "bottom"),
    ("second_in",      "n", "bottom"),
    ("third_in",       "n", "bottom"),
    ("first_load",     "p", "top"),
    ("second_load",    "p", "top"),
    ("third_load",     "p", "top"),
    ("pseudo",         "n", "top"),
    ("replica",        "n", "top"),
    ("replica_source", "p", "bottom"),
]

# the driver row, left to right
DRIVERS = ["replica", "pseudo", "first_in", "second_in", "third_in"]

# the second and third stages' input and feedback resistors, left to right
CHAINS = ["rsecond_in", "rsecond_fb", "rthird_in", "rthird_fb"]
CAPACITORS = ["cc", "cfirst", "csecond", "cthird"]

# ----------------------------------------------------------------------------
# Floorplan rules (um)
# ----------------------------------------------------------------------------

ROW_GAP     = 0.30          # NMOS ring implant to the PMOS ring's nwell
SOURCE_GAP  = 0.30          # NMOS ring implant to the replica source's nwell
PASSIVE_GAP = 0.45          # resistor urpm to the rings above, psdm.2 to their implant
SUB_CLEAR   = 0.45          # substrate ring to everything inside it
CAP_CLEAR   = 1.34          # unrelated met3 to a capm, 1.2 um to its bottom plate (capm.2b_a)
STACK       = 0.50          # met1 to met4 stack on a resistor head
LANDING     = 0.50          # met2 to met3 stack beside a bottom plate
PLATE_STRAP = 0.35          # met4 from a top plate to its stack
BUS_GAP     = 0.30          # GNDA bus below the S stack, the lowest met2 left of the stage resistors
URPM_SPACE  = 0.84          # urpm.2
PLATE_SPACE = 1.20          # between bottom plates (capm.2b)


# ----------------------------------------------------------------------------
# Sizing record
# ----------------------------------------------------------------------------

def shaper_sizes(record):
    """Shaper device and passive sizes from the sizing record, checked before any drawing."""
    sizes = {"devices": {}, "resistors": {}, "capacitors": {}}
    for key, kind, _ in DEVICES:
        sizes["devices"][key] = mosfet_size(record, f"shaper.devices.{key}", kind, key)
    pseudo, replica = sizes["devices"]["pseudo"], sizes["devices"]["replica"]
    if pseudo["finger"] != replica["finger"]:
        raise RecordError(f"shaper.devices.replica has {replica['finger']:g} um fingers and shaper.devices.pseudo "
                          f"{pseudo['finger']:g} um; the floorplan joins their sources and gates on level bars, "
                          "which needs one finger width")

    for key in ["rs"] + CHAINS:
        segments = count(record, "shaper", "resistors", key, "segments")
        parity = 1 if key == "rs" else 0
        if segments % 2 != parity:
            need = "an odd count, so that rs runs from S below to A1 above" if parity else \
                "an even count, so that both ends face the stage's gate"
            raise RecordError(f"shaper.resistors.{key}.segments is {segments}; the floorplan needs {need}")
        sizes["resistors"][key] = {
            "segments": segments,
            "l": grid_size(record, "shaper", "resistors", key, "l"),
            "w": grid_size(record, "shaper", "resistors", key, "w"),
        }
    widths = {sizes["resistors"][key]["w"] for key in CHAINS}
    if len(widths) != 1:
        raise RecordError(f"shaper.resistors: {', '.join(CHAINS)} share one row and must have one width, "
                          f"not {sorted(widths)}")

    for key in CAPACITORS:
        sizes["capacitors"][key] = {
            "w": grid_size(record, "shaper", "capacitors", key, "w"),
            "l": grid_size(record, "shaper", "capacitors", key, "l"),
        }
    return sizes


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

def head_pad(drawing, head):
    """Met1 to met2 pad across the top of a resistor head."""
    return drawing.via("met1", "met2", head.left, round(head.top - PAD, 4), head.right, head.top)


class Capacitor:
    """A MIM capacitor placed by its capm box, with the bottom plate and its landing stack."""

    def __init__(self, drawing, primitive, x, y, w, l):
        primitive.place(drawing.top, x, y)
        self.drawing = drawing
        self.capm = kdb.DBox(x, y, round(x + w, 4), round(y + l, 4))
        self.plate = self.capm.enlarged(MET3_GROW, MET3_GROW)

    def landing(self, where):
        """Met2 to met3 stack touching the bottom plate on its left or right side, level with its top."""
        top = round(self.plate.top, 4)
        if where == "right":
            x1 = round(self.plate.right, 4)
        else:
            x1 = round(self.plate.left - LANDING, 4)
        return self.drawing.via("met2", "met3", x1, round(top - LANDING, 4), round(x1 + LANDING, 4), top)

    def strap(self, stack):
        """Met4 from a stack across to the top plate, then along it to the nearest point inside."""
        half = PLATE_STRAP / 2
        x, y = center_x(stack), center_y(stack)
        inside_x = min(max(x, round(self.capm.left + half, 4)), round(self.capm.right - half, 4))
        inside_y = min(max(y, round(self.capm.bottom + half, 4)), round(self.capm.top - half, 4))
        self.drawing.wire("met4", [(x, y), (inside_x, y), (inside_x, inside_y)], PLATE_STRAP)


def turned(layout, name, device):
    """A device turned a quarter clockwise, so that a long gate runs upwards with the gate bar on the left."""
    cell = layout.create_cell(name)
    width, height = device.size
    pins = device.place(cell, 0.0, width, rotation=270)
    return Mosfet(cell, pins, (height, width))


def make_capacitors(layout, sizes):
    made = {}
    for key in CAPACITORS:
        entry = sizes["capacitors"][key]
        try:
            made[key] = mim_cap(layout, f"{CELL}_{key}", entry["w"], entry["l"])
        except ValueError as error:
            raise RecordError(f"shaper.capacitors.{key}: {error}") from None
    return made


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def draw(sizes):
    drawing = Drawing(CELL)
    layout, top = drawing.layout, drawing.top

    # devices
    devices = {}
    for key, kind, gate_side in DEVICES:
        entry = sizes["devices"][key]
        try:
            devices[key] = mosfet(layout, f"{CELL}_{key}", kind, entry["finger"], entry["l"], entry["fingers"],
                                  gate_side=gate_side)
        except ValueError as error:
            raise RecordError(f"shaper.devices.{key}: {error}") from None
    source_device = turned(layout, f"{CELL}_replica_source_turned", devices["replica_source"])

    # passives
    resistors = sizes["resistors"]
    try:
        series = xhigh_po(layout, f"{CELL}_rs", resistors["rs"]["segments"], resistors["rs"]["l"],
                          resistors["rs"]["w"])
    except ValueError as error:
        raise RecordError(f"shaper.resistors.rs: {error}") from None
    try:
        row = xhigh_po_row(layout, f"{CELL}_stages", [(key, resistors[key]["segments"], resistors[key]["l"])
                                                      for key in CHAINS], resistors[CHAINS[0]]["w"])
    except ValueError as error:
        raise RecordError(f"shaper.resistors.{error}") from None
    capacitors = make_capacitors(layout, sizes)

    # blocks
    def n_ring(name):
        return lambda width, height: tap_ring(layout, f"{CELL}_{name}", "n", width, height, fill_well=True)

    loads = Block([(key, devices[key], 0.0) for key in ("first_load", "second_load", "third_load")], n_ring("loads"))
    drivers = Block([(key, devices[key], 0.0) for key in DRIVERS],
                    lambda width, height: tap_ring(layout, f"{CELL}_drivers", "p", width, height))
    supply = Block([("replica_source", source_device, 0.0)], n_ring("source_well"))

    # loads on top, the drivers under their right end, the replica source to their left
    loads.place(drawing, 0.0, 0.0)
    drivers_left = round(loads.x + loads.inner_size[0] - drivers.inner_size[0] + drivers.outline.left, 4)
    drivers.place(drawing, drivers_left, round(-ROW_GAP - drivers.height, 4))
    supply.place(drawing, round(drivers.box.left - SOURCE_GAP - supply.width, 4),
                 round(loads.box.bottom - NWELL_MIN_SPACE - supply.height, 4))

    # ------------------------------------------------------------------
    # Passive row
    # ------------------------------------------------------------------

    row_top = round(drivers.box.bottom - PASSIVE_GAP, 4)

    # stage resistors under the second and third drivers, heads up
    second, third = drivers.boxes["second_in"], drivers.boxes["third_in"]
    span = row.cell.dbbox()
    poly_width = round(span.width() + 2 * span.left, 4)
    x0 = grid((second.left + third.right - poly_width) / 2)
    heads_top = round(row_top + span.bottom, 4)
    chain = row.place(top, x0, heads_top, mirror=True)

    # rs with its A1 head up under the pseudo-resistor's drain
    pseudo_drain = met1(drivers.pins["pseudo"], "d")
    rs_center = center_x(pseudo_drain)
    rs_box = series.cell.dbbox()
    reach = round(met1(series.pins, "b").left, 4)
    rs_x = round(rs_center - resistors["rs"]["w"] / 2 - reach, 4)
    rs_y = round(row_top - rs_box.top, 4)
    rs = series.place(top, rs_x, rs_y)
    rs_a, rs_b = met1(rs, "a"), met1(rs, "b")
    if gap(rs_box.moved(rs_x, rs_y), chain_extent(row, x0, heads_top)) < URPM_SPACE:
        raise RecordError("shaper.resistors.rs is too wide for the room left of the stage resistors")

    # ------------------------------------------------------------------
    # Stacks on the resistor heads
    # ------------------------------------------------------------------

    def head(key, terminal):
        return met1(chain, f"{key}.{terminal}")

    def junction(left, right):
        """Met1 joining two neighbouring heads at their top, with a stack in the middle."""
        y1 = round(heads_top - STACK, 4)
        box(top, "met1", left.right, y1, right.left, heads_top)
        return grid((left.right + right.left) / 2)

    a1_stack = drawing.stack("met1", "met4", center_x(rs_b), round(rs_b.top - STACK / 2, 4), STACK, STACK)
    s_stack = drawing.stack("met1", "met4", center_x(rs_a), round(rs_a.bottom + STACK / 2, 4), STACK, STACK)

    x_a2 = junction(head("rsecond_in", "b"), head("rsecond_fb", "a"))
    x_o2 = junction(head("rsecond_fb", "b"), head("rthird_in", "a"))
    x_a3 = junction(head("rthird_in", "b"), head("rthird_fb", "a"))
    y_heads = round(heads_top - STACK / 2, 4)
    a2_stack = drawing.stack("met1", "met4", x_a2, y_heads, STACK, STACK)
    a3_stack = drawing.stack("met1", "met4", x_a3, y_heads, STACK, STACK)
    o1_head = head_pad(drawing, head("rsecond_in", "a"))
    out_head = head_pad(drawing, head("rthird_fb", "b"))
    o2_pad = drawing.stack("met1", "met2", x_o2, y_heads, STACK, STACK)

    # ------------------------------------------------------------------
    # Capacitors
    # ------------------------------------------------------------------

    caps = sizes["capacitors"]

    # cfirst right of rs, its plate top level with the heads
    entry = caps["cfirst"]
    x = round(a1_stack.right + CAP_CLEAR, 4)
    y = round(heads_top - MET3_GROW - entry["l"], 4)
    cfirst = Capacitor(drawing, capacitors["cfirst"], x, y, entry["w"], entry["l"])
    cfirst.strap(a1_stack)
    cfirst_landing = cfirst.landing("right")
    drawing.wire("met2", [(center_x(cfirst_landing), center_y(cfirst_landing)),
                          (center_x(o1_head), center_y(cfirst_landing)), (center_x(o1_head), center_y(o1_head))])

    # cc left of rs, centred on the S stack
    entry = caps["cc"]
    x = round(s_stack.left - CAP_CLEAR - entry["w"], 4)
    y = grid(center_y(s_stack) - entry["l"] / 2)
    cc = Capacitor(drawing, capacitors["cc"], x, y, entry["w"], entry["l"])
    cc.strap(s_stack)
    in_landing = cc.landing("left")

    # csecond and cthird under the stacks of their stage, landing toward the stage output
    stage_caps = {}
    for key, stack, output in (("csecond", a2_stack, x_o2), ("cthird", a3_stack, center_x(out_head))):
        entry = caps[key]
        x = grid(center_x(stack) - entry["w"] / 2)
        y = round(stack.bottom - CAP_CLEAR - entry["l"], 4)
        cap = Capacitor(drawing, capacitors[key], x, y, entry["w"], entry["l"])
        cap.strap(stack)
        landing = cap.landing("right")
        drawing.wire("met2", [(center_x(landing), center_y(landing)), (output, center_y(landing)),
                              (output, y_heads)])
        stage_caps[key] = (cap, landing)

    # bottom plates apart, landings included
    plates = {"cc": (cc, in_landing), "cfirst": (cfirst, cfirst_landing),
              **{key: (cap, landing) for key, (cap, landing) in stage_caps.items()}}
    names = list(plates)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            near = min(gap(a, b) for a in (plates[first][0].plate, plates[first][1])
                       for b in (plates[second][0].plate, plates[second][1]))
            if near < PLATE_SPACE:
                raise RecordError(f"shaper.capacitors: {first} and {second} come {near:.2f} um apart, "
                                  f"under the {PLATE_SPACE} um between bottom plates")

    # ------------------------------------------------------------------
    # Supplies
    # ------------------------------------------------------------------

    # VDDA: load sources to their ring
    join_buses(drawing, [met1(loads.pins[key], "s") for key in ("first_load", "second_load", "third_load")])
    tie_to_ring(drawing, loads, "first_load", ("left",))
    tie_to_ring(drawing, loads, "third_load", ("right",))

    # VDDA: the replica source up into its ring's top band, the ring strapped to the loads' ring
    source = met1(supply.pins["replica_source"], "s")
    band = side(supply.ring_pins, "ring", "top")
    box(drawing.top, "met1", source.left, source.top, source.right, band.bottom)
    strap(drawing, band, side(loads.ring_pins, "ring", "bottom"), True)

    # GNDA: driver sources joined, then down between the second stage's resistors to a bus going left
    join_buses(drawing, [met1(drivers.pins[key], "s") for key in ("first_in", "second_in", "third_in")])
    x_gnda = grid((head("rsecond_in", "a").right + head("rsecond_in", "b").left) / 2)
    source = drawing.pad(met1(drivers.pins["second_in"], "s"), x_gnda)

    # ------------------------------------------------------------------
    # Signals
    # ------------------------------------------------------------------

    def pads(lower, upper, at):
        """Pads on two buses at one x where they overlap, joined by met2."""
        if max(lower.left, upper.left) + PAD > min(lower.right, upper.right):
            raise RecordError(f"the drains at x {lower.left:g} to {lower.right:g} um and {upper.left:g} to "
                              f"{upper.right:g} um no longer overlap, so a driver cannot reach its load")
        x = min(max(at, lower.left + PAD / 2, upper.left + PAD / 2), lower.right - PAD / 2, upper.right - PAD / 2)
        low, high = drawing.pad(lower, x), drawing.pad(upper, x)
        drawing.wire("met2", [(center_x(low), center_y(low)), (center_x(high), center_y(high))])
        return low, high

    # O1: first driver to first load, down to rsecond_in and cfirst, left to the pseudo-resistor's source
    drain = met1(drivers.pins["first_in"], "d")
    low, _ = pads(drain, met1(loads.pins["first_load"], "d"), drain.right - PAD / 2)
    drawing.wire("met2", [(center_x(low), center_y(low)), (center_x(o1_head), center_y(low)),
                          (center_x(o1_head), center_y(o1_head))])
    sources = join(drawing, met1(drivers.pins["replica"], "s"), met1(drivers.pins["pseudo"], "s"))
    start = drawing.pad(sources, sources.right - PAD / 2)
    end = drawing.pad(drain, drain.left + PAD / 2)
    drawing.wire("met2", [(center_x(start), center_y(start)), (center_x(start), center_y(end)),
                          (center_x(end), center_y(end))])

    # O2: second driver to second load, down to the junction of rsecond_fb and rthird_in
    drain = met1(drivers.pins["second_in"], "d")
    low, _ = pads(drain, met1(loads.pins["second_load"], "d"), drain.right - PAD / 2)
    drawing.wire("met2", [(center_x(low), center_y(low)), (x_o2, center_y(low)), (x_o2, center_y(o2_pad))])

    # OUT: third driver to third load, down to rthird_fb and out on the right
    drain = met1(drivers.pins["third_in"], "d")
    low, _ = pads(drain, met1(loads.pins["third_load"], "d"), drain.right - PAD / 2)
    drawing.wire("met2", [(center_x(low), center_y(low)), (center_x(out_head), center_y(low)),
                          (center_x(out_head), center_y(out_head))])

    # A1: the pseudo-resistor's drain joins the first driver's gate bar in met1 and drops to the head of rs
    gate = met1(drivers.pins["first_in"], "g")
    lower, upper = max(pseudo_drain.bottom, gate.bottom), min(pseudo_drain.top, gate.top)
    if upper - lower < WIDTH["met1"] - 1e-9:
        raise RecordError("the pseudo-resistor's drain and the first driver's gate bar no longer face each other")
    box(top, "met1", pseudo_drain.right, lower, gate.left, upper)
    pad = drawing.pad(pseudo_drain, center_x(a1_stack))
    drawing.wire("met2", [(center_x(pad), center_y(pad)), (center_x(pad), center_y(a1_stack))])

    # GPR: replica diode, both gates and the replica source's drain
    join(drawing, met1(drivers.pins["replica"], "g"), met1(drivers.pins["pseudo"], "g"))
    drain, gate = met1(drivers.pins["replica"], "d"), met1(drivers.pins["replica"], "g")
    x_gpr = grid(max(drain.left, gate.left) + PAD / 2)
    low = drawing.pad(drain, x_gpr)
    high = drawing.gate_pad(gate, x_gpr, "top")
    drawing.wire("met2", [(x_gpr, center_y(low)), (x_gpr, center_y(high))])
    bus = met1(supply.pins["replica_source"], "d")
    if not bus.bottom + PAD / 2 <= center_y(low) <= bus.top - PAD / 2:
        raise RecordError("the replica source's drain no longer reaches the level of the replica's drain")
    pad = drawing.via("met1", "met2", bus.left, round(center_y(low) - PAD / 2, 4), bus.right,
                      round(center_y(low) + PAD / 2, 4))
    drawing.wire("met2", [(center_x(pad), center_y(low)), (x_gpr, center_y(low))])

    # VB_PR on the replica source's gate bar, grown away from its source bus
    gate = met1(supply.pins["replica_source"], "g")
    y = center_y(gate)
    vb_pr = drawing.via("met1", "met2", round(gate.left - GATE_REACH, 4), round(y - PAD / 2, 4), gate.right,
                        round(y + PAD / 2, 4))

    # A2 and A3: gates straight down to their stacks
    for key, stack in (("second_in", a2_stack), ("third_in", a3_stack)):
        gate = met1(drivers.pins[key], "g")
        pad = drawing.gate_pad(gate, center_x(stack), "bottom")
        drawing.wire("met2", [(center_x(pad), center_y(pad)), (center_x(pad), center_y(stack)),
                              (center_x(stack), center_y(stack))])

    # VB_SH: the load gates joined along the top
    gates = [drawing.gate_pad(met1(loads.pins[key], "g"), met1(loads.pins[key], "g").center().x, "top")
             for key in ("first_load", "second_load", "third_load")]
    level = max(center_y(pad) for pad in gates)
    for left, right in zip(gates, gates[1:]):
        drawing.wire("met2", [(center_x(left), center_y(left)), (center_x(left), level),
                              (center_x(right), level), (center_x(right), center_y(right))])

    # ------------------------------------------------------------------
    # Substrate ring and pins
    # ------------------------------------------------------------------

    inner = kdb.DBox()
    for part in (loads.box, drivers.box, supply.box, chain_extent(row, x0, heads_top), rs_box.moved(rs_x, rs_y),
                 cc.plate, cfirst.plate, in_landing, *(cap.plate for cap, _ in stage_caps.values())):
        inner += part
    bus_y = round(s_stack.bottom - BUS_GAP - PAD / 2, 4)
    inner += kdb.DBox(inner.left, round(bus_y - PAD / 2, 4), inner.left, round(bus_y + PAD / 2, 4))
    inner = inner.enlarged(SUB_CLEAR, SUB_CLEAR)
    ring = tap_ring(layout, f"{CELL}_substrate", "p", round(inner.width(), 4), round(inner.height(), 4))
    substrate = ring.place(top, round(inner.left, 4), round(inner.bottom, 4))
    left_band, right_band = side(substrate, "ring", "left"), side(substrate, "ring", "right")
    strap(drawing, side(drivers.ring_pins, "ring", "right"), right_band, False)

    # GNDA bus out to the left edge
    drawing.wire("met2", [(center_x(source), center_y(source)), (x_gnda, bus_y)])
    drawing.wire("met2", [(x_gnda, bus_y), (round(left_band.left + PAD / 2, 4), bus_y)], PAD)
    gnda = kdb.DBox(left_band.left, round(bus_y - PAD / 2, 4), round(left_band.right + PAD, 4),
                    round(bus_y + PAD / 2, 4))

    # IN from the left edge to cc, OUT from rthird_fb to the right edge
    drawing.wire("met2", [(round(left_band.left + 0.15, 4), center_y(in_landing)),
                          (center_x(in_landing), center_y(in_landing))])
    pin_in = kdb.DBox(left_band.left, round(center_y(in_landing) - 0.15, 4), left_band.right,
                      round(center_y(in_landing) + 0.15, 4))
    drawing.wire("met2", [(center_x(out_head), center_y(out_head)), (round(right_band.right - 0.15, 4),
                                                                       center_y(out_head))])
    pin_out = kdb.DBox(right_band.left, round(center_y(out_head) - 0.15, 4), right_band.right,
                       round(center_y(out_head) + 0.15, 4))

    drawing.port("met2", "IN", pin_in)
    drawing.port("met2", "OUT", pin_out)
    drawing.port("met2", "VB_SH", gates[0])
    drawing.port("met2", "VB_PR", vb_pr)
    drawing.port("met1", "VDDA", side(loads.ring_pins, "ring", "left"))
    drawing.port("met2", "GNDA", gnda)
    drawing.port("met1", "VSS", left_band)
    drawing.parts.update(loads=loads, drivers=drivers, supply=supply, substrate=substrate)
    return drawing


def join(drawing, first, second):
    """Two level bars joined in met1 across the gap between them, returned as one box."""
    join_buses(drawing, [first, second])
    return first + second


def gap(first, second):
    """Shortest distance between two boxes, zero where they touch or overlap."""
    dx = max(first.left - second.right, second.left - first.right, 0.0)
    dy = max(first.bottom - second.top, second.bottom - first.top, 0.0)
    return round((dx * dx + dy * dy) ** 0.5, 4)


def chain_extent(row, x0, heads_top):
    """The stage resistors' row as placed, mirrored about its heads."""
    span = row.cell.dbbox()
    return kdb.DBox(round(x0 + span.left, 4), round(heads_top - span.top, 4), round(x0 + span.right, 4),
                    round(heads_top - span.bottom, 4))


if __name__ == "__main__":
    sys.exit(generator_main(CELL, "Draw the CR-RC2 shaper from the sizing record.", shaper_sizes, draw))

#!/usr/bin/env python3
# ============================================================================
# disc.py  discriminator layout from the sizing record
# ============================================================================

import sys
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from klover_sizer.layout.drawing import (GATE_REACH, MARGIN, PAD, WIRE, Block, Drawing,  # noqa: E402
                                         center_x, center_y, generator_main, grid, grid_size, join_buses, met1,
                                         mosfet_size, side, strap, tie_to_ring)
from klover_sizer.layout.geometry import box, label  # noqa: E402
from klover_sizer.layout.mim import MET3_GROW, mim_cap  # noqa: E402
from klover_sizer.layout.mosfet import mosfet  # noqa: E402
from klover_sizer.layout.pocket import NWELL_GAP, dnw_pocket  # noqa: E402
from klover_sizer.layout.taps import tap_ring  # noqa: E402
from klover_sizer.record import RecordError  # noqa: E402

CELL = "disc"

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# record name, kind, gate side
DEVICES = [
    ("in",    "n", "bottom"),
    ("load",  "p", "top"),
    ("tail",  "n", "bottom"),
    ("gain",  "p", "top"),
    ("sink",  "n", "bottom"),
    ("pr",    "n", "top"),
    ("rep",   "n", "top"),
    ("prs",   "p", "top"),
    ("rstn",  "n", "bottom"),
    ("rinvn", "n", "bottom"),
    ("outn",  "n", "bottom"),
    ("rstp",  "p", "top"),
    ("rinvp", "p", "top"),
    ("outp",  "p", "top"),
]

# common-centroid rows, each device split in two halves: A B B A
PAIRS = {"in": ("m1", "m2"), "load": ("m3", "m4")}

# logic columns, NMOS over PMOS
COLUMNS = [("rstn", "rstp"), ("rinvn", "rinvp"), ("outn", "outp")]

# ----------------------------------------------------------------------------
# Floorplan rules (um)
# ----------------------------------------------------------------------------

ROW_GAP     = 0.30   # p+ ring implant to the next ring's nwell
LOGIC_GAP   = 0.40   # between the amplifier's and the logic's p+ rings, psdm.1
COLUMN_GAP  = 1.40   # between logic columns, room for the RSTB stack
SUB_CLEAR   = 0.51   # substrate ring to everything inside it, psdm.1 to the p+ rings
STACK       = 0.80   # met1 to met3 or met4 stack on a bar, wide enough for the met3 area
BUS_GROW    = 0.05   # stack grown past a 0.3 um bus to hold via2 and via3
CHANNEL     = 0.60   # D1 and O1 crossing to the VBL wire above Cc
SIDE_LANE   = 0.35   # lowest blocks' outline to the VBL wire left of them
PLATE_GAP   = 0.45   # VBL wire centre to the bottom plate
PLATE_STRAP = 0.35   # met4 from a stack to the top plate
DIN_WIDTH   = 0.30   # met4 DIN line
LANDING     = 0.50   # met2 to met3 stack beside the bottom plate
OUT_CLEAR   = 1.00   # OUT column to the O2 met3 coming down from the sink


# ----------------------------------------------------------------------------
# Sizing record
# ----------------------------------------------------------------------------

def disc_sizes(record):
    """Device and capacitor sizes from the sizing record, checked before any drawing."""
    sizes = {"devices": {}}
    for key, kind, _ in DEVICES:
        sizes["devices"][key] = mosfet_size(record, f"disc.devices.{key}", kind, key)
    for key in PAIRS:
        fingers = sizes["devices"][key]["fingers"]
        if fingers % 2:
            raise RecordError(f"disc.devices.{key}.fingers is {fingers}; the common-centroid row needs an even "
                              "count, half of each device on either side")
    sizes["cc"] = {
        "w": grid_size(record, "disc", "capacitors", "cc", "w"),
        "l": grid_size(record, "disc", "capacitors", "cc", "l"),
    }
    return sizes


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

class HangingBlock(Block):
    """A block whose devices hang from the top of the inner area, so that a gate-top row keeps its gates level."""

    def device_y(self, device):
        return round(self.inner.top - MARGIN - device.size[1], 4)


def centroid_row(name, unit, dummy):
    """Dummy, A, B, B, A, dummy, keyed by the schematic names of the two devices."""
    first, second = PAIRS[name]
    return [(f"{name}_dummy_left", dummy, 0.0), (f"{first}_left", unit, 0.0), (f"{second}_left", unit, 0.0),
            (f"{second}_right", unit, 0.0), (f"{first}_right", unit, 0.0), (f"{name}_dummy_right", dummy, 0.0)]


def row_offset(devices, key):
    """Distance from a block's inner edge to the left side of one of its devices."""
    x = MARGIN
    for name, device, gap in devices:
        x += gap
        if name == key:
            return round(x, 4)
        x += device.size[0]
    raise KeyError(key)


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

def bar(pins, key, terminal):
    return met1(pins[key], terminal)


def join(drawing, first, second):
    """Two level bars joined in met1 across the gap between them, returned as one box."""
    join_buses(drawing, [first, second])
    return first + second


def common_x(bars, want, what):
    """The x nearest want where a pad fits on every one of the bars."""
    low = max(shape.left for shape in bars) + PAD / 2
    high = min(shape.right for shape in bars) - PAD / 2
    if low > high + 1e-9:
        raise RecordError(f"the {what} bars no longer overlap by a pad's width")
    return grid(min(max(want, low), high))


def bar_stack(drawing, shape, x, top, grow):
    """Stack from met1 up to top, centred on a bar at x and grown past it by grow, upwards when positive."""
    x1 = grid(x - STACK / 2)
    y1, y2 = shape.bottom, shape.top
    if grow > 0:
        y2 = round(y2 + grow, 4)
    else:
        y1 = round(y1 + grow, 4)
    return drawing.via("met1", top, x1, y1, round(x1 + STACK, 4), y2)


def sheet(drawing, pins, key):
    """A dummy's gate, source and drain shorted under one met1 sheet."""
    shapes = [bar(pins, key, terminal) for terminal in ("g", "s", "d")]
    left = min(shape.left for shape in shapes)
    right = max(shape.right for shape in shapes)
    bottom = min(shape.bottom for shape in shapes)
    top = max(shape.top for shape in shapes)
    return box(drawing.top, "met1", left, bottom, right, top)


def tie_down(drawing, block, shape):
    """Met1 from a shape straight down to its block's lower ring side."""
    name = "ring" if "ring" in block.ring_pins else "body"
    band = side(block.ring_pins, name, "bottom")
    box(drawing.top, "met1", shape.left, band.top, shape.right, shape.bottom)


def plate_strap(drawing, capm, x, y):
    """Met4 from a point across to the top plate, then along it to the nearest point inside."""
    half = PLATE_STRAP / 2
    inside_x = min(max(x, round(capm.left + half, 4)), round(capm.right - half, 4))
    inside_y = min(max(y, round(capm.bottom + half, 4)), round(capm.top - half, 4))
    drawing.wire("met4", [(x, y), (inside_x, y), (inside_x, inside_y)], PLATE_STRAP)


def vertical(drawing, metal, x, first, second):
    drawing.wire(metal, [(x, center_y(first)), (x, center_y(second))])


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def make_devices(layout, sizes):
    devices = {}
    for key, kind, gate_side in DEVICES:
        entry = sizes["devices"][key]
        try:
            if key in PAIRS:
                devices[key] = mosfet(layout, f"{CELL}_{key}", kind, entry["finger"], entry["l"],
                                      entry["fingers"] // 2, gate_side=gate_side)
                devices[f"{key}_dummy"] = mosfet(layout, f"{CELL}_{key}_dummy", kind, entry["finger"], entry["l"],
                                                 1, gate_side=gate_side)
            else:
                devices[key] = mosfet(layout, f"{CELL}_{key}", kind, entry["finger"], entry["l"], entry["fingers"],
                                      gate_side=gate_side)
        except ValueError as error:
            raise RecordError(f"disc.devices.{key}: {error}") from None
    return devices


def draw(sizes):
    drawing = Drawing(CELL)
    layout, top = drawing.layout, drawing.top
    devices = make_devices(layout, sizes)

    def n_ring(name):
        return lambda width, height: tap_ring(layout, f"{CELL}_{name}", "n", width, height, fill_well=True)

    def p_ring(name):
        return lambda width, height: tap_ring(layout, f"{CELL}_{name}", "p", width, height)

    # ------------------------------------------------------------------
    # Analog rows
    # ------------------------------------------------------------------

    load_row = ([("prs", devices["prs"], 0.0)] + centroid_row("load", devices["load"], devices["load_dummy"])
                + [("gain", devices["gain"], 0.0)])
    amp_row = (centroid_row("in", devices["in"], devices["in_dummy"])
               + [("tail", devices["tail"], 0.0), ("sink", devices["sink"], 0.0)])
    loads = Block(load_row, n_ring("loads"))
    amp = Block(amp_row, p_ring("amp"))

    # the pair's middle under the load's middle, so that O1 runs straight
    loads.place(drawing, 0.0, 0.0)
    middle = loads.boxes["m4_left"].right
    amp_x = round(middle - row_offset(amp_row, "m2_right"), 4)
    amp.place(drawing, round(amp_x + amp.outline.left, 4), round(loads.box.bottom - ROW_GAP - amp.height, 4))

    # ------------------------------------------------------------------
    # Pseudo-resistor pocket
    # ------------------------------------------------------------------

    pocket = HangingBlock([("rep", devices["rep"], 0.0), ("pr", devices["pr"], 0.0)],
                          lambda width, height: dnw_pocket(layout, f"{CELL}_pocket", width, height))
    pocket.place(drawing, round(loads.box.left - NWELL_GAP - pocket.width, 4), loads.box.bottom)

    # ------------------------------------------------------------------
    # Logic rows
    # ------------------------------------------------------------------

    sink_drain = bar(amp.pins, "sink", "d")
    x_o2 = grid(sink_drain.right - PAD / 2)
    widths = [max(devices[n].size[0], devices[p].size[0]) for n, p in COLUMNS]
    starts = [0.0, round(widths[0] + COLUMN_GAP, 4)]
    out_start = grid(x_o2 - OUT_CLEAR - widths[2] / 2 - amp_x - MARGIN)
    starts.append(max(out_start, round(starts[1] + widths[1] + COLUMN_GAP, 4)))

    def column_row(index):
        row, end = [], 0.0
        for (start, column) in zip(starts, COLUMNS):
            key = column[index]
            row.append((key, devices[key], round(start - end, 4)))
            end = round(start + devices[key].size[0], 4)
        return row

    logic = Block(column_row(0), p_ring("logic"))
    digital = HangingBlock(column_row(1), n_ring("digital"))
    logic.place(drawing, round(amp_x + logic.outline.left, 4), round(amp.box.bottom - LOGIC_GAP - logic.height, 4))
    digital.place(drawing, round(amp_x + digital.outline.left, 4),
                  round(logic.box.bottom - ROW_GAP - digital.height, 4))

    # ------------------------------------------------------------------
    # Coupling capacitor
    # ------------------------------------------------------------------

    cc = sizes["cc"]
    try:
        capacitor = mim_cap(layout, f"{CELL}_cc", cc["w"], cc["l"])
    except ValueError as error:
        raise RecordError(f"disc.capacitors.cc: {error}") from None
    # Cc tucked under the VBL lanes, which run left of the lower blocks and below the D1 crossing
    lowest = min(amp.box.left, logic.box.left, digital.box.left)
    x_vbl = grid(lowest - SIDE_LANE)
    y_gap = grid((amp.box.top + loads.box.bottom) / 2)
    y_channel = grid(y_gap - CHANNEL)
    capm_right = round(x_vbl - PLATE_GAP - MET3_GROW, 4)
    capm_top = round(y_channel - PLATE_GAP - MET3_GROW, 4)
    capm = kdb.DBox(round(capm_right - cc["w"], 4), round(capm_top - cc["l"], 4), capm_right, capm_top)
    capacitor.place(top, capm.left, capm.bottom)
    plate = capm.enlarged(MET3_GROW, MET3_GROW)
    landing = drawing.via("met2", "met3", round(plate.left - LANDING, 4), plate.bottom, plate.left,
                          round(plate.bottom + LANDING, 4))

    # ------------------------------------------------------------------
    # Loads
    # ------------------------------------------------------------------

    first, second = PAIRS["load"]
    units = [f"{first}_left", f"{second}_left", f"{second}_right", f"{first}_right"]
    join_buses(drawing, [bar(loads.pins, key, "s") for key in ["load_dummy_left"] + units + ["load_dummy_right"]])
    join_buses(drawing, [bar(loads.pins, key, "g") for key in units])
    for key in ("load_dummy_left", "load_dummy_right"):
        tie_down(drawing, loads, sheet(drawing, loads.pins, key))
    tie_to_ring(drawing, loads, "prs", ("left",))
    tie_to_ring(drawing, loads, "gain", ("right",))

    # D1: each M3 half ties its drain to the common gate
    load_d1 = []
    for key in (f"{first}_left", f"{first}_right"):
        drain, gate = bar(loads.pins, key, "d"), bar(loads.pins, key, "g")
        x = common_x([drain, gate], center_x(loads.boxes[key]), "M3 drain and gate")
        low = drawing.pad(drain, x)
        high = drawing.gate_pad(gate, x, "top")
        vertical(drawing, "met2", x, low, high)
        load_d1.append(low)

    # O1: the M4 halves' drains meet in the middle
    load_o1 = drawing.pad(join(drawing, bar(loads.pins, units[1], "d"), bar(loads.pins, units[2], "d")), middle)

    # VB_PR on the replica source's gate
    gate = bar(loads.pins, "prs", "g")
    vb_pr = drawing.gate_pad(gate, center_x(gate), "top")

    # ------------------------------------------------------------------
    # Amplifier
    # ------------------------------------------------------------------

    first, second = PAIRS["in"]
    units = [f"{first}_left", f"{second}_left", f"{second}_right", f"{first}_right"]
    join_buses(drawing, [bar(amp.pins, key, "s") for key in units])
    for key in ("in_dummy_left", "in_dummy_right"):
        tie_down(drawing, amp, sheet(drawing, amp.pins, key))

    # DIN stacks on the M1 gates, VTH on the M2 gates
    din_stacks = []
    for key in (f"{first}_left", f"{first}_right"):
        gate = bar(amp.pins, key, "g")
        din_stacks.append(bar_stack(drawing, gate, center_x(amp.boxes[key]), "met4", -GATE_REACH))
    vth = drawing.gate_pad(join(drawing, bar(amp.pins, units[1], "g"), bar(amp.pins, units[2], "g")), middle,
                           "bottom")

    # D1 and O1 drains
    pair_d1 = [drawing.pad(bar(amp.pins, key, "d"), center_x(amp.boxes[key]))
               for key in (f"{first}_left", f"{first}_right")]
    pair_o1 = drawing.pad(join(drawing, bar(amp.pins, units[1], "d"), bar(amp.pins, units[2], "d")), middle)

    # TAIL from the pair's sources over the right dummy to the tail's drain
    source = bar(amp.pins, f"{first}_right", "s")
    start = drawing.pad(source, round(source.right - PAD / 2, 4))
    drain = bar(amp.pins, "tail", "d")
    x = grid(drain.left + PAD / 2)
    end = drawing.pad(drain, x)
    drawing.wire("met2", [(center_x(start), center_y(start)), (x, center_y(start)), (x, center_y(end))])

    # VB_DISC on the sink's gate, GNDA where the tail and sink sources meet
    gate = join(drawing, bar(amp.pins, "tail", "g"), bar(amp.pins, "sink", "g"))
    vb_disc = drawing.gate_pad(gate, center_x(amp.boxes["sink"]), "bottom")
    sources = join(drawing, bar(amp.pins, "tail", "s"), bar(amp.pins, "sink", "s"))
    gnda = drawing.pad(sources, amp.boxes["sink"].left)

    # ------------------------------------------------------------------
    # Between the loads and the amplifier
    # ------------------------------------------------------------------

    for low, high in zip(pair_d1, load_d1):
        drawing.wire("met2", [(center_x(low), center_y(low)), (center_x(low), y_gap), (center_x(high), y_gap),
                              (center_x(high), center_y(high))])
    label(top, "met2", "D1", center_x(pair_d1[0]), y_gap)
    vertical(drawing, "met2", middle, pair_o1, load_o1)
    label(top, "met2", "O1", middle, center_y(load_o1))

    # O1 on to the second stage's gate over met3
    gate = bar(loads.pins, "gain", "g")
    x_gain = grid(gate.left + STACK / 2)
    gain_stack = bar_stack(drawing, gate, x_gain, "met3", GATE_REACH)
    drawing.stack("met2", "met3", middle, y_gap)
    drawing.wire("met3", [(middle, y_gap), (x_gain, y_gap), (x_gain, center_y(gain_stack))])

    # O2 from the sink's drain up to the second stage's drain
    sink_pad = drawing.pad(sink_drain, x_o2)
    gain_drain = bar(loads.pins, "gain", "d")
    x = min(max(x_o2, grid(gain_drain.left + PAD / 2)), grid(gain_drain.right - PAD / 2))
    gain_pad = drawing.pad(gain_drain, x)
    drawing.wire("met2", [(x_o2, center_y(sink_pad)), (x_o2, y_gap), (x, y_gap), (x, center_y(gain_pad))])
    label(top, "met2", "O2", x_o2, y_gap)

    # ------------------------------------------------------------------
    # Logic
    # ------------------------------------------------------------------

    y_logic = grid((logic.box.bottom + digital.box.top) / 2)

    # VSS and VDDD sources of the inverters
    for block, keys in ((logic, ("rinvn", "outn")), (digital, ("rinvp", "outp"))):
        join(drawing, bar(block.pins, keys[0], "s"), bar(block.pins, keys[1], "s"))
        tie_to_ring(drawing, block, keys[1], ("right",))

    def terminals(n_key, p_key, terminal):
        return bar(logic.pins, n_key, terminal), bar(digital.pins, p_key, terminal)

    # RST on both inverter gates and the reset NMOS
    join(drawing, bar(logic.pins, "rstn", "g"), bar(logic.pins, "rinvn", "g"))
    n_gate, p_gate = terminals("rinvn", "rinvp", "g")
    x_inv = common_x([n_gate, p_gate, *terminals("rinvn", "rinvp", "d")], center_x(logic.boxes["rinvn"]),
                     "RST inverter")
    rst = drawing.gate_pad(n_gate, x_inv, "bottom")
    vertical(drawing, "met2", x_inv, rst, drawing.gate_pad(p_gate, x_inv, "top"))

    # RSTB from the inverter's drains to the reset PMOS gate, over met3
    n_drain, p_drain = terminals("rinvn", "rinvp", "d")
    n_stack = bar_stack(drawing, n_drain, x_inv, "met3", BUS_GROW)
    p_stack = bar_stack(drawing, p_drain, x_inv, "met3", -BUS_GROW)
    drawing.wire("met3", [(x_inv, center_y(n_stack)), (x_inv, center_y(p_stack))])
    gate = bar(digital.pins, "rstp", "g")
    x_rstb = grid((digital.boxes["rstp"].right + digital.boxes["rinvp"].left) / 2)
    box(top, "met1", gate.right, gate.bottom, round(x_rstb + STACK / 2, 4), gate.top)
    rstb = bar_stack(drawing, gate, x_rstb, "met3", GATE_REACH)
    drawing.wire("met3", [(x_rstb, center_y(rstb)), (x_inv, center_y(rstb))])

    # O2 down from the sink over met3, to both output inverter gates
    n_gate, p_gate = terminals("outn", "outp", "g")
    x_out = common_x([n_gate, p_gate, *terminals("outn", "outp", "d")], center_x(logic.boxes["outn"]),
                     "output inverter")
    vertical(drawing, "met2", x_out, drawing.gate_pad(n_gate, x_out, "bottom"),
             drawing.gate_pad(p_gate, x_out, "top"))
    drawing.via("met2", "met3", round(x_o2 - PAD / 2, 4), sink_pad.bottom, round(x_o2 + PAD / 2, 4),
                round(sink_pad.bottom + PAD, 4))
    drawing.wire("met3", [(x_o2, round(sink_pad.bottom + PAD / 2, 4)), (x_o2, y_logic)])
    drawing.stack("met2", "met3", x_o2, y_logic)
    drawing.wire("met2", [(x_o2, y_logic), (x_out, y_logic)])

    # OUT between the output inverter's drains, over met3
    n_drain, p_drain = terminals("outn", "outp", "d")
    n_stack = bar_stack(drawing, n_drain, x_out, "met3", BUS_GROW)
    p_stack = bar_stack(drawing, p_drain, x_out, "met3", -BUS_GROW)
    drawing.wire("met3", [(x_out, center_y(n_stack)), (x_out, center_y(p_stack))])
    out = kdb.DBox(round(x_out - WIRE / 2, 4), p_stack.top, round(x_out + WIRE / 2, 4), n_stack.bottom)

    # VBL on both reset sources
    n_source, p_source = terminals("rstn", "rstp", "s")
    x_reset = common_x([n_source, p_source], max(n_source.left, p_source.left), "reset switch source")
    vertical(drawing, "met2", x_reset, drawing.pad(n_source, x_reset), drawing.pad(p_source, x_reset))

    # DIN stacks on both reset drains
    n_drain, p_drain = terminals("rstn", "rstp", "d")
    x_din = common_x([n_drain, p_drain], center_x(logic.boxes["rstn"]), "reset switch drain")
    bar_stack(drawing, n_drain, x_din, "met4", BUS_GROW)
    reset_din = bar_stack(drawing, p_drain, x_din, "met4", -BUS_GROW)

    # ------------------------------------------------------------------
    # Pocket
    # ------------------------------------------------------------------

    tie_to_ring(drawing, pocket, "rep", ("left",))
    tie_to_ring(drawing, pocket, "pr", ("right",))
    join(drawing, bar(pocket.pins, "rep", "g"), bar(pocket.pins, "pr", "g"))

    # GPR: the replica's diode, the pseudo-resistor's gate and the replica source's drain
    drain, gate = bar(pocket.pins, "rep", "d"), bar(pocket.pins, "rep", "g")
    x = common_x([drain, gate], center_x(pocket.boxes["rep"]), "replica drain and gate")
    vertical(drawing, "met2", x, drawing.pad(drain, x), drawing.gate_pad(gate, x, "top"))
    gate = bar(pocket.pins, "pr", "g")
    x_gpr = grid(gate.right - PAD / 2)
    pr_gate = drawing.gate_pad(gate, x_gpr, "top")
    drain = bar(loads.pins, "prs", "d")
    prs_pad = drawing.pad(drain, grid(drain.left + PAD / 2))
    drawing.wire("met2", [(center_x(prs_pad), center_y(prs_pad)), (x_gpr, center_y(prs_pad)),
                          (x_gpr, center_y(pr_gate))])

    # DIN from the pseudo-resistor's drain to the top plate
    drain = bar(pocket.pins, "pr", "d")
    pr_din = bar_stack(drawing, drain, grid(drain.left + STACK / 2), "met4", -BUS_GROW)
    plate_strap(drawing, capm, center_x(pr_din), center_y(pr_din))

    # VBL out of the pocket's body ring, over Cc and down beside it to the reset switch
    band = side(pocket.ring_pins, "body", "bottom")
    exit_pad = drawing.ring_pad(band, grid(band.left + PAD))
    drawing.wire("met2", [(center_x(exit_pad), center_y(exit_pad)), (center_x(exit_pad), y_channel),
                          (x_vbl, y_channel), (x_vbl, y_logic), (x_reset, y_logic)])

    # ------------------------------------------------------------------
    # DIN
    # ------------------------------------------------------------------

    y_din = center_y(din_stacks[0])
    x_end = center_x(din_stacks[-1])
    plate_strap(drawing, capm, x_end, y_din)
    drawing.wire("met4", [(x_din, y_din), (x_din, center_y(reset_din))], DIN_WIDTH)
    label(top, "met4", "DIN", center_x(din_stacks[0]), y_din)

    # ------------------------------------------------------------------
    # Supplies, substrate ring and ports
    # ------------------------------------------------------------------

    strap(drawing, side(pocket.ring_pins, "well", "right"), side(loads.ring_pins, "ring", "left"), False)
    strap(drawing, side(amp.ring_pins, "ring", "bottom"), side(logic.ring_pins, "ring", "top"), True)

    inner = kdb.DBox()
    for part in (loads.box, amp.box, pocket.box, logic.box, digital.box, plate, landing):
        inner += part
    inner = inner.enlarged(SUB_CLEAR, SUB_CLEAR)
    ring = tap_ring(layout, f"{CELL}_substrate", "p", round(inner.width(), 4), round(inner.height(), 4))
    substrate = ring.place(top, round(inner.left, 4), round(inner.bottom, 4))
    strap(drawing, side(amp.ring_pins, "ring", "right"), side(substrate, "ring", "right"), False)

    drawing.port("met2", "IN", landing)
    drawing.port("met2", "VTH", vth)
    drawing.port("met1", "VBL", side(pocket.ring_pins, "body", "left"))
    drawing.port("met2", "RST", rst)
    drawing.port("met2", "VB_DISC", vb_disc)
    drawing.port("met2", "VB_PR", vb_pr)
    drawing.port("met3", "OUT", out)
    drawing.port("met1", "VDDA", side(loads.ring_pins, "ring", "left"))
    drawing.port("met2", "GNDA", gnda)
    drawing.port("met1", "VDDD", side(digital.ring_pins, "ring", "left"))
    drawing.port("met1", "VSS", side(substrate, "ring", "left"))

    drawing.parts.update(loads=loads, amp=amp, pocket=pocket, logic=logic, digital=digital, capm=capm,
                         substrate=substrate)
    return drawing


if __name__ == "__main__":
    sys.exit(generator_main(CELL, "Draw the discriminator from the sizing record.", disc_sizes, draw))

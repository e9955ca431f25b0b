# ============================================================================
# lookup.py  table reading, interpolation and device sizing
# ============================================================================

import itertools
import json
import math
import zipfile
import zlib
from pathlib import Path

import numpy

from . import cards, spice, tables
from .tables import TableError

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build/tables"
LIMITS = ROOT / "signoff/frontend.limits.toml"

# quantities interpolated in log scale, and on a log L axis; every other one in linear scale
LOGARITHMIC = ("id", "gm", "gmb", "gds", "sth", "sfl")

# fine VGS points per main-grid step for the inverse lookups
REFINE = 10


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

class Table:
    """One stored table, checked on reading."""

    def __init__(self, path, header, arrays):
        self.path = Path(path)
        self.header = header
        self.arrays = arrays
        self.device = header["name"]
        self.process = header["process"]
        self.temp = header["temperature"]
        self.finger = header["finger_width"]
        self.width = header["finger_width"] * header["table_fingers"]
        self.corner_shift = header["corner_shift"]
        self.sign = 1.0 if self.device.startswith("n") else -1.0
        axes = header["grid"]
        self.axes = {name: numpy.array(values, dtype=float) for name, values in axes.items()}

        # noise over gm (white) and gm squared (flicker) varies slowly with VGS, so the coarse
        # noise grid is interpolated as these ratios and scaled by gm from the fine grid
        gates = [int(numpy.argmin(numpy.abs(self.axes["vgs"] - value))) for value in self.axes["noise_vgs"]]
        drains = [int(numpy.argmin(numpy.abs(self.axes["vds"] - value))) for value in self.axes["noise_vds"]]
        gm = arrays["gm"][:, gates][:, :, drains, 0][..., None]
        self.noise_ratio = {"sth": numpy.log(arrays["sth"] / gm), "sfl": numpy.log(arrays["sfl"] / gm ** 2)}
        self.logarithms = {quantity: numpy.log(arrays[quantity]) for quantity in LOGARITHMIC}

        # the inverse lookups solve on a fine VGS axis, filled in by the same cubic as every lookup
        gates = self.axes["vgs"]
        self.fine_vgs = numpy.linspace(gates[0], gates[-1], REFINE * (len(gates) - 1) + 1)
        self.refine = numpy.zeros((len(gates), len(self.fine_vgs)))
        for index, weight in _taps(gates, self.fine_vgs, "vgs"):
            numpy.add.at(self.refine, (index, numpy.arange(len(self.fine_vgs))), weight)

    def __repr__(self):
        return f"Table({self.device}, {self.process}, {self.temp:g} C, {self.finger:g} um fingers)"

    def shift(self, w, l):
        """How much more |VGS| a device of whole width w (um) needs than the table's own device, at L = l.

        The kit moves the threshold by a delvto that depends on the whole width, so
        a device of another width carries the table's current at a VGS moved by the
        difference of the two delvto, upwards for the NMOS and downwards for the PMOS
        when delvto rises. None for w means the table's own device, which needs none.
        """
        if w is None:
            return 0.0
        w = numpy.asarray(w, dtype=float)
        bad = numpy.isnan(w) | (w <= 0)
        if bad.any():
            raise TableError(f"the whole width w must be positive, not {w[bad].flat[0]:g}")
        moved = cards.shift_of(self.corner_shift, w, l) - cards.shift_of(self.corner_shift, self.width, l)
        moved = self.sign * moved
        return float(moved) if numpy.ndim(moved) == 0 else moved


def read(path):
    """A table from its archive, refused with the file named when it is not whole and finite."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table (run klover-sizer tables)")
    try:
        with numpy.load(path, allow_pickle=False) as archive:
            names = set(archive.files)
            if "header" not in names:
                raise TableError(f"{path}: the table has no header")
            header = json.loads(str(archive["header"]))
            arrays = {}
            for quantity, shape in tables.shapes().items():
                if quantity not in names:
                    raise TableError(f"{path}: the table lacks {quantity}")
                arrays[quantity] = archive[quantity].astype(float)
    except TableError:
        raise
    except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile, zlib.error) as error:
        raise TableError(f"{path}: not a readable table ({type(error).__name__}: {error})") from None
    if not isinstance(header, dict) or header.get("grid") != tables.grid():
        raise TableError(f"{path}: the header names another grid than this klover-sizer's; rebuild the table")
    for key in ("name", "process", "temperature", "finger_width", "table_fingers"):
        if key not in header:
            raise TableError(f"{path}: the header has no {key}")
    _check_shift(path, header)
    for quantity, shape in tables.shapes().items():
        if arrays[quantity].shape != shape:
            raise TableError(f"{path}: {quantity} has shape {arrays[quantity].shape}, {shape} expected")
        if not numpy.isfinite(arrays[quantity]).all():
            raise TableError(f"{path}: {quantity} holds NaN or infinity")
        if quantity in LOGARITHMIC and (arrays[quantity] <= 0).any():
            raise TableError(f"{path}: {quantity} holds a value that is not positive")
    return Table(path, header, arrays)


def _check_shift(path, header):
    """Refuse a header whose corner shift is missing, or cannot be evaluated over the L grid."""
    shift = header.get("corner_shift")
    if shift is None:
        raise TableError(f"{path}: the header has no corner_shift, so devices of other widths cannot be "
                         f"looked up; rebuild the table (klover-sizer tables)")
    try:
        if not isinstance(shift, dict) or not isinstance(shift.get("expression"), str) \
                or not isinstance(shift.get("parameters"), dict):
            raise cards.CardError("it needs an expression and its parameters")
        for name, value in shift["parameters"].items():
            if not (isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)):
                raise cards.CardError(f"the parameter {name} is {value!r}, not a finite number")
        unknown = cards.names(shift["expression"]) - set(shift["parameters"]) - {"w", "l", "mult"}
        if unknown:
            raise cards.CardError(f"the expression names {', '.join(sorted(unknown))} without a value")
        lengths = numpy.array(header["grid"]["l"], dtype=float)
        width = float(header["finger_width"]) * float(header["table_fingers"])
        values = cards.shift_of(shift, numpy.array([width, 1.0, 100.0])[:, None], lengths[None, :])
        if numpy.shape(values) != (3, len(lengths)) or not numpy.isfinite(values).all():
            raise cards.CardError("it is not a finite number over the L grid")
    except (cards.CardError, TypeError, ValueError) as error:
        raise TableError(f"{path}: the header's corner_shift is garbled ({error}); rebuild the table "
                         f"(klover-sizer tables)") from None


def load(device, corner="tt", finger=3.0, folder=None, limits=None, process=None, temp=None):
    """The table of a device at a named corner of the limits file, or at a process and temperature."""
    if device not in tables.DEVICES:
        raise TableError(f"no device {device!r} (the tables hold {', '.join(tables.DEVICES)})")
    if (process is None) != (temp is None):
        raise TableError("give a process and a temperature together, or a corner")
    if process is None:
        found = [entry for entry in spice.corners(limits or LIMITS) if entry.name == corner]
        if not found:
            raise TableError(f"no corner {corner!r} in {limits or LIMITS}")
        process, temp = found[0].process, found[0].temp
    elif process not in tables.PROCESSES:
        raise TableError(f"no process {process!r} (the kit has {', '.join(tables.PROCESSES)})")
    elif not math.isfinite(temp):
        raise TableError(f"the temperature must be a finite number, not {temp!r}")
    request = tables.Request(device, process, float(temp), float(finger))
    path = tables.path_for(request, folder or TABLES)
    if not path.is_file():
        raise TableError(f"{path}: no such table of {device} at {process}, {float(temp):g} C with {float(finger):g} um "
                         f"fingers (run klover-sizer tables --process {process} --temp {float(temp):g})")
    return read(path)


# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------

def _locate(axis, values, name):
    """Lower grid index and weight of each value along one axis, refusing values off the grid."""
    values = numpy.asarray(values, dtype=float)
    if numpy.isnan(values).any():
        raise TableError(f"{name} holds NaN")
    low, high = axis[0], axis[-1]
    outside = (values < low - 1e-9) | (values > high + 1e-9)
    if outside.any():
        bad = values[outside].flat[0]
        hint = ""
        if bad < 0 and name.split()[0] in ("vgs", "vds", "vsb"):
            hint = "; voltages are magnitudes for the PMOS too (|VGS|, |VDS|, |VSB|)"
        raise TableError(f"{name} = {bad:g} is outside the grid ({low:g} to {high:g}){hint}")
    if len(axis) == 1:
        return numpy.zeros(values.shape, dtype=int), numpy.zeros(values.shape)
    index = numpy.clip(numpy.searchsorted(axis, values, side="right") - 1, 0, len(axis) - 2)
    weight = numpy.clip((values - axis[index]) / (axis[index + 1] - axis[index]), 0.0, 1.0)
    return index, weight


def _locate_length(axis, values, logarithmic):
    """As _locate on the L axis, taken in log scale for the currents, whose 1/L it follows better."""
    located = _locate(axis, values, "l")
    if not logarithmic:
        return located
    values = numpy.clip(numpy.asarray(values, dtype=float), axis[0], axis[-1])
    return _locate(numpy.log(axis), numpy.log(values), "l")


def _multilinear(array, located):
    """Interpolate an n-dimensional array at points given as (index, weight) per axis."""
    shape = numpy.broadcast_shapes(*(index.shape for index, _ in located))
    result = numpy.zeros(shape)
    dimensions = len(located)
    for corner in range(2 ** dimensions):
        weight = numpy.ones(shape)
        indices = []
        for axis, (index, share) in enumerate(located):
            upper = (corner >> axis) & 1
            size = array.shape[axis]
            indices.append(numpy.minimum(index + upper, size - 1))
            weight = weight * (share if upper else 1.0 - share)
        result = result + weight * array[tuple(indices)]
    return result


def _taps(axis, values, name, segments=None):
    """Four-point Lagrange taps of each value along one axis, as (index, weight) pairs.

    At the ends of the axis, and next to a bin edge where segments is given, the outer
    taps that would fall off or reach across are dropped, leaving three or two points.
    """
    values = numpy.asarray(values, dtype=float)
    index, _ = _locate(axis, values, name)
    if len(axis) == 1:
        return [(index, numpy.ones(values.shape))]
    low, high = index, index + 1
    left, right = numpy.maximum(low - 1, 0), numpy.minimum(high + 1, len(axis) - 1)
    used = [low >= 1, numpy.ones(values.shape, dtype=bool), numpy.ones(values.shape, dtype=bool),
            high + 1 < len(axis)]
    if segments is not None:
        inside = segments[low] == segments[high]
        used[0] = used[0] & inside & (segments[left] == segments[low])
        used[3] = used[3] & inside & (segments[right] == segments[high])
    stencil = [left, low, high, right]
    nodes = [axis[entry] for entry in stencil]
    taps = []
    for tap in range(4):
        weight = used[tap].astype(float)
        for other in range(4):
            if other == tap:
                continue
            gap = nodes[tap] - nodes[other]
            factor = (values - nodes[other]) / numpy.where(gap == 0, 1.0, gap)
            weight = weight * numpy.where(used[other], factor, 1.0)
        taps.append((stencil[tap], weight))
    return taps


def _taps_length(axis, values, logarithmic):
    """As _taps on the L axis, in log scale for the currents, and never across a bin edge of the kit.

    A bin edge is marked in the grid by two nodes tables.EDGE_GAP apart.
    """
    values = numpy.asarray(values, dtype=float)
    _locate(axis, values, "l")
    segments = numpy.concatenate([[0], numpy.cumsum(numpy.diff(axis) < 1.5 * tables.EDGE_GAP)])
    if logarithmic:
        values = numpy.clip(values, axis[0], axis[-1])
        return _taps(numpy.log(axis), numpy.log(values), "l", segments)
    return _taps(axis, values, "l", segments)


def _interpolate(array, taps):
    """Sum of weight times array over every combination of one tap per axis."""

    # an axis read at one point only is summed out of the whole array first, which is cheap
    for axis in reversed(range(len(taps))):
        if all(numpy.ndim(index) == 0 for index, _ in taps[axis]):
            array = sum(float(share) * numpy.take(array, int(index), axis=axis) for index, share in taps[axis])
            taps = taps[:axis] + taps[axis + 1:]
    if not taps:
        return array
    flat = array.ravel()
    strides = [math.prod(array.shape[axis + 1:]) for axis in range(array.ndim)]

    # depth first, so each partial weight and offset is formed once and only one path is held
    def walk(axis, offset, weight):
        if axis == len(taps):
            return weight * numpy.take(flat, offset)
        return sum(walk(axis + 1, offset + index * strides[axis], weight * share) for index, share in taps[axis])

    return walk(0, 0, 1.0)


def _base(table, quantity, l, vgs, vds, vsb, freq):
    array = table.arrays[quantity]
    if quantity in tables.NOISE:
        if freq is None:
            raise TableError(f"{quantity.upper()} needs freq")
        _locate(table.axes["frequency"], freq, "freq")
        _locate(table.axes["noise_vsb"], vsb, "vsb (noise grid)")
        located = [_locate_length(table.axes["l"], l, True), _locate(table.axes["noise_vgs"], vgs, "vgs (noise grid)"),
                   _locate(table.axes["noise_vds"], vds, "vds (noise grid)"),
                   _locate(numpy.log10(table.axes["frequency"]), numpy.log10(numpy.asarray(freq, dtype=float)),
                           "log10(freq)")]
        power = 1 if quantity == "sth" else 2
        gm = _base(table, "gm", l, vgs, vds, 0.0, None)
        return numpy.exp(_multilinear(table.noise_ratio[quantity], located)) * gm ** power

    taps = [_taps_length(table.axes["l"], l, quantity in LOGARITHMIC), _taps(table.axes["vgs"], vgs, "vgs"),
            _taps(table.axes["vds"], vds, "vds"), _taps(table.axes["vsb"], vsb, "vsb")]
    if quantity in LOGARITHMIC:
        return numpy.exp(_interpolate(table.logarithms[quantity], taps))
    return _interpolate(array, taps)


def _evaluate(table, quantity, l, vgs, vds, vsb, freq):
    name = quantity.lower()
    known = tables.QUANTITIES + tables.NOISE
    if name in known:
        return _base(table, name, l, vgs, vds, vsb, freq)
    if name == "ft":
        return _base(table, "gm", l, vgs, vds, vsb, freq) / (2 * math.pi * _base(table, "cgg", l, vgs, vds, vsb, freq))
    top, _, bottom = name.partition("_")
    if top in known and bottom == "w":
        return _base(table, top, l, vgs, vds, vsb, freq)
    if top in known and bottom in known:
        return _base(table, top, l, vgs, vds, vsb, freq) / _base(table, bottom, l, vgs, vds, vsb, freq)
    raise TableError(f"unknown quantity {quantity!r} (a stored one, FT, A_W or a ratio A_B of stored ones)")


def lookup(table, quantity, l, vgs=None, vds=None, vsb=0.0, gm_id=None, freq=None, w=None):
    """A quantity or ratio at a bias point, or at a gm/ID where gm_id is given in place of vgs.

    w is the device's whole width in um, whose corner shift (Table.shift) moves
    VGS; without it the table's own device is meant. Width-scaled quantities are
    per um of width. Arrays broadcast against each other.
    """
    if vds is None:
        raise TableError("lookup needs vds")
    if (vgs is None) == (gm_id is None):
        raise TableError("give either vgs or gm_id")
    shift = table.shift(w, l)
    if gm_id is not None:
        vgs = lookup_vgs(table, gm_id=gm_id, l=l, vds=vds, vsb=vsb, w=w)
    result = _evaluate(table, quantity, l, numpy.asarray(vgs, dtype=float) - shift, vds, vsb, freq)
    if quantity.lower() == "vth":
        result = result + shift
    return float(result) if numpy.ndim(result) == 0 else result


# ----------------------------------------------------------------------------
# Inverse lookups
# ----------------------------------------------------------------------------

def _along_vgs(table, quantity, l, vds, vsb):
    """A quantity over the fine VGS axis at each (l, vds, vsb) point, as an (N, fine VGS) array."""
    l, vds, vsb = (numpy.atleast_1d(numpy.asarray(value, dtype=float)) for value in numpy.broadcast_arrays(l, vds, vsb))
    taps = [_taps_length(table.axes["l"], l, quantity in LOGARITHMIC), _taps(table.axes["vds"], vds, "vds"),
            _taps(table.axes["vsb"], vsb, "vsb")]
    array = numpy.moveaxis(table.logarithms[quantity] if quantity in LOGARITHMIC else table.arrays[quantity], 1, -1)
    rows = numpy.zeros((len(l), array.shape[-1]))
    for combination in itertools.product(*taps):
        weight = math.prod(share for _, share in combination)
        rows = rows + weight[:, None] * array[tuple(index for index, _ in combination)]
    rows = rows @ table.refine
    return numpy.exp(rows) if quantity in LOGARITHMIC else rows


def choose_root(candidates):
    """The root that a sizing means where one gm/ID is met twice: the one of highest VGS.

    Below the peak of gm/ID the drain current is mostly leakage, so the lower root is no bias.
    NaN marks a segment without a root.
    """
    candidates = numpy.asarray(candidates, dtype=float)
    if numpy.isnan(candidates).all(axis=-1).any():
        raise TableError("no VGS gives that value")
    return numpy.nanmax(candidates, axis=-1)


def _roots(curve, target, gates):
    """VGS of every crossing of curve with target in each row, NaN where a segment has none."""
    left, right = curve[:, :-1], curve[:, 1:]
    target = target[:, None]
    crosses = (left - target) * (right - target) <= 0
    span = numpy.where(right == left, 1.0, right - left)
    share = numpy.clip((target - left) / span, 0.0, 1.0)
    roots = gates[:-1] + share * (gates[1:] - gates[:-1])
    return numpy.where(crosses, roots, numpy.nan)


def lookup_vgs(table, gm_id, l, vds, vsb=0.0, w=None):
    """The VGS at which the device has the given gm/ID, on the branch of falling gm/ID.

    w is the whole width in um (Table.shift); without it the table's own device is meant.
    """
    shift = table.shift(w, l)
    shape = numpy.broadcast_shapes(*(numpy.shape(value) for value in (gm_id, l, vds, vsb)))
    gm_id, l, vds, vsb = (numpy.broadcast_to(numpy.asarray(value, dtype=float), shape).ravel()
                          for value in (gm_id, l, vds, vsb))
    result = numpy.empty(gm_id.shape)
    for start in range(0, len(gm_id), 5000):
        part = slice(start, start + 5000)
        curve = _along_vgs(table, "gm", l[part], vds[part], vsb[part]) / \
            _along_vgs(table, "id", l[part], vds[part], vsb[part])
        wanted = gm_id[part]
        if (wanted <= 0).any() or numpy.isnan(wanted).any():
            raise TableError(f"gm/ID must be positive, not {wanted[(wanted <= 0) | numpy.isnan(wanted)][0]:g}")
        peak = curve.max(axis=1)
        low = curve[:, -1]
        high_bad = wanted > peak
        if high_bad.any():
            index = int(numpy.argmax(high_bad))
            raise TableError(f"gm/ID {wanted[index]:g} is above the largest, {peak[index]:.3g} S/A, "
                             f"at l = {l[part][index]:g}, vds = {vds[part][index]:g}, vsb = {vsb[part][index]:g}")
        low_bad = wanted < low
        if low_bad.any():
            index = int(numpy.argmax(low_bad))
            raise TableError(f"gm/ID {wanted[index]:g} is below the smallest, {low[index]:.3g} S/A at vgs = 1.8, "
                             f"at l = {l[part][index]:g}")
        result[part] = choose_root(_roots(numpy.log(curve), numpy.log(wanted), table.fine_vgs))
    result = result.reshape(shape) + shift
    return float(result) if numpy.ndim(result) == 0 else result


def vgs_for_density(table, id_w, l, vds, vsb=0.0, w=None):
    """The VGS at which the device carries id_w per um of width.

    w is the whole width in um (Table.shift); without it the table's own device is meant.
    """
    shift = table.shift(w, l)
    l, vds, vsb, id_w = (numpy.atleast_1d(numpy.asarray(value, dtype=float)) for value in
                         numpy.broadcast_arrays(l, vds, vsb, id_w))
    curve = numpy.log(_along_vgs(table, "id", l, vds, vsb))
    target = numpy.log(id_w)
    if (target > curve.max(axis=1)).any() or (target < curve.min(axis=1)).any():
        raise TableError(f"a current density of {float(id_w.flat[0]):g} A/um lies outside the table's VGS range")
    result = choose_root(_roots(curve, target, table.fine_vgs)) + shift
    return float(result[0]) if result.size == 1 else result


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

def _lengths_reaching(table, gm_id, id_w, vds, vsb, tolerance):
    """Lengths of the grid's span at which a current density gives gm_id within tolerance."""
    span = numpy.geomspace(table.axes["l"][0], table.axes["l"][-1], 120)
    found = []
    for length in span:
        try:
            vgs = vgs_for_density(table, id_w, length, vds, vsb)
        except TableError:
            continue
        reached = lookup(table, "GM_ID", l=length, vgs=vgs, vds=vds, vsb=vsb)
        if abs(reached / gm_id - 1) <= tolerance:
            found.append(float(length))
    return found


def fingers_for(table, gm_id, l, id, vds, vsb=0.0, w=None):
    """The finger count, not rounded, that carries id at gm_id, for a device of whole width w (um).

    Without w the table's own device is meant.
    """
    vgs = lookup_vgs(table, gm_id=gm_id, l=l, vds=vds, vsb=vsb, w=w)
    return id / lookup(table, "ID", l=l, vgs=vgs, vds=vds, vsb=vsb, w=w) / table.finger


def whole_fingers(table, gm_id, l, id, vds, vsb=0.0, step=1, least=1, passes=20):
    """Fingers, in multiples of step and at least least, with the corner shift of their own width.

    The count is solved for the table's own device first, then again with the
    shift of the width found, until the count no longer changes.
    """
    width = None
    for _ in range(passes):
        exact = fingers_for(table, gm_id, l, id, vds, vsb, w=width)
        fingers = max(least, step * round(max(1, round(exact)) / step))
        if width == fingers * table.finger:
            return fingers, exact
        width = fingers * table.finger
    raise TableError(f"the finger count at gm/ID {gm_id:g} S/A, L = {l:g} um and id = {id:g} A did not settle "
                     f"in {passes} passes of the corner shift")


def size(table, gm_id, l, id, vds, vsb=0.0, tolerance=0.1):
    """Fingers of the table's width for a current at a gm/ID, and every quantity of the sized device.

    The width is rounded to whole fingers with the corner shift of that width
    (whole_fingers), and VGS is then solved again for the
    current density of the rounded width, so the device carries exactly id. Where
    the rounding moves gm/ID by more than tolerance (a share of the asked value),
    the sizing is refused with the current and the L that would reach it.
    """
    for name, value in (("gm_id", gm_id), ("l", l), ("id", id), ("vds", vds)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            hint = "; voltages are magnitudes for the PMOS too" if name == "vds" else ""
            raise TableError(f"size needs a positive {name}, not {value!r}{hint}")
    fingers, exact = whole_fingers(table, gm_id, l, id, vds, vsb)
    density = id / (exact * table.finger)
    sized = operating(table, fingers, l, id, vds, vsb)
    sized["gm_id_asked"] = gm_id

    if abs(sized["gm_id"] / gm_id - 1) > tolerance:
        device = "the smallest device, one finger," if fingers == 1 else f"the nearest whole device, {fingers} fingers,"
        needed = density * table.finger * fingers
        lengths = _lengths_reaching(table, gm_id, id / (fingers * table.finger), vds, vsb, tolerance)
        if lengths:
            nearest = min(lengths, key=lambda length: abs(math.log(length / l)))
            other = f", or L = {nearest:.3g} um at {id:g} A"
        else:
            other = f"; no L from {table.axes['l'][0]:g} to {table.axes['l'][-1]:g} um reaches it at {id:g} A"
        raise TableError(f"gm/ID {gm_id:g} S/A is out of reach at id = {id:g} A and L = {l:g} um: it needs "
                         f"{exact:.3g} fingers of {table.finger:g} um, and {device} reaches {sized['gm_id']:.3g} S/A. "
                         f"It takes id = {needed:.3g} A{other}")
    return sized


def operating(table, fingers, l, id, vds, vsb=0.0):
    """Every quantity of a device of given fingers and L carrying id at vds and vsb.

    The device's own whole width sets its corner shift (Table.shift), which is
    kept as vgs_shift. Noise is read at the same current density and VSB = 0,
    with VDS held to 0.2 to 0.9 V, because the noise sub-grid holds VSB = 0 and
    VDS of 0.2 to 0.9 V only.
    """
    for name, value in (("fingers", fingers), ("l", l), ("id", id), ("vds", vds)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise TableError(f"operating needs a positive {name}, not {value!r}")
    width = fingers * table.finger
    vgs = vgs_for_density(table, id / width, l, vds, vsb, w=width)

    sized = {"device": table.device, "process": table.process, "temp": table.temp,
             "w": width, "l": l, "fingers": fingers, "finger_width": table.finger,
             "id": id, "vds": vds, "vsb": vsb, "vgs": vgs, "vgs_shift": table.shift(width, l)}
    for quantity in tables.QUANTITIES:
        value = lookup(table, quantity, l=l, vgs=vgs, vds=vds, vsb=vsb, w=width)
        sized[quantity] = value if quantity in ("vth", "vdsat") else value * width
    sized["id"] = id
    sized["gm_id"] = sized["gm"] / id
    sized["gm_gds"] = sized["gm"] / sized["gds"]
    sized["ft"] = sized["gm"] / (2 * math.pi * sized["cgg"])

    noise_vds = min(max(vds, table.axes["noise_vds"][0]), table.axes["noise_vds"][-1])
    noise_vgs = vgs if vsb == 0 else vgs_for_density(table, id / width, l, vds, 0.0, w=width)
    frequencies = table.axes["frequency"]
    sized["noise_vds"] = noise_vds
    sized["noise_vgs"] = noise_vgs
    sized["frequency"] = frequencies.tolist()
    sized["sth"] = (lookup(table, "STH", l=l, vgs=noise_vgs, vds=noise_vds, freq=frequencies, w=width)
                    * width).tolist()
    sized["sfl"] = (lookup(table, "SFL", l=l, vgs=noise_vgs, vds=noise_vds, freq=frequencies, w=width)
                    * width).tolist()
    return sized


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

def pair_mismatch(device, w, l, folder=None):
    """sigma(dVth) in V and sigma(dbeta/beta) as a fraction, of a pair of W x L devices in um."""
    from . import mismatch

    return mismatch.load(device, folder or TABLES).sigmas(w, l)


def offset(device, w, l, gm_id, folder=None):
    """Input-referred offset sigma in V of a pair of W x L devices in um at gm/ID in S/A.

    The coefficients are the kit's mismatch at tt, 27 C, which holds at every corner.
    """
    from . import mismatch

    return mismatch.load(device, folder or TABLES).offset(w, l, gm_id)

# ============================================================================
# plot.py  gm/ID charts of one device table
# ============================================================================

from pathlib import Path

import numpy
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import NullFormatter

from . import lookup
from .tables import TableError

PLOTS = lookup.ROOT / "build/plots"

LENGTHS = (0.15, 0.3, 0.5, 1.0, 2.0, 4.0)
GM_IDS  = (5.0, 10.0, 15.0, 20.0)
VDS     = 0.9
VSB     = 0.0

# quantity, axis label, scale to the plotted unit
PANELS = (
    ("ID_W",   "ID/W (A/um)", 1.0),
    ("GM_GDS", "gm/gds",      1.0),
    ("FT",     "fT (GHz)",    1e-9),
)

# L axis of the charts at fixed gm/ID, fine enough that the drawn line is the interpolation
LENGTH_POINTS = 80

# below this density gm/ID sits at its peak and the curves would only drop vertically
ID_W_FLOOR = 1e-9


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

def against_gm_id(table, quantity, lengths, vds, vsb):
    """gm/ID and a quantity at every stored VGS, one row per length, NaN under ID_W_FLOOR.

    The curves are drawn parametric in VGS on the fine axis of the inverse lookups.
    Where the model's gm/ID is not monotonic in VGS (short PMOS), a curve folds
    back, and a lookup by gm/ID takes the root of highest VGS there.
    """
    l = numpy.asarray(lengths, dtype=float)[:, None]
    vgs = table.fine_vgs[None, :]
    gm_id = lookup.lookup(table, "GM_ID", l=l, vgs=vgs, vds=vds, vsb=vsb)
    value = lookup.lookup(table, quantity, l=l, vgs=vgs, vds=vds, vsb=vsb)
    faint = lookup.lookup(table, "ID_W", l=l, vgs=vgs, vds=vds, vsb=vsb) < ID_W_FLOOR
    return numpy.where(faint, numpy.nan, gm_id), numpy.where(faint, numpy.nan, value)


def reachable(table, gm_ids, l, vds, vsb):
    """Mask of the (gm/ID, L) pairs that lie between gm/ID at VGS = 1.8 V and its peak."""
    curve = lookup.lookup(table, "GM_ID", l=l[:, None], vgs=table.fine_vgs[None, :], vds=vds, vsb=vsb)
    peak, low = curve.max(axis=1), curve[:, -1]
    wanted = numpy.asarray(gm_ids, dtype=float)[:, None]
    return (wanted < peak * (1 - 1e-9)) & (wanted > low * (1 + 1e-9))


def against_length(table, quantity, gm_ids, vds, vsb):
    """A quantity over L at each fixed gm/ID, NaN where that gm/ID is out of reach."""
    l = numpy.geomspace(table.axes["l"][0], table.axes["l"][-1], LENGTH_POINTS)
    l[0], l[-1] = table.axes["l"][0], table.axes["l"][-1]
    inside = reachable(table, gm_ids, l, vds, vsb)
    for gm_id, row in zip(gm_ids, inside):
        if not row.any():
            raise TableError(f"gm/ID {gm_id:g} S/A is out of reach at every L for {table!r} "
                             f"at vds = {vds:g} V, vsb = {vsb:g} V")
    wanted = numpy.broadcast_to(numpy.asarray(gm_ids, dtype=float)[:, None], inside.shape)
    values = numpy.full(inside.shape, numpy.nan)
    lengths = numpy.broadcast_to(l, inside.shape)
    values[inside] = lookup.lookup(table, quantity, l=lengths[inside], gm_id=wanted[inside], vds=vds, vsb=vsb)
    return l, values


# ----------------------------------------------------------------------------
# Chart sheet
# ----------------------------------------------------------------------------

def sheet(table, corner, vds=VDS, vsb=VSB, lengths=LENGTHS, gm_ids=GM_IDS):
    """One figure: ID/W, gm/gds and fT against gm/ID (top) and against L (bottom).

    Every panel carries a label such as 'FT/gm_id' or 'FT/l', and every line the
    label of its legend entry ('L = 0.5 um' or 'gm/ID = 10 S/A').
    """
    figure = Figure(figsize=(15, 9), layout="constrained")
    FigureCanvasAgg(figure)
    grid = figure.subplots(2, len(PANELS))
    magnitude = "|VDS|" if table.device.startswith("p") else "VDS"
    figure.suptitle(f"{table.device} at {corner} ({table.process}, {table.temp:g} °C), "
                    f"{table.finger:g} um fingers, {magnitude} = {vds:g} V, VSB = {vsb:g} V")

    # against gm/ID
    for axes, (quantity, label, scale) in zip(grid[0], PANELS):
        gm_id, value = against_gm_id(table, quantity, lengths, vds, vsb)
        for length, x, y in zip(lengths, gm_id, value):
            axes.plot(x, y * scale, label=f"L = {length:g} um")
        axes.set_label(f"{quantity}/gm_id")
        axes.set_xlabel("gm/ID (S/A)")
        axes.set_ylabel(label)
        axes.set_yscale("log")
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize="small")

    # against L
    for axes, (quantity, label, scale) in zip(grid[1], PANELS):
        l, value = against_length(table, quantity, gm_ids, vds, vsb)
        for gm_id, y in zip(gm_ids, value):
            axes.plot(l, y * scale, label=f"gm/ID = {gm_id:g} S/A")
        axes.set_label(f"{quantity}/l")
        axes.set_xlabel("L (um)")
        axes.set_ylabel(label)
        axes.set_xscale("log")
        axes.set_xticks(LENGTHS, [f"{length:g}" for length in LENGTHS])
        axes.xaxis.set_minor_formatter(NullFormatter())
        axes.set_yscale("log")
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize="small")
    return figure


def stem(device, corner, finger, vds, vsb):
    return f"{device}_{corner}_w{finger:g}_vds{vds:g}_vsb{vsb:g}"


def write(figure, folder, name):
    """PNG and SVG of a figure, written whole or not at all."""
    folder = Path(folder)
    paths = []
    for suffix in ("png", "svg"):
        path = folder / f"{name}.{suffix}"
        partial = folder / f"{name}.partial.{suffix}"
        # a dated SVG would differ on every run
        metadata = {"Date": None} if suffix == "svg" else None
        try:
            folder.mkdir(parents=True, exist_ok=True)
            figure.savefig(partial, format=suffix, dpi=150, metadata=metadata)
            partial.replace(path)
        except OSError as error:
            raise TableError(f"{path}: cannot write the chart ({error})") from None
        paths.append(path)
    return paths


def draw(device, corner="tt", finger=3.0, vds=VDS, vsb=VSB, tables=None, out=None, limits=None, process=None,
         temp=None):
    """Chart one table and write it into out; returns the figure and the written paths.

    A process and temperature, where given, name the table in place of the corner.
    """
    table = lookup.load(device, corner=corner, finger=finger, folder=tables, limits=limits, process=process,
                        temp=temp)
    if process is not None:
        corner = f"{process}_{'m' if temp < 0 else ''}{abs(temp):g}"
    figure = sheet(table, corner, vds=vds, vsb=vsb)
    paths = write(figure, out or PLOTS, stem(device, corner, finger, vds, vsb))
    return figure, paths

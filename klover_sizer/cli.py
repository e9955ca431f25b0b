# ============================================================================
# cli.py  klover-sizer command line
# ============================================================================

import argparse
import math
import os
import re
import sys

from . import build, check, lookup, mismatch, spice, tables
from .rawfile import RawError

# argparse takes "-40e-6" for an option, because its own test for a negative number knows no exponent
NEGATIVE = re.compile(r"^-(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

MAGNITUDES = "PMOS voltages are magnitudes, as for the NMOS"


# ----------------------------------------------------------------------------
# Option values
# ----------------------------------------------------------------------------

def finite(text):
    """A float option that refuses NaN and infinity before any run."""
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not a finite number")
    return value


def count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} is not at least 1")
    return value


def joined(argv):
    """argv with every option followed by a negative number written as --option=value."""
    result = []
    for word in argv:
        if result and NEGATIVE.match(word) and result[-1].startswith("--") and "=" not in result[-1]:
            result[-1] = f"{result[-1]}={word}"
        else:
            result.append(word)
    return result


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

def _tables(args):
    requests = tables.requests(args.limits, devices=args.device, corner=args.corner, process=args.process,
                               temp=args.temp, fingers=args.finger or tables.FINGERS)
    built, kept, unreadable = build.build_all(requests, args.out, jobs=args.jobs, force=args.force)
    for path in unreadable:
        print(f"tables: {path} was unreadable and is rebuilt")
    print(f"tables: {len(built)} built, {len(kept)} current, in {args.out}")


def _mismatch(args):
    built, kept, unreadable = mismatch.build_all(args.device or list(tables.DEVICES), args.out, jobs=args.jobs,
                                                 force=args.force)
    for path in unreadable:
        print(f"mismatch: {path} was unreadable and is rebuilt")
    for path in built:
        found = mismatch.read(path)
        print(f"mismatch: {found.device} A_VT {found.a_vt:.3g} mV*um, A_beta {found.a_beta:.3g} %*um")
    print(f"mismatch: {len(built)} built, {len(kept)} current, in {args.out}")


def _table(args):
    if (args.process is None) != (args.temp is None):
        raise tables.TableError("--process and --temp go together")
    return lookup.load(args.device, corner=args.corner, finger=args.finger, folder=args.tables, limits=args.limits,
                       process=args.process, temp=args.temp)


def _lookup(args):
    table = _table(args)
    width = args.w if args.fingers is None else args.fingers * table.finger
    if width is not None and width <= 0:
        raise tables.TableError(f"--w must be a positive width in um, not {width:g}")
    value = lookup.lookup(table, args.quantity, l=args.l, vgs=args.vgs, vds=args.vds, vsb=args.vsb,
                          gm_id=args.gm_id, freq=args.freq, w=width)
    print(f"{value:.6g}")


def _size(args):
    sized = lookup.size(_table(args), gm_id=args.gm_id, l=args.l, id=args.id, vds=args.vds, vsb=args.vsb,
                        tolerance=args.tolerance / 100)
    rows = [("w", "um"), ("l", "um"), ("fingers", ""), ("vgs", "V"), ("vgs_shift", "V"), ("id", "A"), ("gm_id", "S/A"),
            ("gm_id_asked", "S/A"), ("gm", "S"), ("gmb", "S"), ("gds", "S"), ("gm_gds", ""), ("ft", "Hz"),
            ("vth", "V"), ("vdsat", "V"), ("cgg", "F"), ("cgs", "F"), ("cgd", "F"), ("cdd", "F"), ("cdb", "F")]
    print(f"{sized['device']} at {sized['process']}, {sized['temp']:g} C, {sized['finger_width']:g} um fingers")
    for name, unit in rows:
        value = sized[name]
        text = f"{value:d}" if isinstance(value, int) else f"{value:.4g}"
        print(f"  {name:11s} {text:>12s} {unit}")
    print(f"  noise at vgs {sized['noise_vgs']:.3f} V, vds {sized['noise_vds']:.2f} V, vsb 0 V")
    print(f"  {'freq':>8s} {'thermal':>12s} {'flicker':>12s}  A/rtHz")
    for frequency, thermal, flicker in zip(sized["frequency"], sized["sth"], sized["sfl"]):
        print(f"  {frequency:8.0e} {math.sqrt(thermal):12.4g} {math.sqrt(flicker):12.4g}")


def _plot(args):
    # matplotlib loads only for this command, so the other commands start quickly
    from . import plot

    if (args.process is None) != (args.temp is None):
        raise tables.TableError("--process and --temp go together")
    _, paths = plot.draw(args.device, corner=args.corner, finger=args.finger, vds=args.vds, vsb=args.vsb,
                         tables=args.tables, out=args.out, limits=args.limits, process=args.process, temp=args.temp)
    for path in paths:
        print(path)


def _check(args):
    if args.block != "frontend":
        raise check.CheckError(f"no sizing check for block {args.block!r}, only for frontend")
    return 0 if check.run(limits=args.limits, jobs=args.jobs) else 1


# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------

def _quantities():
    stored = ", ".join(quantity.upper() for quantity in tables.QUANTITIES + tables.NOISE)
    return (f"QUANTITY is a stored one ({stored}), FT, a stored one over width such as ID_W, or a ratio of "
            f"stored ones such as GM_ID or GM_GDS. Width-scaled quantities are per um of width (ID in A/um, "
            f"GM, GMB and GDS in S/um, the capacitances in F/um, STH and SFL in A^2/Hz/um). VTH and VDSAT are "
            f"in V, FT in Hz and GM_ID in S/A. "
            f"{MAGNITUDES}: give |VGS|, |VDS| and |VSB|.")


def _table_options(command, default_finger=3.0):
    command.add_argument("device", choices=sorted(tables.DEVICES))
    command.add_argument("--corner", default="tt", help="a corner of the limits file (default tt)")
    command.add_argument("--process", choices=tables.PROCESSES,
                         help="a process corner, with --temp in place of --corner (for example ff at 85 C)")
    command.add_argument("--temp", type=finite, help="temperature in degrees C, with --process")
    command.add_argument("--finger", type=float, default=default_finger, choices=tables.FINGERS,
                         help=f"finger width in um (default {default_finger:g})")
    command.add_argument("--tables", default=str(lookup.TABLES), help="folder of the tables")


def _build_options(command, what):
    command.add_argument("--device", action="append", choices=sorted(tables.DEVICES),
                         help="a device (repeat for more; default both)")
    command.add_argument("--jobs", type=count, default=None, help="parallel ngspice runs (default nproc)")
    command.add_argument("--force", action="store_true", help=f"rebuild {what} that are current")
    command.add_argument("--out", default=str(lookup.TABLES), help="folder of the tables")


def parser():
    top = argparse.ArgumentParser(prog="klover-sizer", description="gm/ID sizing for the SKY130 1.8 V devices")
    top.add_argument("--limits", default=str(lookup.LIMITS), help="limits file (TOML) with the corners")
    commands = top.add_subparsers(dest="command", required=True)

    # tables
    build_tables = commands.add_parser("tables", help="build the device tables")
    _build_options(build_tables, "tables")
    build_tables.add_argument("--corner", help="a corner of the limits file")
    build_tables.add_argument("--process", choices=tables.PROCESSES, help="a process corner")
    build_tables.add_argument("--temp", type=finite, help="temperature in degrees C")
    build_tables.add_argument("--finger", type=float, action="append", choices=tables.FINGERS,
                              help="finger width in um (repeat for more; default both)")
    build_tables.set_defaults(run=_tables)

    # mismatch
    pairs = commands.add_parser("mismatch", help="build the pair mismatch coefficients",
                                description="Pair mismatch coefficients (A_VT, A_beta) of each device, fitted to "
                                            "fixed-seed Monte Carlo runs of the kit's mismatch models at tt, 27 C.")
    _build_options(pairs, "coefficients")
    pairs.set_defaults(run=_mismatch)

    # lookup
    query = commands.add_parser("lookup", help="one quantity at a bias point",
                                description=f"One quantity of a table at a bias point. {_quantities()}")
    _table_options(query)
    query.add_argument("quantity", help="ID, GM, GM_ID, GM_GDS, FT, CGG, STH, ... (see above)")
    query.add_argument("--l", type=finite, required=True, help="gate length in um")
    query.add_argument("--vgs", type=finite, help="|VGS| in V (or --gm-id)")
    query.add_argument("--gm-id", type=finite, help="gm/ID in S/A, in place of --vgs")
    query.add_argument("--vds", type=finite, required=True, help="|VDS| in V")
    query.add_argument("--vsb", type=finite, default=0.0, help="|VSB| in V (default 0)")
    query.add_argument("--freq", type=finite, help="frequency in Hz, for STH and SFL")
    whole = query.add_mutually_exclusive_group()
    whole.add_argument("--w", type=finite,
                       help="whole width of the device in um, whose corner shift of the threshold moves VGS "
                            "(default: the table's own device, two fingers of --finger)")
    whole.add_argument("--fingers", type=count, help="finger count of the device, in place of --w")
    query.set_defaults(run=_lookup)

    # size
    sizing = commands.add_parser("size", help="size a device for a current at a gm/ID",
                                 description=f"Fingers of a device for a drain current at a gm/ID, with every "
                                             f"quantity of the sized device. The finger count is solved again "
                                             f"with the corner shift of the threshold at its own whole width "
                                             f"until it settles; vgs_shift is that shift against the table's "
                                             f"device. {MAGNITUDES}.")
    _table_options(sizing)
    sizing.add_argument("--gm-id", type=finite, required=True, help="gm/ID in S/A")
    sizing.add_argument("--l", type=finite, required=True, help="gate length in um")
    sizing.add_argument("--id", type=finite, required=True, help="drain current in A (|ID| for the PMOS)")
    sizing.add_argument("--vds", type=finite, required=True, help="|VDS| in V")
    sizing.add_argument("--vsb", type=finite, default=0.0, help="|VSB| in V (default 0)")
    sizing.add_argument("--tolerance", type=finite, default=10.0,
                        help="largest move of gm/ID by whole fingers, in percent of the asked value (default 10)")
    sizing.set_defaults(run=_size)

    # check
    agreement = commands.add_parser("check", help="predicted figures against a simulation of the built netlist")
    agreement.add_argument("block", help="the block whose sizing record is checked (frontend)")
    agreement.add_argument("--jobs", type=count, default=None,
                           help="parallel ngspice runs (default the cores this process may use)")
    agreement.set_defaults(run=_check)

    # plot
    charts = commands.add_parser("plot", help="gm/ID charts of one device table",
                                 description=f"gm/ID charts of one table, written as PNG and SVG. The charts are "
                                             f"drawn against gm/ID and L, which the corner shift of the threshold "
                                             f"leaves alone, so they hold for a device of any whole width. "
                                             f"{MAGNITUDES}.")
    _table_options(charts)
    charts.add_argument("--vds", type=finite, default=0.9, help="|VDS| of the charts in V (default 0.9)")
    charts.add_argument("--vsb", type=finite, default=0.0, help="|VSB| of the charts in V (default 0)")
    charts.add_argument("--out", default=str(lookup.ROOT / "build/plots"), help="folder of the charts")
    charts.set_defaults(run=_plot)
    return top


def main(argv=None):
    args = parser().parse_args(joined(sys.argv[1:] if argv is None else list(argv)))
    try:
        return args.run(args) or 0
    except (tables.TableError, spice.SpiceError, RawError, check.CheckError) as error:
        print(f"klover-sizer: {error}", file=sys.stderr)
        return 1
    except BrokenPipeError:
        # a reader such as head stopped early; stdout goes to /dev/null so that the exit flush stays quiet
        os.dup2(os.open(os.devnull, os.O_WRONLY), sys.stdout.fileno())
        return 1


if __name__ == "__main__":
    sys.exit(main())

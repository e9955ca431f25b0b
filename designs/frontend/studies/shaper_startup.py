#!/usr/bin/env python3
# ============================================================================
# shaper_startup.py  first shaper stage after a supply ramp
# ============================================================================

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from klover_sizer import spice  # noqa: E402

LIMITS = ROOT / "signoff/frontend.limits.toml"
PARAMS = ROOT / "build/sizing/frontend_params.spice"
NETLIST = ROOT / "build/netlist/shaper.spice"

# the input is held at the preamplifier's DC level
V_IN = 0.6
RAMP = 10e-6
RESET = 20e-6

SUPPLIES = (1.62, 1.8)

# settling bands of O1 and the times at which both nodes are read against their operating point
BANDS = (1e-3, 1e-4)
READINGS = (1e-3, 10e-3)

# ----------------------------------------------------------------------------
# Variants
# ----------------------------------------------------------------------------
# "drawn" is the shaper as built, with its biased NMOS pseudo-resistor. "nmos_switch" adds a
# switch across the first feedback capacitor that closes while RST is high. The pseudo-resistor's
# sizes and replica current can be set from the command line. A replica current other than
# i_pr comes from an ideal source in place of the replica source, with VB_PR left on i_pr,
# because VB_PR is shared with the discriminator and its bench diode starts up from that
# current. The source stands for a mirror of lower ratio.

SWITCHES = {
    "drawn":       [],
    "nmos_switch": ["XSW A1 RST O1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1"],
}
VARIANTS = tuple(SWITCHES)

# drawn pseudo-resistor: W, L (um) and fingers
DRAWN = {"pr": (1.0, 1.0, 1), "rep": (2.0, 0.5, 2), "prs": (0.42, 4.0, 1)}

# pseudo-resistor device of the study, and the nets that lead its line in the netlist
ROLES = {"prs": "GPR VB_PR VDDA VDDA", "rep": "GPR GPR O1 VSS", "pr": "A1 GPR O1 VSS"}


def pseudo_devices(sizes, i_pseudo=None):
    (pr_w, pr_l, pr_nf), (rep_w, rep_l, rep_nf) = sizes["pr"], sizes["rep"]
    prs_w, prs_l, prs_nf = sizes["prs"]
    feed = (f"XPRS GPR VB_PR VDDA VDDA sky130_fd_pr__pfet_01v8 L={prs_l:g} W={prs_w:g} nf={prs_nf}"
            if i_pseudo is None else f"IPRS VDDA GPR {i_pseudo:g}")
    return [feed,
            f"XREP GPR GPR O1 VSS sky130_fd_pr__nfet_01v8 L={rep_l:g} W={rep_w:g} nf={rep_nf}",
            f"XPR A1 GPR O1 VSS sky130_fd_pr__nfet_01v8 L={pr_l:g} W={pr_w:g} nf={pr_nf}"]


# the settling takes a few hundred microseconds
TIMES = (25e-6, 1e-4, 1e-3, 10e-3)


def variant_netlist(variant, sizes, i_pseudo=None, c_first_side=None):
    """The drawn shaper with an RST port, its pseudo-resistor at the study's sizes and the variant's devices."""
    added = pseudo_devices(sizes, i_pseudo) + SWITCHES[variant]
    kept, skipping, found = [], False, set()
    for line in NETLIST.read_text().splitlines():
        role = next((name for name, nets in ROLES.items() if line.split()[1:5] == nets.split()), None)
        if line.startswith("X") and role:
            found.add(role)
            skipping = True
            continue
        if skipping and line.startswith("+"):
            continue
        skipping = False
        if c_first_side and line.startswith("XC2 A1 O1 "):
            line = f"XC2 A1 O1 sky130_fd_pr__cap_mim_m3_1 W={c_first_side:g} L={c_first_side:g} MF=1 m=1"
        if line.lower().startswith(".subckt shaper "):
            line = ".subckt shaper IN RST OUT VB_SH VB_PR VDDA GNDA VSS"
        if line.lower().startswith(".ends"):
            kept += added
        kept.append(line)
    if not any(line.startswith(".subckt shaper IN RST") for line in kept):
        raise SystemExit(f"{NETLIST}: no .subckt shaper line")
    if found != set(ROLES):
        raise SystemExit(f"{NETLIST}: no pseudo-resistor device for {', '.join(sorted(set(ROLES) - found))}")
    if c_first_side and not any(line.startswith("XC2 A1 O1 sky130_fd_pr__cap_mim_m3_1 W=") for line in kept):
        raise SystemExit(f"{NETLIST}: no XC2 line from A1 to O1")
    return "\n".join(kept)


def circuit(variant, ramped, supply, sizes, i_pseudo=None, c_first_side=None):
    if ramped:
        vdda = f"pwl(0 0 {RAMP:g} {supply})"
        rst = f"pwl(0 0 {RAMP:g} {supply} {RESET:g} {supply} {RESET + 100e-9:g} 0)"
        vin = f"pwl(0 0 {RAMP:g} {V_IN})"
    else:
        vdda, rst, vin = supply, 0, V_IN
    return "\n".join([
        f".include {PARAMS}", variant_netlist(variant, sizes, i_pseudo, c_first_side),
        f"vdda vdda 0 {vdda}", "vgnd gnda 0 0", "vsub vss 0 0", f"vrst rst 0 {rst}",
        "ish vb_sh 0 {i_sh}", "xsh vb_sh vb_sh vdda vdda bias_sh",
        "ipr vb_pr 0 {i_pr}", "xpr_bias vb_pr vb_pr vdda vdda bias_pr",
        f"vin in 0 {vin}",
        "xdut in rst out vb_sh vb_pr vdda gnda vss shaper",
    ])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def settled(header, deck_circuit, folder):
    deck = "\n".join(["* shaper operating point", header, deck_circuit, ".control",
                      "option gmin=1e-18", "op", "let a1_v = v(xdut.a1)", "let o1_v = v(xdut.o1)",
                      "print a1_v o1_v", ".endc", ".end", ""])
    return spice.printed(spice.run(deck, folder, name="op"))


def ramped(header, deck_circuit, end, folder):
    """A1 and O1 over time after the ramp, from every accepted time point."""
    # gmin of 1e-18 S, because the default 1e-12 S would carry most of the pseudo-resistor's current.
    # The default abstol (1 pA) and chgtol (10 fC) lie above the currents and charges that settle
    # the last millivolt, and a run at those tolerances overshot by about 1 mV near balance.
    step = min(end / 10000, 1e-3)
    deck = "\n".join(["* shaper after a supply ramp", header, deck_circuit, ".control",
                      "option gmin=1e-18 abstol=1e-16 chgtol=1e-19 reltol=1e-4",
                      f"tran {step:g} {end:g} 0 {step:g} uic",
                      "wrdata ramp.txt v(xdut.a1) v(xdut.o1)", ".endc", ".end", ""])
    spice.run(deck, folder, name="ramp", timeout=1800)
    data = numpy.loadtxt(Path(folder) / "ramp.txt")
    return data[:, 0], data[:, 1], data[:, 3]


def last_outside(times, trace, target, band):
    """Last time the trace lies more than band from target, None when it never does after the ramp."""
    outside = numpy.nonzero((numpy.abs(trace - target) > band) & (times >= RAMP))[0]
    return times[outside[-1]] if outside.size else None


def reading(times, trace, time):
    if time > times[-1]:
        raise SystemExit(f"the transient ends at {times[-1]:g} s, before {time:g} s")
    return float(numpy.interp(time, times, trace))


def case(variant, corner, supply, sizes, i_pseudo, c_first_side, work, label):
    header = spice.header(corner, vdd=supply)
    folder = Path(work) / f"{label}_{corner.name}_{supply:g}"
    deck_circuit = circuit(variant, False, supply, sizes, i_pseudo, c_first_side)
    final = settled(header, deck_circuit, folder)
    times = TIMES
    deck_circuit = circuit(variant, True, supply, sizes, i_pseudo, c_first_side)
    time, a1, o1 = ramped(header, deck_circuit, max(times[-1], READINGS[-1]), folder)
    found = {"corner": corner.name, "vdd": supply, "a1_op": final["a1_v"], "o1_op": final["o1_v"],
             "end": time[-1],
             "ramp_split": reading(time, a1, RAMP) - reading(time, o1, RAMP)}
    for band in BANDS:
        found[f"o1_last_{band:g}"] = last_outside(time, o1, final["o1_v"], band)
    above = numpy.nonzero((a1 - o1 > 1e-3) & (time >= RAMP))[0]
    found["a1_over_o1_last"] = time[above[-1]] if above.size else None
    for moment in READINGS:
        found[f"a1_off_{moment:g}"] = reading(time, a1, moment) - final["a1_v"]
        found[f"o1_off_{moment:g}"] = reading(time, o1, moment) - final["o1_v"]
    found["trace"] = [(moment, reading(time, a1, moment), reading(time, o1, moment)) for moment in times]
    return found


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def passes(found):
    """O1 within 1 mV for good by 1 ms, and A1 within 0.1 mV at 1 ms."""
    late = found["o1_last_0.001"]
    return ((late is None or late < 1e-3) and abs(found["a1_off_0.001"]) <= 1e-4
            and abs(found["o1_off_0.001"]) <= 1e-3)


def microseconds(value, end, never="ramp"):
    if value is None:
        return never
    if value >= end * 0.999:
        return "unsettled"
    return f"{value * 1e6:.1f}"


def report(found, single):
    if single:
        print(f"operating point A1 {found['a1_op']:.4f} V, O1 {found['o1_op']:.4f} V")
        print(f"{'time (s)':>9s} {'A1 (V)':>8s} {'O1 (V)':>8s} {'O1 off (mV)':>12s}")
        for moment, a1, o1 in found["trace"]:
            print(f"{moment:9.3g} {a1:8.4f} {o1:8.4f} {1e3 * (o1 - found['o1_op']):12.2f}")
        return
    end = found["end"]
    print(f"{found['corner'] + '@' + format(found['vdd'], 'g'):<18s} {found['a1_op']:6.4f} {found['o1_op']:6.4f} "
          f"{1e3 * (found['a1_op'] - found['o1_op']):8.3f} {1e3 * found['ramp_split']:8.1f} "
          f"{microseconds(found['a1_over_o1_last'], end, 'never'):>9s} "
          f"{microseconds(found['o1_last_0.001'], end):>9s} {microseconds(found['o1_last_0.0001'], end):>9s} "
          f"{1e3 * found['a1_off_0.001']:8.4f} {1e3 * found['o1_off_0.001']:8.4f} "
          f"{1e3 * found['a1_off_0.01']:8.4f} {1e3 * found['o1_off_0.01']:8.4f}")


HEADING = (f"{'case':<18s} {'A1 op':>6s} {'O1 op':>6s} {'A1-O1':>8s} {'at ramp':>8s} {'A1 over':>9s} "
           f"{'O1 1 mV':>9s} {'0.1 mV':>9s} {'A1 1ms':>8s} {'O1 1ms':>8s} {'A1 10ms':>8s} {'O1 10ms':>8s}")
UNITS = (f"{'':<18s} {'(V)':>6s} {'(V)':>6s} {'(mV)':>8s} {'(mV)':>8s} {'(us)':>9s} "
         f"{'(us)':>9s} {'(us)':>9s} {'(mV)':>8s} {'(mV)':>8s} {'(mV)':>8s} {'(mV)':>8s}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="A1 and O1 of the shaper after a supply ramp from 0 V.")
    parser.add_argument("--corner", nargs="+", default=["tt"], help="corners of the limits file, or all")
    parser.add_argument("--vdd", nargs="+", default=["1.8"], help="supplies in V, or all")
    parser.add_argument("--variant", default="drawn", choices=VARIANTS)
    parser.add_argument("--i-pseudo", type=float, help="replica current in A (i_pr if left out)")
    parser.add_argument("--pr-w", type=float, default=DRAWN["pr"][0])
    parser.add_argument("--pr-l", type=float, default=DRAWN["pr"][1])
    parser.add_argument("--pr-nf", type=int, default=DRAWN["pr"][2])
    parser.add_argument("--rep-w", type=float, default=DRAWN["rep"][0])
    parser.add_argument("--rep-l", type=float, default=DRAWN["rep"][1])
    parser.add_argument("--rep-nf", type=int, default=DRAWN["rep"][2])
    parser.add_argument("--c-first-side", type=float, help="side of the first feedback MIM in um (drawn if left out)")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--work", default=str(ROOT / "build/studies/shaper_startup"))
    args = parser.parse_args(argv)

    locked = {entry.name: entry for entry in spice.corners(LIMITS)}
    names = list(locked) if args.corner == ["all"] else args.corner
    missing = [name for name in names if name not in locked]
    if missing:
        parser.error(f"corner {', '.join(missing)} is not in {LIMITS}")
    supplies = SUPPLIES if args.vdd == ["all"] else tuple(float(value) for value in args.vdd)
    sizes = dict(DRAWN, pr=(args.pr_w, args.pr_l, args.pr_nf), rep=(args.rep_w, args.rep_l, args.rep_nf))

    current = "i_pr" if args.i_pseudo is None else f"{args.i_pseudo:g}A"
    label = f"{args.variant}_{current}_pr{args.pr_w:g}x{args.pr_l:g}_rep{args.rep_w:g}x{args.rep_l:g}"
    if args.c_first_side:
        label += f"_cfirst{args.c_first_side:g}"
    cases = [(locked[name], supply) for name in names for supply in supplies]
    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 3))) as pool:
        results = list(pool.map(lambda item: case(args.variant, *item, sizes, args.i_pseudo, args.c_first_side,
                                                  args.work, label), cases))

    print(label)
    single = len(results) == 1
    if single:
        print(f"{args.variant} at {results[0]['corner']}, {results[0]['vdd']:g} V")
    else:
        print(HEADING)
        print(UNITS)
    for found in results:
        report(found, single)

    worst = {key: max(abs(found[key]) for found in results) for key in ("a1_off_0.001", "o1_off_0.001")}
    print(f"worst_a1_off_1ms_mv = {1e3 * worst['a1_off_0.001']:.4g}")
    print(f"worst_o1_off_1ms_mv = {1e3 * worst['o1_off_0.001']:.4g}")
    print(f"startup_pass = {int(all(passes(found) for found in results))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

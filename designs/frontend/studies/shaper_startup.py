#!/usr/bin/env python3
# ============================================================================
# shaper_startup.py  first shaper stage after a supply ramp
# ============================================================================

import argparse
import sys
from pathlib import Path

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

# ----------------------------------------------------------------------------
# Candidate cures
# ----------------------------------------------------------------------------
# Each variant adds devices to the drawn shaper. The switches close across the first
# feedback capacitor while RST is high. "biased" replaces the unbiased PMOS pair by an
# NMOS pseudo-resistor whose gate a replica diode on O1 holds, fed from VB_PR as the
# discriminator's is.

INVERTER = ["XRIN RSTB RST GNDA VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1",
            "XRIP RSTB RST VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1"]
VARIANTS = {
    "drawn":        [],
    "nmos_switch":  ["XSW A1 RST O1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1"],
    "pmos_switch":  ["XSW A1 RSTB O1 P1 sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1", *INVERTER],
    "pmos_dummy":   ["XSW A1 RSTB O1 P1 sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1",
                     "XDM A1 RST A1 P1 sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1", *INVERTER],
    "biased":       ["XPRS GPR VB_PR VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1",
                     "XREP GPR GPR O1 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=2",
                     "XPR A1 GPR O1 VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1"],
}

# the drawn pair takes seconds, the cures a few hundred microseconds
TIMES = {"drawn": (1e-3, 0.1, 1.0, 3.0)}
SHORT_TIMES = (25e-6, 1e-4, 1e-3, 3e-3)


def variant_netlist(variant):
    """The drawn shaper with RST and VB_PR ports and the variant's devices added."""
    kept, skipping = [], False
    for line in NETLIST.read_text().splitlines():
        if variant == "biased" and (line.startswith("XM3 A1 P1") or line.startswith("XM4 O1 P1")):
            skipping = True
            continue
        if skipping and line.startswith("+"):
            continue
        skipping = False
        if line.lower().startswith(".subckt shaper "):
            line = ".subckt shaper IN RST OUT VB_SH VB_PR VDDA GNDA VSS"
        if line.lower().startswith(".ends"):
            kept += VARIANTS[variant]
        kept.append(line)
    if not any(line.startswith(".subckt shaper IN RST") for line in kept):
        raise SystemExit(f"{NETLIST}: no .subckt shaper line")
    return "\n".join(kept)


def circuit(variant, ramped, supply):
    if ramped:
        vdda = f"pwl(0 0 {RAMP:g} {supply})"
        rst = f"pwl(0 0 {RAMP:g} {supply} {RESET:g} {supply} {RESET + 100e-9:g} 0)"
        vin = f"pwl(0 0 {RAMP:g} {V_IN})"
    else:
        vdda, rst, vin = supply, 0, V_IN
    return "\n".join([
        f".include {PARAMS}", variant_netlist(variant),
        f"vdda vdda 0 {vdda}", "vgnd gnda 0 0", "vsub vss 0 0", f"vrst rst 0 {rst}",
        "ish vb_sh 0 {i_sh}", "xsh vb_sh vb_sh vdda vdda bias_sh",
        "ipr vb_pr 0 {i_pr}", "xpr_bias vb_pr vb_pr vdda vdda bias_pr",
        f"vin in 0 {vin}",
        "xdut in rst out vb_sh vb_pr vdda gnda vss shaper",
    ])


def settled(header, variant, supply, folder):
    deck = "\n".join(["* shaper operating point", header, circuit(variant, False, supply), ".control",
                      "option gmin=1e-18", "op", "let a1_v = v(xdut.a1)", "let o1_v = v(xdut.o1)",
                      "print a1_v o1_v", ".endc", ".end", ""])
    return spice.printed(spice.run(deck, folder, name="op"))


def ramped(header, variant, supply, times, folder):
    # gmin of 1e-18 S, because the default 1e-12 S would carry most of the pseudo-resistor's current
    measures = []
    for index, time in enumerate(times):
        measures += [f"meas tran a1_{index} find v(xdut.a1) at={time:g}",
                     f"meas tran o1_{index} find v(xdut.o1) at={time:g}"]
    step = min(times[-1] / 3000, 1e-3)
    deck = "\n".join(["* shaper after a supply ramp", header, circuit(variant, True, supply), ".control",
                      "option gmin=1e-18", f"tran {step:g} {times[-1]:g} 0 {step:g} uic", *measures,
                      ".endc", ".end", ""])
    return spice.printed(spice.run(deck, folder, name="ramp", timeout=1800))


def main(argv=None):
    parser = argparse.ArgumentParser(description="A1 and O1 of the shaper after a supply ramp from 0 V.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--variant", default="drawn", choices=sorted(VARIANTS))
    parser.add_argument("--work", default=str(ROOT / "build/studies/shaper_startup"))
    args = parser.parse_args(argv)

    found = [entry for entry in spice.corners(LIMITS) if entry.name == args.corner]
    if not found:
        parser.error(f"corner {args.corner} is not in {LIMITS}")
    header = spice.header(found[0], vdd=args.vdd)
    folder = Path(args.work) / f"{args.variant}_{args.corner}_{args.vdd:g}"
    times = TIMES.get(args.variant, SHORT_TIMES)
    final = settled(header, args.variant, args.vdd, folder)
    after = ramped(header, args.variant, args.vdd, times, folder)
    print(f"{args.variant} at {args.corner}, {args.vdd:g} V: operating point A1 {final['a1_v']:.4f} V, "
          f"O1 {final['o1_v']:.4f} V")
    print(f"{'time (s)':>9s} {'A1 (V)':>8s} {'O1 (V)':>8s} {'O1 off (mV)':>12s}")
    for index, time in enumerate(times):
        off = 1e3 * (after[f"o1_{index}"] - final["o1_v"])
        print(f"{time:9.3g} {after[f'a1_{index}']:8.4f} {after[f'o1_{index}']:8.4f} {off:12.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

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
TIMES = (1e-3, 0.1, 1.0, 3.0)


def circuit(supply):
    return "\n".join([
        f".include {PARAMS}", f".include {NETLIST}",
        f"vdda vdda 0 {supply}", "vgnd gnda 0 0", "vsub vss 0 0",
        "ish vb_sh 0 {i_sh}",
        "xsh vb_sh vb_sh vdda vdda bias_sh",
        f"vin in 0 {V_IN}",
        "xdut in out vb_sh vdda gnda vss shaper",
    ])


def settled(header, folder):
    deck = "\n".join(["* shaper operating point", header, circuit(1.8), ".control", "option gmin=1e-18", "op",
                      "let a1_v = v(xdut.a1)", "let o1_v = v(xdut.o1)", "print a1_v o1_v", ".endc", ".end", ""])
    return spice.printed(spice.run(deck, folder, name="op"))


def ramped(header, folder):
    # gmin of 1e-18 S, because the default 1e-12 S would carry most of the pseudo-resistor's current
    measures = []
    for index, time in enumerate(TIMES):
        measures += [f"meas tran a1_{index} find v(xdut.a1) at={time:g}",
                     f"meas tran o1_{index} find v(xdut.o1) at={time:g}"]
    deck = "\n".join(["* shaper after a supply ramp", header, circuit(f"pwl(0 0 {RAMP:g} 1.8)"), ".control",
                      "option gmin=1e-18", f"tran 100u {TIMES[-1]:g} 0 1m uic", *measures, ".endc", ".end", ""])
    return spice.printed(spice.run(deck, folder, name="ramp", timeout=1800))


def main(argv=None):
    parser = argparse.ArgumentParser(description="A1 and O1 of the shaper after a supply ramp from 0 V.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--work", default=str(ROOT / "build/studies/shaper_startup"))
    args = parser.parse_args(argv)

    corner = [entry for entry in spice.corners(LIMITS) if entry.name == args.corner][0]
    header = spice.header(corner, vdd=1.8)
    folder = Path(args.work) / args.corner
    final = settled(header, folder)
    after = ramped(header, folder)
    print(f"operating point at {args.corner}, 1.8 V: A1 {final['a1_v']:.4f} V, O1 {final['o1_v']:.4f} V")
    print(f"{'time (s)':>9s} {'A1 (V)':>8s} {'O1 (V)':>8s}")
    for index, time in enumerate(TIMES):
        print(f"{time:9.3g} {after[f'a1_{index}']:8.4f} {after[f'o1_{index}']:8.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

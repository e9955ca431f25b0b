#!/usr/bin/env python3
# ============================================================================
# pseudo_settle.py  biased pseudo-resistor on DIN over temperature
# ============================================================================

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from klover_sizer import spice  # noqa: E402

LIMITS = ROOT / "signoff/frontend.limits.toml"

# DIN as the discriminator plan sizes it: coupling capacitor and input pair together
C_DIN = 275e-15
VBL = 0.9
TEMPERATURES = (-40.0, 27.0, 85.0)

# replica diodes of 0.42/1 um carry I_BIAS; the pseudo-resistor devices are 0.42/8 um
I_BIAS = 0.136e-9
SETTLED = 0.5e-3
STARTS = (-0.3, 0.3)


def circuit(load):
    """The pseudo-resistor pair between VBL and DIN, each gate held by its own replica diode."""
    return "\n".join([
        "vdd vdd 0 1.8",
        f"vbl vbl 0 {VBL}",
        "xrp vbl gp gp vbl sky130_fd_pr__pfet_01v8 w=0.42 l=1",
        f"irp gp 0 {I_BIAS:g}",
        "xrn gn gn vbl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1",
        f"irn vdd gn {I_BIAS:g}",
        "xmp din gp vbl vbl sky130_fd_pr__pfet_01v8 w=0.42 l=8",
        "xmn din gn vbl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8",
        load,
    ])


def resistance(header, temp, folder):
    # the kit's default gmin of 1e-12 S would carry most of a picoampere here
    deck = "\n".join(["* pseudo-resistor small-signal resistance", header, circuit(f"vdin din 0 {VBL + 1e-4}"),
                      ".control", "option gmin=1e-18", f"option temp={temp}", "op",
                      "let din_current = -i(vdin)", "print din_current", ".endc", ".end", ""])
    printed = spice.printed(spice.run(deck, folder, name=f"resistance_{temp:g}"))
    return 1e-4 / abs(printed["din_current"])


def settling(header, temp, start, folder):
    target = VBL + math.copysign(SETTLED, start)
    deck = "\n".join(["* pseudo-resistor start-up from an offset", header, circuit(f"cdin din 0 {C_DIN:g}"),
                      f".ic v(din)={VBL + start}", ".control", "option gmin=1e-18", f"option temp={temp}",
                      "tran 5u 6m uic", f"meas tran settle_s when v(din)={target} cross=1", ".endc", ".end", ""])
    name = f"settle_{temp:g}_{'low' if start < 0 else 'high'}"
    printed = spice.printed(spice.run(deck, folder, name=name))
    if "settle_s" not in printed:
        raise spice.SpiceError(f"{name}: DIN never came within {SETTLED * 1e3:g} mV of VBL in 6 ms")
    return printed["settle_s"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time constant and start-up of a biased pseudo-resistor on DIN.")
    parser.add_argument("--work", default=str(ROOT / "build/studies/pseudo_settle"))
    args = parser.parse_args(argv)

    typical = [corner for corner in spice.corners(LIMITS) if corner.name == "tt"][0]
    header = "\n".join(spice.model_lines(typical))
    print(f"{'temp (C)':>8s} {'R (MOhm)':>9s} {'tau (us)':>9s} {'corner (Hz)':>11s} "
          f"{'from -0.3 V (ms)':>16s} {'from +0.3 V (ms)':>16s}")
    for temp in TEMPERATURES:
        folder = Path(args.work) / f"t{temp:g}"
        r = resistance(header, temp, folder)
        tau = r * C_DIN
        times = [settling(header, temp, start, folder) for start in STARTS]
        print(f"{temp:8.0f} {r / 1e6:9.0f} {tau * 1e6:9.0f} {1 / (2 * math.pi * tau):11.0f} "
              f"{times[0] * 1e3:16.2f} {times[1] * 1e3:16.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ============================================================================
# noise_tempco.py  the noise bench with the channel's resistors at the corner temperature
# ============================================================================
# signoff runs this for each corner and supply of the enc_250_tempco row. ngspice applies no
# temperature coefficient to the body of sky130_fd_pr__res_xhigh_po, so the noise bench
# (noise.sp) keeps the circuit's resistors at their 27 C value and scales only its noise-only
# elements. Here every xhigh_po segment of the extracted channel ($SIGNOFF_NETLIST), Rf and the
# shaper's alike, is scaled by the same ratio first (designs/frontend/conditions.py,
# RF_TEMPERATURE), so that the charge gain that divides the noise is the one at temperature.
# The deck is noise.sp itself; its figures are printed as it prints them.

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "designs/frontend"))

from conditions import rf_temperature_factor  # noqa: E402
from klover_sizer import bench, spice  # noqa: E402

DECK = ROOT / "benches/frontend/noise.sp"
NEEDED = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_CDET")


def deck_text(deck, header, netlist, cdet):
    """noise.sp with the corner's header, the scaled cells and the row's detector capacitance."""
    title, _, body = Path(deck).read_text().partition("\n")
    if not title.startswith("*"):
        raise spice.SpiceError(f"{deck}: the first line is not a title")
    try:
        body = bench.with_detector(body, cdet)
    except spice.SpiceError as error:
        raise spice.SpiceError(f"{deck}: {error}") from None
    body = bench.flat_names(body, Path(netlist).read_text())
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', body, ""])


def main(environ=None):
    environ = os.environ if environ is None else environ
    missing = [name for name in NEEDED if not environ.get(name)]
    if missing:
        print(f"noise_tempco: {', '.join(missing)} not set (signoff sets them)", file=sys.stderr)
        return 2
    folder = Path(environ["SIGNOFF_DIR"])
    try:
        celsius = float(environ["SIGNOFF_TEMP"])
        factor = rf_temperature_factor(celsius)
        text, count = bench.scaled_resistors(Path(environ["SIGNOFF_NETLIST"]).read_text(), factor)
        if not count:
            raise spice.SpiceError(f"{environ['SIGNOFF_NETLIST']} holds no xhigh_po segment to scale")
        scaled = folder / "scaled_cells.spice"
        scaled.write_text(text)
        deck = deck_text(DECK, environ["SIGNOFF_HEADER"], scaled, environ["SIGNOFF_CDET"])
        figures = spice.printed(spice.run(deck, folder / "run", name="noise_tempco"))
    except (OSError, ValueError, spice.SpiceError) as error:
        print(f"noise_tempco: {error}", file=sys.stderr)
        return 1
    if "enc_e" not in figures:
        print("noise_tempco: noise.sp printed no enc_e", file=sys.stderr)
        return 1
    print(f"r_scale = {factor:.4f}")
    print(f"r_segments = {count}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

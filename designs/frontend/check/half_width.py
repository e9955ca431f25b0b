#!/usr/bin/env python3
# ============================================================================
# half_width.py  ENC of the full and the halved input at every corner
# ============================================================================

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "designs/frontend"))

import conditions  # noqa: E402
from klover_sizer import check, record, spice  # noqa: E402

INPUT = re.compile(r"^(XM\d+ X IN GNDA GNDA sky130_fd_pr__nfet_01v8 L=\S+) W=(\S+) nf=(\d+)", re.M)


def halved(text):
    """The netlist with the input at half its fingers and width, as the input_half_width fault draws it."""
    match = INPUT.search(text)
    if not match:
        raise SystemExit("half_width: the netlist has no input device on IN")
    width, fingers = float(match[2]), int(match[3])
    return INPUT.sub(f"{match[1]} W={width / 2:g} nf={fingers // 2}", text, count=1)


def main(argv=None):
    parser = argparse.ArgumentParser(description="ENC behind the ideal CR-RC^2 at full and half input width.")
    parser.add_argument("--vdd", type=float, default=1.62)
    parser.add_argument("--out", default=str(ROOT / "build/check/half_width"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    found = record.read(check.RECORD)
    netlists = {"full": check.NETLIST, "half": out / "preamp_half.spice"}
    netlists["half"].write_text(halved(check.NETLIST.read_text()))

    # Rf at its corner temperature by hand, and the leakage's shot noise at that temperature
    def one(job):
        corner, width, cdet = job
        rf = found["passives"]["corners"][corner.name]["rf"] * conditions.rf_temperature_factor(corner.temp)
        params = check.noise_params(found, corner.name, corner.temp)
        params["rf_noise"] = rf
        deck = check.noise_deck(corner, args.vdd, cdet, params, netlist=netlists[width])
        folder = out / f"{corner.name}_{width}_{cdet}"
        return check._run(deck, folder, "enc", ("enc_e",))["enc_e"]

    corners = spice.corners(check.LIMITS)
    jobs = [(corner, width, cdet) for corner in corners for width in netlists for cdet in check.DETECTORS]
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = dict(zip([(corner.name, width, cdet) for corner, width, cdet in jobs], pool.map(one, jobs)))

    print(f"{'corner':14s} {'full 250':>9s} {'half 250':>9s} {'change':>7s} {'full 500':>9s} {'half 500':>9s} {'change':>7s}")
    for corner in corners:
        cells = []
        for cdet in check.DETECTORS:
            full, half = results[corner.name, "full", cdet], results[corner.name, "half", cdet]
            cells.append(f"{full:9.1f} {half:9.1f} {100 * (half / full - 1):+6.1f}%")
        print(f"{corner.name:14s} {' '.join(cells)}")


if __name__ == "__main__":
    main()

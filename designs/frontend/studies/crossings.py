#!/usr/bin/env python3
# ============================================================================
# crossings.py  channel benches at corners outside the locked list
# ============================================================================

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from klover_sizer import bench, spice  # noqa: E402

sys.path.insert(0, str(ROOT / "designs/frontend"))
from conditions import rf_temperature_factor  # noqa: E402

PARAMS = ROOT / "build/sizing/frontend_params.spice"
BENCHES = ROOT / "benches/frontend"

# The kit's own sections pair high and low R and C only with typical devices, so the
# header swaps the R and C parameter files into the device section (spice.model_lines).
CROSSINGS = [
    spice.Corner("ff_hot_lowrc", "ff", 1.62, 85.0, "low", "low"),
    spice.Corner("sf_hot", "sf", 1.62, 85.0),
]

RUNS = [
    ("pulse",     "250f", ("peak_1fc_ns", "peak_4fc_ns", "gain_mv_fc", "cal_ratio")),
    ("pulse",     "500f", ("peak_1fc_ns", "peak_4fc_ns")),
    ("noise",     "250f", ("enc_e", "rf_ohm")),
    ("linearity", "250f", ("nl_pct",)),
    ("loop",      "500f", ("pm_deg",)),
    ("loop",      "250f", ("pm_deg",)),
]


def scaled_netlist(netlist, corner, folder):
    """A copy of a netlist with every xhigh_po segment scaled to the corner's temperature.

    The noise bench reads its replicas from the unscaled sizes and scales them itself.
    """
    try:
        text, count = bench.scaled_resistors(Path(netlist).read_text(), rf_temperature_factor(corner.temp))
    except spice.SpiceError as error:
        raise SystemExit(f"crossings: {netlist}: {error}") from None
    if not count:
        raise SystemExit(f"crossings: {netlist} holds no xhigh_po segment")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / Path(netlist).name
    path.write_text(text)
    return path


def passive_probe(corner, folder):
    """Rf of four scaled segments and Cf as the corner loads them."""
    scale = rf_temperature_factor(corner.temp)
    segments = [f"xr{index} r{index} {'0' if index == 3 else f'r{index + 1}'} 0 "
                f"sky130_fd_pr__res_xhigh_po_0p35 l={{l_rf * {scale}}}" for index in range(4)]
    lines = ["* passives at the crossing", spice.header(corner), PARAMS.read_text(), "vr r0 0 0.1", *segments,
             "vc c 0 dc 0 ac 1", "xc c 0 sky130_fd_pr__cap_mim_m3_1 w={w_cf} l={l_cf}",
             ".control", "op", "let rf_kohm = 0.1 / abs(i(vr)) / 1e3", "echo rf_kohm = $&rf_kohm",
             "ac lin 1 1e6 1e6", "let cf_ff = abs(imag(i(vc))) / (2 * pi * 1e6) * 1e15", "echo cf_ff = $&cf_ff",
             ".endc", ".end", ""]
    return spice.printed(spice.run("\n".join(lines), folder, name="passives"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Short forms of the channel benches at two corner crossings.")
    parser.add_argument("--netlist", default=str(ROOT / "build/extracted/channel.spice"))
    parser.add_argument("--preamp", default=str(ROOT / "build/extracted/preamp.spice"))
    parser.add_argument("--out", default=str(ROOT / "build/studies/crossings"))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--locked", nargs="*", default=[], metavar="CORNER",
                        help="also run these corners of the limits file, with their resistors scaled the same way")
    args = parser.parse_args(argv)
    limits = {corner.name: corner for corner in spice.corners(ROOT / "signoff/frontend.limits.toml")}
    unknown = [name for name in args.locked if name not in limits]
    if unknown:
        raise SystemExit(f"crossings: no corner {', '.join(unknown)} in the limits file")
    crossings = CROSSINGS + [limits[name] for name in args.locked]
    out = Path(args.out)
    for path in (args.netlist, args.preamp, PARAMS):
        if not Path(path).is_file():
            raise SystemExit(f"crossings: {path} is missing (run make and make extract)")
    netlists = {(corner.name, kind): scaled_netlist(path, corner, out / corner.name / kind)
                for corner in crossings for kind, path in (("channel", args.netlist), ("preamp", args.preamp))}

    jobs = [(corner, vdd, deck, cdet, figures) for corner in crossings for vdd in (1.62, 1.8)
            for deck, cdet, figures in RUNS]

    def one(job):
        corner, vdd, deck, cdet, figures = job
        netlist = netlists[corner.name, "preamp" if deck == "loop" else "channel"]
        text = bench.assemble(BENCHES / f"{deck}.sp", corner, vdd, includes=[PARAMS], netlists=[netlist])
        try:
            text = bench.with_detector(text, cdet)
        except spice.SpiceError as error:
            return {figure: f"failed ({deck}.sp: {error})" for figure in figures}
        text = bench.flat_names(text, Path(netlist).read_text())
        try:
            printed = spice.printed(spice.run(text, out / f"{corner.name}_{vdd:g}_{deck}_{cdet}", name=deck))
        except spice.SpiceError as error:
            return {figure: f"failed ({error})" for figure in figures}
        return {figure: printed.get(figure, "not printed") for figure in figures}

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(one, jobs))
        probes = list(pool.map(lambda corner: passive_probe(corner, out / corner.name), crossings))

    for corner, probe in zip(crossings, probes):
        print(f"{corner.name}: {corner.process} devices, R and C {corner.res}, {corner.temp:g} C, "
              f"Rf {probe['rf_kohm']:.1f} kOhm, Cf {probe['cf_ff']:.2f} fF")
    for (corner, vdd, deck, cdet, figures), found in zip(jobs, results):
        cells = ", ".join(f"{figure} {value:.4g}" if isinstance(value, float) else f"{figure} {value}"
                          for figure, value in found.items())
        print(f"{corner.name:13s} {vdd:4.2f} V  {deck:9s} {cdet:5s} {cells}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ============================================================================
# sizing.py  sizes and predicted figures of the frontend cells
# ============================================================================

import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import disc
import preamp
import shaper
from conditions import FINGER, I_LEAK, ROOT, SUPPLIES, Tables, corners
from klover_sizer import headroom, lookup

# ----------------------------------------------------------------------------
# Cells in signal order
# ----------------------------------------------------------------------------

def size_cells(typical, tables_folder, work):
    """Sizes of every cell at tt, each cell after the one that drives it."""
    tables = Tables(typical, tables_folder)
    cells = {"preamp": preamp.size(tables, work / "passives")}
    cells["shaper"] = shaper.size(tables, cells["preamp"]["found"])
    return cells


def evaluate(job, cells, built, tables_folder):
    """Operating points and predicted figures of every cell at one corner and supply."""
    corner, vdd = job
    tables = Tables(corner, tables_folder)
    preamp_at = preamp.evaluate(tables, cells["preamp"], built[corner.name], vdd)
    shaper_at = shaper.evaluate(tables, cells["shaper"], built[corner.name], preamp_at, vdd)
    return preamp_at, shaper_at


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def record_preamp(record, sizes, built):
    fingers, sized, found = sizes["fingers"], sizes["sized"], sizes["found"]
    cf, rf, needed = sizes["cf"], sizes["rf"], sizes["i_in_needed"]
    cf_side, rf_length = sizes["cf_side"], sizes["rf_length"]

    record["choices"] = {name: dict(choice) for name, choice in preamp.DEVICES.items()}
    for name, choice in preamp.DEVICES.items():
        w = fingers[name] * FINGER
        record["devices"][name] = {"kind": choice["kind"], "w": w, "l": choice["l"], "fingers": fingers[name],
                                   "gm_id": sized[name]["gm_id"]}
        record["params"].update({f"w_{name}": w, f"l_{name}": choice["l"], f"nf_{name}": fingers[name]})

    record["passives"] = {
        "cf": {"w": cf_side, "l": cf_side, "c": cf, "per_um2": found["cf_per_um2"], "per_um": found["cf_per_um"]},
        "rf": {"segments": preamp.RF_SEGMENTS, "w": preamp.RF_WIDTH, "l": rf_length, "r": rf,
               "per_um": found["rf_per_um"], "heads": found["rf_heads"]},
        "corners": built,
    }
    record["params"].update({"w_cf": cf_side, "l_cf": cf_side, "l_rf": rf_length})

    casc_bias = preamp.CASC_BIAS
    record["bias"] = {**sizes["bias"], "casc_bias": {"w": casc_bias["finger"] * casc_bias["fingers"],
                                                     "l": casc_bias["l"], "fingers": casc_bias["fingers"]}}
    record["shaping"] = {"tau_s": preamp.TAU_SHAPER, "peaking_s": preamp.PEAKING, "c_shaper": preamp.C_SHAPER}
    record["noise"] = {"i_leak": I_LEAK, "rf_ohm": {name: entry["rf"] for name, entry in built.items()},
                       "input_current_needed": needed}
    record["reference"] = {"cf": cf, "rf": rf, "tau_feedback": preamp.TAU_FEEDBACK, "out_swing": preamp.OUT_SWING,
                           "i_in": preamp.I_IN, "i_in_needed": needed}


def record_shaper(record, sizes):
    devices = shaper.device_sizes(sizes["fingers"])
    resistors, capacitors = sizes["resistors"], sizes["capacitors"]
    record["shaper"] = {"devices": devices, "resistors": resistors, "capacitors": capacitors,
                        "stages": {name: dict(stage) for name, stage in shaper.STAGES.items()},
                        "tau_s": shaper.TAU, "c_disc": shaper.C_DISC, "i_bias": sizes["i_bias"]}
    for name, item in devices.items():
        record["params"].update({f"w_{name}": item["w"], f"l_{name}": item["l"], f"nf_{name}": item["fingers"]})
    for name, item in resistors.items():
        record["params"][f"l_{name}"] = item["l"]
    for name, item in capacitors.items():
        record["params"].update({f"w_{name}": item["w"], f"l_{name}": item["l"]})


def record_disc(record, sizes):
    record["disc"] = {key: value for key, value in sizes.items()}
    for name, item in sizes["devices"].items():
        record["params"].update({f"w_disc_{name}": item["w"], f"l_disc_{name}": item["l"],
                                 f"nf_disc_{name}": item["fingers"]})
    cc = sizes["capacitors"]["cc"]
    record["params"].update({"w_disc_cc": cc["w"], "l_disc_cc": cc["l"]})


def record_corner(record, corner, vdd, preamp_at, shaper_at):
    """The entry of one corner and supply, and the headroom shortfalls of every cell there."""
    key = f"{corner.name}@{vdd}"
    points = preamp_at["devices"]
    shaper_nodes, shaper_points, shaper_bias, values, channel, channel_parts, excursions, _ = shaper_at
    swing_short, _ = shaper.swing_margins(key, shaper_nodes, shaper_points, excursions)
    channel["idd_ua"] = preamp_at["figures"]["idd_ua"] + channel["shaper_idd_ua"]
    item, margin, needed = headroom.worst(key, vdd, points)
    record["corners"][key] = {
        "corner": corner.name, "vdd": vdd, "temp": corner.temp, "nodes": preamp_at["nodes"],
        "devices": {name: strip(point) for name, point in points.items()},
        "bias_devices": {name: strip(point) for name, point in preamp_at["diodes"].items()},
        "worst": {"item": item, "margin": margin, "needed": needed},
        "figures": preamp_at["figures"], "enc_parts": preamp_at["enc_parts"],
        "shaper": {"nodes": shaper_nodes, "values": values,
                   "devices": {name: strip(point) for name, point in shaper_points.items()},
                   "bias_device": strip(shaper_bias)},
        "channel": {"figures": channel, "enc_parts": channel_parts},
    }
    return headroom.check(key, vdd, points) + swing_short


def strip(point):
    return {key: value for key, value in point.items() if not callable(value)}


# ----------------------------------------------------------------------------
# Bench parameters
# ----------------------------------------------------------------------------

def write_bench_params(record, path):
    """Sizes and bias currents as .param lines for the benches' bias devices."""
    lines = ["* frontend_params.spice  generated by designs/frontend/sizing.py, do not edit"]
    values = dict(record["params"])
    casc_bias = record["bias"]["casc_bias"]
    values.update({"w_casc_bias": casc_bias["w"], "l_casc_bias": casc_bias["l"], "nf_casc_bias": casc_bias["fingers"]})
    values.update({name: record["bias"][name] for name in ("i_bleed", "i_load", "i_sf", "i_casc_bias")})
    values["c_shaper"] = record["shaping"]["c_shaper"]
    values["c_disc"] = record["shaper"]["c_disc"]
    values["i_sh"] = record["shaper"]["i_bias"]
    values.update({"i_disc": record["disc"]["i_tail"], "i_pr": record["disc"]["i_replica"],
                   "v_bl": record["disc"]["vbl"]})
    lines += [f".param {name:<13s} = {value:.6g}" for name, value in sorted(values.items())]
    lines += bench_bias_devices(record)
    path.write_text("\n".join(lines) + "\n")


def bench_bias_devices(record):
    """The benches' diode-connected bias devices as subcircuits with their sizes written out.

    ngspice evaluates a size given as an expression ({l_load}) to a hair under the value, and
    a size on one of the kit's bin edges (L = 0.25 um, fingers of 1 or 3 um) then takes the
    lower bin, whose current differs by up to 10 % away from tt. Written as numbers, the
    sizes select the bins of the drawn devices and of the tables.
    """
    devices = {
        "bias_bleed": record["devices"]["bleed"],
        "bias_load":  record["devices"]["load"],
        "bias_sink":  record["devices"]["sink"],
        "bias_casc":  dict(record["bias"]["casc_bias"], kind="n"),
        "bias_sh":    record["shaper"]["devices"]["first_load"],
        "bias_disc":  record["disc"]["devices"]["tail"],
        "bias_pr":    record["disc"]["devices"]["prs"],
    }
    lines = ["", "* diode-connected bias devices of the benches, ports d g s b"]
    for name, device in devices.items():
        model = "sky130_fd_pr__nfet_01v8" if device["kind"] == "n" else "sky130_fd_pr__pfet_01v8"
        lines += [f".subckt {name} d g s b",
                  f"xm d g s b {model} l={device['l']:.6g} w={device['w']:.6g} nf={device['fingers']:d}", ".ends"]
    return lines


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def report(record):
    print(f"{'corner':17s} {'worst margin':>22s} {'gain':>6s} {'rise':>5s} {'a0':>5s} {'gbw':>5s} {'pm250':>6s} {'pm500':>6s}"
          f" {'wired':>6s}"
          f" {'enc250':>7s} {'enc500':>7s} {'idd':>5s}")
    for key, entry in record["corners"].items():
        worst, figures = entry["worst"], entry["figures"]
        print(f"{key:17s} {worst['item']:14s} {1e3 * (worst['margin'] - worst['needed']):5.1f} mV"
              f" {figures['gain_mv_fc']:6.1f} {figures['rise_ns']:5.2f} {figures['a0']:5.0f} {figures['gbw_hz'] / 1e9:5.2f}"
              f" {figures['pm_250_deg']:6.1f} {figures['pm_500_deg']:6.1f} {figures['pm_500_wired_deg']:6.1f}"
              f" {figures['enc_250_e']:7.1f}"
              f" {figures['enc_500_e']:7.1f} {figures['idd_ua']:5.1f}")


def report_channel(record):
    print(f"{'channel':17s} {'peaking':>8s} {'at 500':>7s} {'wired':>6s} {'gain':>6s} {'enc250':>7s} {'at T':>6s}"
          f" {'enc500':>7s} {'idd':>6s}")
    for key, entry in record["corners"].items():
        figures = entry["channel"]["figures"]
        print(f"{key:17s} {figures['peaking_250_ns']:8.2f} {figures['peaking_500_ns']:7.2f}"
              f" {figures['peaking_500_wired_ns']:6.2f} {figures['gain_mv_fc']:6.1f}"
              f" {figures['enc_250_e']:7.1f} {figures['enc_250_rf_temp_e']:6.1f} {figures['enc_500_e']:7.1f}"
              f" {figures['idd_ua']:6.1f}")


def report_disc(record):
    print(f"{'disc':17s} {'offset':>7s} {'in fC':>6s} {'coupl':>6s} {'corner':>7s} {'R':>7s} {'idd':>5s}"
          f" {'total':>6s} {'delay':>6s} {'at 3fC':>6s}")
    for key, entry in record["corners"].items():
        found = entry["disc"]
        total = entry["channel"]["figures"]["idd_with_disc_ua"]
        delays = [f"{found[name]:6.2f}" if found[name] is not None else f"{'none':>6s}" for name in disc.DELAY_CHARGES]
        print(f"{key:17s} {found['offset_v'] * 1e3:7.2f} {found['offset_fc']:6.3f} {found['coupling']:6.3f}"
              f" {found['high_pass_hz']:7.0f} {found['pseudo_ohm'] / 1e6:7.0f} {found['idd_ua']:5.1f} {total:6.1f}"
              f" {' '.join(delays)}")
    for key, entry in record["corners"].items():
        for name, found in entry["disc"]["delay_parts"].items():
            if found["delay_ns"] is None:
                print(f"{key:17s} {name}: no fire, {found['reason']}")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the frontend cells from the gm/ID tables.")
    parser.add_argument("--out", default=str(ROOT / "build/sizing/frontend.json"))
    parser.add_argument("--work", default=str(ROOT / "build/sizing/runs"))
    parser.add_argument("--tables", default=str(lookup.TABLES))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    work = Path(args.work)

    listed, typical = corners()
    cells = size_cells(typical, args.tables, work)

    # every corner and supply
    rf_length, cf_side = cells["preamp"]["rf_length"], cells["preamp"]["cf_side"]
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        built = dict(zip([corner.name for corner in listed],
                         pool.map(lambda corner: preamp.passives(corner, work / "passives", rf_length, cf_side),
                                  listed)))
        jobs = [(corner, vdd) for corner in listed for vdd in SUPPLIES]
        results = list(pool.map(lambda job: evaluate(job, cells, built, args.tables), jobs))

    record = {"generator": "designs/frontend/sizing.py", "block": "frontend", "finger_width": FINGER,
              "devices": {}, "params": {}, "corners": {}}
    record_preamp(record, cells["preamp"], built)
    record_shaper(record, cells["shaper"])
    short = []
    for (corner, vdd), (preamp_at, shaper_at) in zip(jobs, results):
        short += record_corner(record, corner, vdd, preamp_at, shaper_at)

    # the discriminator holds its offset at the lowest SHOUT gain of the threshold corners
    gains = {key: entry["channel"]["figures"]["gain_mv_fc"] for key, entry in record["corners"].items()}
    lowest = min(gain for key, gain in gains.items() if key.split("@")[0] in disc.THRESHOLD_CORNERS)
    cells["disc"] = disc.size(Tables(typical, args.tables), lowest, built[typical.name])
    record_disc(record, cells["disc"])
    shapes = {f"{corner.name}@{vdd}": disc.pulse_shape(*shaper_at[-1]) for (corner, vdd), (_, shaper_at) in
              zip(jobs, results)}
    for corner, vdd in jobs:
        key = f"{corner.name}@{vdd}"
        found = disc.evaluate(Tables(corner, args.tables), cells["disc"], vdd, gains[key], shapes[key])
        record["corners"][key]["disc"] = found
        record["corners"][key]["channel"]["figures"]["idd_with_disc_ua"] = \
            record["corners"][key]["channel"]["figures"]["idd_ua"] + found["idd_ua"]
        short += disc.shortfalls(key, corner.name, found)

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    if short:
        for item in sorted(short, key=lambda item: item.margin - item.needed):
            print(f"sizing: {item}", file=sys.stderr)
        raise SystemExit(f"sizing: the headroom budget does not close ({len(short)} shortfalls)")
    out.write_text(json.dumps(record, indent=2, sort_keys=True) + "\n")
    write_bench_params(record, out.with_name("frontend_params.spice"))
    report(record)
    report_channel(record)
    report_disc(record)
    print(f"sizing: wrote {out}")


if __name__ == "__main__":
    main()

# ============================================================================
# check.py  predicted figures against the netlist as built
# ============================================================================

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import bench, spice
from . import record as record_file

ROOT          = Path(__file__).resolve().parents[1]
RECORD        = ROOT / "build/sizing/frontend.json"
PARAMS        = ROOT / "build/sizing/frontend_params.spice"
NETLIST       = ROOT / "build/netlist/preamp.spice"
CHANNEL       = ROOT / "build/netlist/channel.spice"
LIMITS        = ROOT / "signoff/frontend.limits.toml"
OUT           = ROOT / "build/check"
OP_DECK       = ROOT / "designs/frontend/check/op.sp"
ENC_DECK      = ROOT / "designs/frontend/check/enc.sp"
PULSE         = ROOT / "benches/frontend/preamp_pulse.sp"
LOOP          = ROOT / "benches/frontend/loop.sp"
CHANNEL_OP    = ROOT / "designs/frontend/check/channel_op.sp"
CHANNEL_PULSE = ROOT / "benches/frontend/pulse.sp"
CHANNEL_NOISE = ROOT / "benches/frontend/noise.sp"
DISC          = ROOT / "build/netlist/disc.spice"
DISC_OP       = ROOT / "designs/frontend/check/disc_op.sp"
DISC_STEP     = ROOT / "designs/frontend/check/disc_step.sp"
DISC_DELAY    = ROOT / "designs/frontend/check/disc_delay.sp"

CORNER    = "tt"
SUPPLIES  = (1.62, 1.8)
DETECTORS = (250, 500)
CELL      = "preamp"

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
KELVIN    = 273.15

# device of the record, and the net on its gate
DEVICES = {
    "in":    "IN",
    "casc":  "VB_CASC",
    "bleed": "VB_BLEED",
    "load":  "VB_LOAD",
    "sf":    "Y",
    "sink":  "VB_SF",
}
QUANTITIES = ("id", "gm", "vgs")

# shaper device of the record, and the nets on its gate and drain in the shaper cell
SHAPER_DEVICES = {
    "first_in":    ("A1",    "O1"),
    "first_load":  ("VB_SH", "O1"),
    "second_in":   ("A2",    "O2"),
    "second_load": ("VB_SH", "O2"),
    "third_in":    ("A3",    "OUT"),
    "third_load":  ("VB_SH", "OUT"),
}

# The pseudo-resistor, its replica diode and the replica's source carry 0.1 nA or less, and the
# pseudo-resistor sits at zero VDS with no current or gm to compare a relative deviation against.
# They are left out of the operating-point lines, as the discriminator's are, and their
# conductance is checked through the channel's gain and ENC.
SHAPER_UNCOMPARED = ("pseudo", "replica", "replica_source")

# discriminator device of the record, and the nets on its gate and drain; the sink is read with
# DIN under VTH, where the cell's current is taken, and the others with the pair balanced
DISC_DEVICES = {
    "in":   ("DIN",     "D1"),
    "load": ("D1",      "D1"),
    "tail": ("VB_DISC", "TAIL"),
    "sink": ("VB_DISC", "O2"),
}

# figure of the channel, and its key among the record's channel figures
CHANNEL_FIGURES = {
    "channel.peaking_ns": "peaking_250_ns",
    "channel.gain_mv_fc": "gain_mv_fc",
    "channel.enc_250_e":  "enc_250_e",
    "channel.idd_ua":     "idd_ua",
}


# figure of the discriminator, its key among the record's disc figures and the scale to its unit
DISC_FIGURES = {
    "disc.offset_mv": ("offset_v", 1e3),
    "disc.idd_ua":    ("idd_ua", 1.0),
    "disc.coupling":  ("coupling", 1.0),
    "disc.delay_ns":     ("delay_ns", 1.0),
    "disc.delay_3fc_ns": ("delay_3fc_ns", 1.0),
}

# the delay deck's pulses: the charge of each in fC and where it starts, on the DC level of SHOUT,
# with VTH over VBL at THRESHOLD_FC of the predicted DIN gain
DELAY_PULSES = ((1.0, 5e-9), (3.0, 105e-9))
DELAY_LEVEL  = 0.7
THRESHOLD_FC = 0.7

# the offset spread is sampled in one operating-point run of this many pairs, each with its own draw
OFFSET_SAMPLES = 200
OFFSET_SEED    = 3301


class CheckError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Tolerances
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Tolerance:
    limit:    float
    relative: bool = True

    @property
    def unit(self):
        return "%" if self.relative else "deg"


TOLERANCES = {f"{device}.{quantity}": Tolerance(2.0) for device in DEVICES for quantity in QUANTITIES}
TOLERANCES |= {f"shaper.{device}.{quantity}": Tolerance(2.0) for device in SHAPER_DEVICES for quantity in QUANTITIES}
TOLERANCES |= {f"disc.{device}.{quantity}": Tolerance(2.0) for device in DISC_DEVICES for quantity in QUANTITIES}
TOLERANCES |= {
    "idd_ua":             Tolerance(3.0),
    "gain_mv_fc":         Tolerance(5.0),
    # The peaking-time tolerance is the table's only one for a time, so the
    # rise time and both crossover frequencies are held to it.
    "rise_ns":            Tolerance(10.0),
    "fc_250_hz":          Tolerance(10.0),
    "fc_500_hz":          Tolerance(10.0),
    "pm_250_deg":         Tolerance(3.0, relative=False),
    "pm_500_deg":         Tolerance(3.0, relative=False),
    "enc_250_e":          Tolerance(5.0),
    "enc_500_e":          Tolerance(5.0),
    # the input device's own thermal and flicker parts of ENC, each compared alone
    "enc_in_thermal_250_e": Tolerance(10.0),
    "enc_in_flicker_250_e": Tolerance(10.0),
    "enc_in_thermal_500_e": Tolerance(10.0),
    "enc_in_flicker_500_e": Tolerance(10.0),
    "channel.peaking_ns": Tolerance(10.0),
    "channel.gain_mv_fc": Tolerance(5.0),
    "channel.enc_250_e":  Tolerance(5.0),
    "channel.idd_ua":     Tolerance(3.0),
    "disc.offset_mv":     Tolerance(25.0),
    "disc.idd_ua":        Tolerance(3.0),
    # the share of the pulse that reaches DIN is a charge gain, so it takes the gain's tolerance
    "disc.coupling":      Tolerance(5.0),
    "disc.delay_ns":      Tolerance(10.0),
    "disc.delay_3fc_ns":  Tolerance(10.0),
}
PREDICTED_ONLY = ("gbw_hz",)

# operating-point lines, compared at every corner of the limits file; the others at tt alone
OPERATING = (*(f"{device}.{quantity}" for device in DEVICES for quantity in QUANTITIES),
             *(f"shaper.{device}.{quantity}" for device in SHAPER_DEVICES for quantity in QUANTITIES),
             *(f"disc.{device}.{quantity}" for device in DISC_DEVICES for quantity in QUANTITIES),
             "idd_ua", "channel.idd_ua", "disc.idd_ua")


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _number(value):
    return f"{value:#.4g}"


def _walk(record, path):
    """The value at a path of the record, or (None, the reason there is none)."""
    value = record
    for depth, part in enumerate(path):
        if not isinstance(value, dict) or part not in value:
            return None, f"the record has no {'.'.join(path[:depth + 1])}"
        value = value[part]
    return value, None


def _finite(value, source):
    """(value, None) for a finite number, else (None, what the source gave instead)."""
    if not _is_number(value):
        return None, f"{source} {value!r}, not a number"
    if not math.isfinite(value):
        return None, f"{source} {value}"
    return float(value), None


def predicted(record, key, figure):
    """(value, None) for a figure of the record at a corner key, or (None, the reason there is none)."""
    if figure in DISC_FIGURES:
        name, scale = DISC_FIGURES[figure]
        value, reason = _walk(record, ("corners", key, "disc", name))
        if reason:
            return None, reason
        value, reason = _finite(value, "the record holds")
        return (None, reason) if reason else (value * scale, None)
    if figure in CHANNEL_FIGURES:
        path = ("corners", key, "channel", "figures", CHANNEL_FIGURES[figure])
    elif figure.count(".") == 2:
        cell, device, quantity = figure.split(".")
        path = ("corners", key, cell, "devices", device, quantity)
    elif "." in figure:
        device, quantity = figure.split(".")
        path = ("corners", key, "devices", device, quantity)
    else:
        path = ("corners", key, "figures", figure)
    value, reason = _walk(record, path)
    return (None, reason) if reason else _finite(value, "the record holds")


def _simulated(simulated, key, figure):
    found = simulated.get(key, {})
    if figure not in found:
        return None, "not simulated"
    value = found[figure]
    if isinstance(value, str):
        return None, value
    return _finite(value, "the simulation gave")


def _deviation(prediction, simulation, tolerance):
    if not tolerance.relative:
        return simulation - prediction, None
    if prediction == 0:
        return None, "the predicted value is zero, so no relative deviation exists"
    return 100 * (simulation - prediction) / abs(prediction), None


def compare(record, simulated, supplies=SUPPLIES, corner=CORNER, corners=None):
    """Report lines and the number of failed lines for a record against simulated figures.

    simulated maps a corner key (tt@1.8) to {figure: number}; a string in place
    of a number is the reason that the figure could not be simulated. The
    operating-point lines are compared at every corner of corners (default:
    corner alone), the other lines at corner.
    """
    keys = [f"{corner}@{vdd:g}" for vdd in supplies]
    everywhere = [f"{name}@{vdd:g}" for name in (corners or [corner]) for vdd in supplies]
    lines, worst_lines, failures = [], [], 0

    for figure, tolerance in TOLERANCES.items():
        limit = f"(tolerance {tolerance.limit:g} {tolerance.unit})"
        worst = None
        for key in (everywhere if figure in OPERATING else keys):
            prediction, reason = predicted(record, key, figure)
            if reason is None:
                simulation, reason = _simulated(simulated, key, figure)
            if reason is None:
                deviation, reason = _deviation(prediction, simulation, tolerance)
            if reason is not None:
                lines.append(f"FAIL {figure} at {key}: {reason}")
                failures += 1
                continue
            verdict = "PASS" if abs(deviation) <= tolerance.limit else "FAIL"
            failures += verdict == "FAIL"
            lines.append(f"{verdict} {figure} at {key}: predicted {_number(prediction)}, "
                         f"simulated {_number(simulation)}, off {deviation:+.1f} {tolerance.unit} {limit}")
            if worst is None or abs(deviation) > abs(worst[0]):
                worst = (deviation, key)
        if worst is None:
            worst_lines.append(f"worst {figure}: not computed at any corner and supply")
        else:
            worst_lines.append(f"worst {figure}: {worst[0]:+.1f} {tolerance.unit} at {worst[1]} {limit}")

    for figure in PREDICTED_ONLY:
        for key in keys:
            prediction, reason = predicted(record, key, figure)
            if reason is not None:
                lines.append(f"FAIL {figure} at {key}: {reason}")
                failures += 1
            else:
                lines.append(f"INFO {figure} at {key}: predicted {_number(prediction)}, "
                             f"not compared (the simulation has no direct measure of it)")

    for device in uncovered(record):
        lines.append(f"FAIL shaper.{device}: the record's device has no operating-point line")
        failures += 1

    lines += worst_lines
    lines.append(verdict_line(failures))
    return lines, failures


def uncovered(record):
    """Shaper devices of the record that neither have operating-point lines nor are left out by name."""
    devices, reason = _walk(record, ("shaper", "devices"))
    if reason or not isinstance(devices, dict):
        return []
    return [device for device in devices if device not in SHAPER_DEVICES and device not in SHAPER_UNCOMPARED]


def verdict_line(failures):
    if not failures:
        return "check-sizing: PASS"
    return f"check-sizing: FAIL ({failures} figure{'s' if failures != 1 else ''})"


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def load_record(path):
    try:
        return record_file.read(path)
    except record_file.RecordError as error:
        raise CheckError(str(error)) from None


def _record_number(record, *path):
    value, reason = _walk(record, path)
    if reason:
        raise CheckError(f"the record has no {'.'.join(path)}")
    if not _is_number(value) or not math.isfinite(value) or value <= 0:
        raise CheckError(f"the record's {'.'.join(path)} is {value!r}, not a positive number")
    return float(value)


def noise_params(record, corner=CORNER, celsius=27.0):
    """Shaper time constant, Rf's noise resistance and the resistance whose 4kT/R is the leakage's 2qI."""
    thermal = BOLTZMANN * (celsius + KELVIN)
    leakage = _record_number(record, "noise", "i_leak")
    return {
        "tau_shaper": _record_number(record, "shaping", "tau_s"),
        "rf_noise":   _record_number(record, "noise", "rf_ohm", corner),
        "r_shot":     2 * thermal / (CHARGE * leakage),
    }


# ----------------------------------------------------------------------------
# Devices in the netlist
# ----------------------------------------------------------------------------

def subcircuits(text):
    """Body of every .subckt of a netlist by its lower-case name, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    return {match[1].lower(): match[2]
            for match in re.finditer(r"^\.subckt\s+(\w+)[^\n]*\n(.*?)^\.ends", text, re.S | re.M | re.I)}


def probes(text, cell=CELL, instance="xdut", devices=None):
    """ngspice path of each device of the record, found by the net on its gate, or its gate and drain.

    devices maps a device to its gate net, or to (gate, drain); the default is the preamplifier's.
    """
    devices = DEVICES if devices is None else devices
    body = subcircuits(text).get(cell.lower())
    if body is None:
        raise CheckError(f"the netlist has no subcircuit {cell}")
    wanted = {device: (nets, None) if isinstance(nets, str) else tuple(nets) for device, nets in devices.items()}

    found = {device: [] for device in devices}
    for line in body.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        first = next((index for index, word in enumerate(words) if "=" in word), len(words))
        nodes, model = words[1:first - 1], words[first - 1]
        if len(nodes) != 4 or not re.fullmatch(r"sky130_fd_pr__[np]fet\w*", model, re.I):
            continue
        for device, (gate, drain) in wanted.items():
            if nodes[1].lower() == gate.lower() and (drain is None or nodes[0].lower() == drain.lower()):
                found[device].append((words[0].lower(), model.lower()))

    paths = {}
    for device, instances in found.items():
        gate, drain = wanted[device]
        where = f"the gate on {gate}" + (f" and the drain on {drain}" if drain else "")
        if not instances:
            raise CheckError(f"device {device}: no transistor of {cell} has {where}")
        if len(instances) > 1:
            names = ", ".join(name for name, _ in instances)
            raise CheckError(f"device {device}: {len(instances)} transistors of {cell} have {where} ({names})")
        name, model = instances[0]
        paths[device] = f"m.{instance}.{name}.m{model}"
    return paths


def instance_of(text, cell, inside):
    """Name of the one instance of a cell inside another cell of a netlist."""
    body = subcircuits(text).get(inside.lower())
    if body is None:
        raise CheckError(f"the netlist has no subcircuit {inside}")
    names = [line.split()[0].lower() for line in body.splitlines()
             if line.split() and line.split()[0].lower().startswith("x") and line.split()[-1].lower() == cell.lower()]
    if len(names) != 1:
        raise CheckError(f"{inside} holds {len(names)} instances of {cell}, one expected")
    return names[0]


def device_prelude(paths):
    """A control block that sets dev_NAME to each device's path, for the decks' @ lookups."""
    return "\n".join([".control", *(f"set dev_{device} = {path}" for device, path in paths.items()), ".endc", ""])


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def _deck(deck, corner, vdd, params, netlist, values=None, prelude=""):
    """A bench made runnable, with the check's .param lines last so that they win."""
    return _deck_tail(bench.assemble(deck, corner, vdd, includes=[params], netlists=[netlist]), values, prelude)


def _deck_tail(text, values=None, prelude=""):
    title, _, body = text.partition("\n")
    body = re.sub(r"(?im)^\.end\s*\Z", "", body.rstrip() + "\n")
    tail = [f".param {name}={value}" for name, value in (values or {}).items()]
    # signoff closes its .param lines with a spare one, because ngspice can lose
    # one of the last redefined parameters where it stands without braces.
    tail.append(".param check_spare=0")
    return "\n".join([title, prelude + body.rstrip(), *tail, ".end", ""])


def _run(text, folder, name, wanted):
    values = spice.printed(spice.run(text, folder, name=name))
    missing = [figure for figure in wanted if figure not in values]
    if missing:
        raise CheckError(f"ngspice printed no {', '.join(missing)} (see {Path(folder) / name}.log)")
    return values


def operating_point(corner, vdd, folder, params=PARAMS, netlist=NETLIST, deck=OP_DECK):
    if not Path(netlist).is_file():
        raise CheckError(f"{netlist}: missing (run make netlists)")
    prelude = device_prelude(probes(Path(netlist).read_text()))
    figures = [f"{device}.{quantity}" for device in DEVICES for quantity in QUANTITIES] + ["idd_ua"]
    values = _run(_deck(deck, corner, vdd, params, netlist, prelude=prelude), folder, "op", figures)
    return {figure: values[figure] for figure in figures}


def pulse(corner, vdd, folder, params=PARAMS, netlist=NETLIST, deck=PULSE):
    values = _run(_deck(deck, corner, vdd, params, netlist), folder, Path(deck).stem, ("gain_mv_fc", "rise_ns"))
    return {"gain_mv_fc": values["gain_mv_fc"], "rise_ns": values["rise_ns"]}


def loop(corner, vdd, cdet, folder, params=PARAMS, netlist=NETLIST, deck=LOOP):
    text = _deck(deck, corner, vdd, params, netlist, {"cdet": f"{cdet}f"})
    values = _run(text, folder, Path(deck).stem, ("pm_deg", "fc_mhz"))
    return {f"pm_{cdet}_deg": values["pm_deg"], f"fc_{cdet}_hz": 1e6 * values["fc_mhz"]}


def noise_deck(corner, vdd, cdet, noise_values, params=PARAMS, netlist=NETLIST, deck=ENC_DECK):
    """The ENC deck at one detector capacitance, told the path of the input device."""
    if not Path(netlist).is_file():
        raise CheckError(f"{netlist}: missing (run make netlists)")
    prelude = f".control\nset dev_in = {probes(Path(netlist).read_text())['in']}\n.endc\n"
    values = {"cdet": f"{cdet}f"} | {name: f"{value:.9g}" for name, value in noise_values.items()}
    return _deck(deck, corner, vdd, params, netlist, values, prelude=prelude)


def noise(corner, vdd, cdet, folder, record, params=PARAMS, netlist=NETLIST, deck=ENC_DECK):
    text = noise_deck(corner, vdd, cdet, noise_params(record, corner.name), params, netlist, deck)
    printed = _run(text, folder, "enc", ("enc_e", "in_thermal_e", "in_flicker_e"))
    return {f"enc_{cdet}_e": printed["enc_e"], f"enc_in_thermal_{cdet}_e": printed["in_thermal_e"],
            f"enc_in_flicker_{cdet}_e": printed["in_flicker_e"]}


# ----------------------------------------------------------------------------
# Channel decks
# ----------------------------------------------------------------------------

def channel_supply(corner, vdd, folder, params=PARAMS, netlist=CHANNEL, deck=CHANNEL_OP):
    """The channel's current and the operating point of every shaper device."""
    if not Path(netlist).is_file():
        raise CheckError(f"{netlist}: missing (run make netlists)")
    text = Path(netlist).read_text()
    paths = probes(text, "shaper", f"xdut.{instance_of(text, 'shaper', 'channel')}", SHAPER_DEVICES)
    devices = [f"{device}.{quantity}" for device in SHAPER_DEVICES for quantity in QUANTITIES]
    values = _run(_deck(deck, corner, vdd, params, netlist, prelude=device_prelude(paths)), folder, Path(deck).stem,
                  ["idd_ua", *devices])
    return {"channel.idd_ua": values["idd_ua"], **{f"shaper.{figure}": values[figure] for figure in devices}}


def channel_pulse(corner, vdd, folder, params=PARAMS, netlist=CHANNEL, deck=CHANNEL_PULSE):
    text = _deck(deck, corner, vdd, params, netlist, {"cdet": "250f"})
    values = _run(text, folder, Path(deck).stem, ("peak_1fc_ns", "gain_mv_fc"))
    return {"channel.peaking_ns": values["peak_1fc_ns"], "channel.gain_mv_fc": values["gain_mv_fc"]}


def channel_noise(corner, vdd, folder, params=PARAMS, netlist=CHANNEL, deck=CHANNEL_NOISE):
    text = _deck(deck, corner, vdd, params, netlist, {"cdet": "250f"})
    values = _run(text, folder, Path(deck).stem, ("enc_e",))
    return {"channel.enc_250_e": values["enc_e"]}


# ----------------------------------------------------------------------------
# Discriminator offset
# ----------------------------------------------------------------------------

def offset_deck(record, corner, vdd, samples=OFFSET_SAMPLES, seed=OFFSET_SEED):
    """Input pairs of the discriminator, each with its mirror load and tail, as unity-gain buffers.

    Every buffer holds its own mismatch draw, so O1 - VBL of each is one sample of the offset.
    """
    sized, reason = _walk(record, ("disc",))
    if reason:
        raise CheckError(reason)
    try:
        devices, vbl, current = sized["devices"], float(sized["vbl"]), float(sized["i_tail"])
        pair, load, tail = devices["in"], devices["load"], devices["tail"]
    except (KeyError, TypeError, ValueError) as error:
        raise CheckError(f"the record's disc entry lacks {error}") from None
    lines = [f"* discriminator offset, {samples} pairs", *spice.model_lines(corner, mismatch=True),
             f".temp {corner.temp}", f".option seed={seed}", f"vdda vdda 0 {vdd}", f"vbl vbl 0 {vbl}",
             f"ibias vdda vb {current:g}",
             f"xbias vb vb 0 0 sky130_fd_pr__nfet_01v8 w={tail['w']} l={tail['l']} nf={tail['fingers']}"]
    for index in range(samples):
        lines += [
            f"xin{index} d{index} vbl t{index} 0 sky130_fd_pr__nfet_01v8 w={pair['w']} l={pair['l']} "
            f"nf={pair['fingers']}",
            f"xref{index} o{index} o{index} t{index} 0 sky130_fd_pr__nfet_01v8 w={pair['w']} l={pair['l']} "
            f"nf={pair['fingers']}",
            f"xdio{index} d{index} d{index} vdda vdda sky130_fd_pr__pfet_01v8 w={load['w']} l={load['l']} "
            f"nf={load['fingers']}",
            f"xout{index} o{index} d{index} vdda vdda sky130_fd_pr__pfet_01v8 w={load['w']} l={load['l']} "
            f"nf={load['fingers']}",
            f"xtail{index} t{index} vb 0 0 sky130_fd_pr__nfet_01v8 w={tail['w']} l={tail['l']} "
            f"nf={tail['fingers']}",
        ]
    lines += [".control", "op"]
    lines += [f"echo offset_{index} = \"$&v(o{index})\"" for index in range(samples)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), vbl


def spread(values, samples=OFFSET_SAMPLES):
    """Sample standard deviation of exactly samples finite values, refused otherwise."""
    if len(values) != samples:
        raise CheckError(f"{len(values)} offset samples, {samples} expected")
    if not all(_is_number(value) and math.isfinite(value) for value in values):
        raise CheckError("an offset sample is not a finite number")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def disc_supply(corner, vdd, folder, params=PARAMS, netlist=DISC, deck=DISC_OP):
    """The discriminator's current and the operating point of its analog devices."""
    if not Path(netlist).is_file():
        raise CheckError(f"{netlist}: missing (run make netlists)")
    paths = probes(Path(netlist).read_text(), "disc", "xdut", DISC_DEVICES)
    devices = [f"{device}.{quantity}" for device in DISC_DEVICES for quantity in QUANTITIES]
    values = _run(_deck(deck, corner, vdd, params, netlist, prelude=device_prelude(paths)), folder, Path(deck).stem,
                  ["idd_ua", *devices])
    return {"disc.idd_ua": values["idd_ua"], **{f"disc.{figure}": values[figure] for figure in devices}}


def disc_coupling(corner, vdd, folder, params=PARAMS, netlist=DISC, deck=DISC_STEP):
    if not Path(netlist).is_file():
        raise CheckError(f"{netlist}: missing (run make netlists)")
    values = _run(_deck(deck, corner, vdd, params, netlist), folder, Path(deck).stem, ("coupling",))
    return {"disc.coupling": values["coupling"]}


def pulse_source(record, key):
    """The delay deck's IN source: the record's 1 fC SHOUT pulse at key, scaled and placed as DELAY_PULSES."""
    shape, reason = _walk(record, ("corners", key, "disc", "shout_pulse"))
    if reason:
        raise CheckError(reason)
    try:
        times = [float(value) * 1e-9 for value in shape["times_ns"]]
        volts = [float(value) * 1e-3 for value in shape["mv_per_fc"]]
    except (KeyError, TypeError, ValueError) as error:
        raise CheckError(f"the record's SHOUT pulse at {key} is unreadable ({error})") from None
    usable = (len(times) == len(volts) and len(times) >= 2 and all(map(math.isfinite, times + volts))
              and all(later > earlier for earlier, later in zip(times, times[1:])) and times[0] >= 0)
    if not usable:
        raise CheckError(f"the record's SHOUT pulse at {key} is not a rising list of finite points")

    starts = [start for _, start in DELAY_PULSES]
    if any(start + times[-1] >= following for start, following in zip(starts, starts[1:])):
        raise CheckError(f"the record's SHOUT pulse at {key} outlasts the gap between the deck's pulses")

    points = [(0.0, DELAY_LEVEL)]
    for charge, start in DELAY_PULSES:
        points += [(start + time, DELAY_LEVEL + charge * volt) for time, volt in zip(times, volts)]
    lines = ["* predicted SHOUT pulses of the record, written by klover_sizer/check.py", "vin in 0 pwl("]
    lines += [f"+ {time:.6e} {volt:.6e}" for time, volt in points]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def disc_delay(record, corner, vdd, folder, params=PARAMS, netlist=DISC, deck=DISC_DELAY):
    """Delay of 1 fC and of 3 fC over THRESHOLD_FC, each a number or the reason that there is none."""
    if not Path(netlist).is_file():
        raise CheckError(f"{netlist}: missing (run make netlists)")
    key = f"{corner.name}@{vdd:g}"
    gain, reason = _walk(record, ("corners", key, "disc", "gain_din_mv_fc"))
    if not reason:
        gain, reason = _finite(gain, "the record holds DIN gain")
    if reason:
        raise CheckError(reason)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / "pulse.spice"
    source.write_text(pulse_source(record, key))
    text = bench.assemble(deck, corner, vdd, includes=[params, source], netlists=[netlist])
    text = _deck_tail(text, {"vth_step": f"{THRESHOLD_FC * gain * 1e-3:.6g}"})
    printed = spice.printed(spice.run(text, folder, name=Path(deck).stem))

    found = {}
    for figure, name, fired in (("disc.delay_ns", "delay_ns", "fired_1fc"),
                                ("disc.delay_3fc_ns", "delay_3fc_ns", "fired_3fc")):
        if name in printed:
            found[figure] = printed[name]
        elif printed.get(fired) == 0:
            found[figure] = f"OUT did not fire (ngspice printed {fired} = 0)"
        else:
            found[figure] = f"ngspice printed no {name} (see {folder / Path(deck).stem}.log)"
    return found


def disc_offset(record, corner, vdd, folder, samples=OFFSET_SAMPLES):
    text, vbl = offset_deck(record, corner, vdd, samples)
    output = spice.run(text, folder, name="offset")
    found = {}
    for line in output.splitlines():
        match = re.match(r"^offset_(\d+) = (\S+)\s*$", line)
        if match:
            try:
                found[int(match[1])] = float(match[2]) - vbl
            except ValueError:
                raise CheckError(f"offset_{match[1]} = {match[2]} is not a number") from None
    return {"disc.offset_mv": 1e3 * spread([found[index] for index in sorted(found)], samples)}


# ----------------------------------------------------------------------------
# Runs at both supplies
# ----------------------------------------------------------------------------

def _operating_tasks(corner, vdd, folder, params, netlist, channel):
    preamp = [f"{device}.{quantity}" for device in DEVICES for quantity in QUANTITIES] + ["idd_ua"]
    shaper = [f"shaper.{device}.{quantity}" for device in SHAPER_DEVICES for quantity in QUANTITIES]
    disc = [f"disc.{device}.{quantity}" for device in DISC_DEVICES for quantity in QUANTITIES]
    return [(preamp, lambda: operating_point(corner, vdd, folder / "op", params, netlist)),
            (["channel.idd_ua", *shaper], lambda: channel_supply(corner, vdd, folder / "channel_op", params, channel)),
            (["disc.idd_ua", *disc], lambda: disc_supply(corner, vdd, folder / "disc_op", params))]


def _tasks(record, corner, vdd, out, params, netlist, loop_deck, channel, typical=True):
    folder = Path(out) / corner.name / f"{vdd:g}"
    tasks = _operating_tasks(corner, vdd, folder, params, netlist, channel)
    if not typical:
        return tasks
    tasks.append((["gain_mv_fc", "rise_ns"], lambda: pulse(corner, vdd, folder / "pulse", params, netlist)))
    for cdet in DETECTORS:
        tasks.append(([f"pm_{cdet}_deg", f"fc_{cdet}_hz"],
                      lambda cdet=cdet: loop(corner, vdd, cdet, folder / f"loop_{cdet}", params, netlist,
                                             loop_deck)))
        tasks.append(([f"enc_{cdet}_e", f"enc_in_thermal_{cdet}_e", f"enc_in_flicker_{cdet}_e"],
                      lambda cdet=cdet: noise(corner, vdd, cdet, folder / f"enc_{cdet}", record, params,
                                              netlist)))

    tasks += [
        (["channel.peaking_ns", "channel.gain_mv_fc"],
         lambda: channel_pulse(corner, vdd, folder / "channel_pulse", params, channel)),
        (["channel.enc_250_e"], lambda: channel_noise(corner, vdd, folder / "channel_noise", params, channel)),
        (["disc.offset_mv"], lambda: disc_offset(record, corner, vdd, folder / "disc_offset")),
        (["disc.coupling"], lambda: disc_coupling(corner, vdd, folder / "disc_step", params)),
        (["disc.delay_ns", "disc.delay_3fc_ns"], lambda: disc_delay(record, corner, vdd, folder / "disc_delay", params)),
    ]
    return tasks


def simulate(record, corner, out=OUT, params=PARAMS, netlist=NETLIST, loop_deck=LOOP, supplies=SUPPLIES,
             jobs=None, channel=CHANNEL, others=()):
    """Every compared figure at each supply, or the reason that a run gave none.

    corner gets every line; each corner of others gets the operating-point lines alone.
    """
    work = [(f"{entry.name}@{vdd:g}", figures, task) for entry, typical in [(corner, True)] +
            [(other, False) for other in others] for vdd in supplies
            for figures, task in _tasks(record, entry, vdd, out, params, netlist, loop_deck, channel, typical)]
    jobs = max(1, min(jobs or len(os.sched_getaffinity(0)), len(work)))

    def attempt(task):
        try:
            return task()
        except (spice.SpiceError, CheckError, OSError) as error:
            return str(error)

    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        outcomes = pool.map(attempt, [task for _, _, task in work])
        for (key, figures, _), outcome in zip(work, outcomes):
            found = results.setdefault(key, {})
            for figure in figures:
                found[figure] = outcome if isinstance(outcome, str) else outcome[figure]
    return results


def run(record=RECORD, limits=LIMITS, out=OUT, params=PARAMS, netlist=NETLIST, loop_deck=LOOP, jobs=None,
        echo=print, channel=CHANNEL):
    """The whole check, printed line by line. Returns True on PASS."""
    try:
        data = load_record(record)
    except CheckError as error:
        for line in (f"FAIL record: {error}", verdict_line(1)):
            echo(line)
        return False

    listed = spice.corners(limits)
    typical = [corner for corner in listed if corner.name == CORNER]
    if not typical:
        raise CheckError(f"{limits}: no corner {CORNER}")
    others = [corner for corner in listed if corner.name != CORNER]
    simulated = simulate(data, typical[0], out, params, netlist, loop_deck, jobs=jobs, channel=channel, others=others)
    lines, failures = compare(data, simulated, corners=[corner.name for corner in listed])
    for line in lines:
        echo(line)
    return failures == 0

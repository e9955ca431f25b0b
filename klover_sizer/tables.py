# ============================================================================
# tables.py  gm/ID device tables from ngspice sweeps
# ============================================================================

import copy
import functools
import hashlib
import json
import math
import os
import re
import subprocess
import zipfile
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import cards, oppoint, rawfile, spice

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

DEVICES = {"nfet_01v8": "sky130_fd_pr__nfet_01v8", "pfet_01v8": "sky130_fd_pr__pfet_01v8"}
FINGERS = (1.0, 3.0)
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TABLE_FINGERS = 2

# The kit bins both devices in L at 0.18, 0.25, 0.5, 1, 2 and 4 um, and away from tt at 27 C the
# bins do not meet (the PMOS current steps by up to 340 % at 0.18 um at ff, -40 C). Every edge
# therefore carries a second node EDGE_GAP below it, in the lower bin, and lookups never
# interpolate across such a pair.
EDGE_GAP = 1e-4

# the nodes crowd at the lower end of each bin, where gds bends hardest
LENGTHS = (0.15, 0.155, 0.165, 0.175, 0.1799,
           0.18, 0.185, 0.19, 0.195, 0.2, 0.205, 0.23, 0.2499,
           0.25, 0.26, 0.31, 0.33, 0.44, 0.4999,
           0.5, 0.51, 0.52, 0.53, 0.57, 0.58, 0.7, 0.76, 0.78, 0.9999,
           1.0, 1.02, 1.1, 1.12, 1.25, 1.3, 1.9999,
           2.0, 2.4, 2.7, 3.9999,
           4.0)
VGS_STEP = 0.05
VGS = tuple(round(VGS_STEP * step, 2) for step in range(37))

# VDS is swept in runs of equal step (first, last, step), finer below 0.4 V where gds falls fast
VDS_SWEEPS = ((0.1, 0.4, 0.05), (0.5, 1.8, 0.1))
VDS = tuple(round(first + step * index, 2) for first, last, step in VDS_SWEEPS
            for index in range(round((last - first) / step) + 1))
VSB = (0.0, 0.2, 0.4, 0.6, 0.8)

NOISE_VGS = tuple(round(0.05 * step, 2) for step in range(37))
NOISE_VDS = (0.2, 0.5, 0.9)
FREQUENCIES = tuple(10.0 ** exponent for exponent in range(3, 10))

# noise densities below this (at VGS near 0) underflow float32, so they are stored as this
NOISE_FLOOR = 1e-36

QUANTITIES = ("id", "gm", "gmb", "gds", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd", "cdb")
NOISE = ("sth", "sfl")
PER_WIDTH = ("id", "gm", "gmb", "gds", "cgg", "cgs", "cgd", "cdd", "cdb", "sth", "sfl")

# the crossings run once outside CI by the corner-crossing study
CROSSINGS = (("ff", 85.0), ("sf", 27.0), ("fs", 27.0))

# ngspice's BSIM4 operating-point names read for each device
READ = ("id", "gm", "gmbs", "gds", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd", "cdb",
        "cgso", "cgdo", "cgbo", "capbd")

UNITS = {"id": "A/um", "gm": "S/um", "gmb": "S/um", "gds": "S/um", "vth": "V", "vdsat": "V",
         "cgg": "F/um", "cgs": "F/um", "cgd": "F/um", "cdd": "F/um", "cdb": "F/um",
         "sth": "A^2/Hz/um", "sfl": "A^2/Hz/um"}

CAPACITANCES = {
    "cgg": "dQg/dVg: ngspice cgg + cgso + cgdo + cgbo",
    "cgs": "-dQg/dVs: cgso - ngspice cgs",
    "cgd": "-dQg/dVd: cgdo - ngspice cgd",
    "cdd": "dQd/dVd: ngspice cdd + cgdo + capbd",
    "cdb": "-dQd/dVb: capbd - ngspice cdb",
}

CONVENTIONS = (
    "PMOS tables hold the magnitudes of every voltage and of id, vth and vdsat, so one lookup serves both types. "
    "Capacitances are positive physical values with their overlap and junction parts. "
    "Each table device is two fingers of the table's finger width sharing one drain, with the kit symbol's "
    "diffusion areas, and every width-scaled quantity is divided by the total width. "
    "sth is the white drain current noise (every generator but flicker), sfl the flicker part, each at its frequency, "
    "and a density under 1e-36 A^2/Hz/um is stored as 1e-36. "
    "ngspice reports id, vth and vdsat of both types as positive magnitudes. "
    "cgd can fall a little below zero at short L and high VDS, where the model's intrinsic part outweighs the overlap. "
    "corner_shift holds the kit's delvto of the device in its whole width w and length l (um), with the corner's "
    "parameters as numbers. A device of another whole width carries the current of the table's device at a VGS "
    "moved by the difference of the two delvto, with the sign of the threshold: |VGS| rises by it for the NMOS "
    "and falls by it for the PMOS."
)


class TableError(RuntimeError):
    pass


@dataclass(frozen=True)
class Request:
    """One table: a device at a process corner, temperature and finger width."""

    device:  str
    process: str
    temp:    float
    finger:  float
    corners: tuple = ()

    @property
    def name(self):
        temp = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{self.device}_w{self.finger:g}_{self.process}_{temp}"

    @property
    def corner(self):
        return spice.Corner(self.name, self.process, 1.8, self.temp)


def grid():
    return {"l": list(LENGTHS), "vgs": list(VGS), "vds": list(VDS), "vsb": list(VSB),
            "noise_vgs": list(NOISE_VGS), "noise_vds": list(NOISE_VDS), "noise_vsb": [0.0],
            "frequency": list(FREQUENCIES)}


def shapes():
    full = (len(LENGTHS), len(VGS), len(VDS), len(VSB))
    noise = (len(LENGTHS), len(NOISE_VGS), len(NOISE_VDS), len(FREQUENCIES))
    return {**{quantity: full for quantity in QUANTITIES}, **{quantity: noise for quantity in NOISE}}


# ----------------------------------------------------------------------------
# Requests from the limits file
# ----------------------------------------------------------------------------

def requests(limits_file, devices=None, corner=None, process=None, temp=None, fingers=FINGERS, crossings=True):
    """The tables that a limits file needs, one per device, process, temperature and finger width.

    Corners that share a process and temperature share a table, because R and C
    do not move the transistors. The crossings are added unless a filter names a corner.
    """
    if temp is not None and not math.isfinite(float(temp)):
        raise TableError(f"the temperature must be a finite number, not {temp!r}")
    if process is not None and process not in PROCESSES:
        raise TableError(f"no process {process!r} (the kit has {', '.join(PROCESSES)})")
    corners = spice.corners(limits_file)
    pairs = []
    if corner is not None:
        found = [entry for entry in corners if entry.name == corner]
        if not found:
            names = ", ".join(entry.name for entry in corners)
            raise TableError(f"no corner {corner!r} in {limits_file} (it has {names})")
        pairs = [(found[0].process, found[0].temp)]
    else:
        pairs = [(entry.process, entry.temp) for entry in corners]
        if crossings:
            pairs += list(CROSSINGS)
    if process is not None:
        pairs = [pair for pair in pairs if pair[0] == process]
    if temp is not None:
        pairs = [pair for pair in pairs if pair[1] == float(temp)]
    if process is not None and temp is not None and not pairs:
        pairs = [(process, float(temp))]
    unique = list(dict.fromkeys(pairs))
    names = list(DEVICES) if devices is None else list(devices)
    for name in names:
        if name not in DEVICES:
            raise TableError(f"no device {name!r} (the tables hold {', '.join(DEVICES)})")
    if not unique:
        raise TableError("no corner left after the filters")
    served = {pair: tuple(entry.name for entry in corners if (entry.process, entry.temp) == pair) for pair in unique}
    return [Request(name, process_name, float(temperature), float(finger), served[(process_name, temperature)])
            for name in names for process_name, temperature in unique for finger in fingers]


# ----------------------------------------------------------------------------
# Models and versions
# ----------------------------------------------------------------------------

def model_hash(request):
    """SHA-256 of the kit's cards for the request's process, with every file they include."""
    digest = hashlib.sha256()
    for line in spice.model_lines(request.corner):
        digest.update(line.encode())
        if line.startswith(".include "):
            path = Path(line.split(None, 1)[1].strip("\"'"))
            if not path.is_file():
                raise TableError(f"{path}: a model file of the kit is missing")
            digest.update(path.read_bytes())
    return digest.hexdigest()


def ngspice_version():
    try:
        done = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise TableError("ngspice is not on PATH") from None
    match = re.search(r"ngspice-(\S+)", done.stdout + done.stderr)
    if not match:
        raise TableError("ngspice --version printed no version")
    return match[1]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def _instance(request, index, length, body):
    width = TABLE_FINGERS * request.finger
    return (f"xm{index} d g 0 {body} {DEVICES[request.device]} w={width:g} l={length:g} nf={TABLE_FINGERS} "
            + oppoint.junctions(width, TABLE_FINGERS))


def devices(request):
    """(index, length index, vsb index) of every device in the deck, in instance order."""
    return [(index, li, vi) for index, (li, vi) in
            enumerate((li, vi) for li in range(len(LENGTHS)) for vi in range(len(VSB)))]


def _circuit(request, title, vi):
    sign = 1 if request.device.startswith("n") else -1
    lines = [title, spice.header(request.corner), "vg g 0 dc 0", f"vd d 0 dc {sign * VDS[0]}",
             f"vb{vi} b{vi} 0 dc {-sign * VSB[vi]}"]
    for index, li, body in devices(request):
        if body == vi:
            lines.append(_instance(request, index, LENGTHS[li], f"b{vi}"))

    # the drain current reaches the noise output through a 1 Ohm transresistance
    lines += ["hout out 0 vd 1", "vin in 0 dc 0 ac 1", "rin in 0 1"]
    return lines


def circuit(request, vi):
    """The devices at one VSB alone, which the table deck loads as vsbN.cir."""
    return "\n".join(_circuit(request, f"* table {request.name} at vsb {VSB[vi]:g}", vi) + [".end", ""])


def noise_circuit(request):
    """The devices at VSB = 0 alone, on which the table deck runs its noise analyses."""
    return circuit(request, VSB.index(0.0))


def deck(request):
    """The table deck: the DC sweeps of the devices at each VSB, then the noise runs at VSB = 0.

    The circuit of each VSB (vsbN.cir beside the deck) is loaded on its own, because ngspice
    takes longer per device as a circuit grows. Every plot is destroyed once written, because
    ngspice would keep about 0.3 MB per device of every noise run.
    """
    sign = 1 if request.device.startswith("n") else -1
    probe = f"m{DEVICES[request.device]}"
    lines = [f"* table {request.name}", ".control", "set filetype=binary"]
    for vi in range(len(VSB)):
        saves = ["v(g)", "v(d)"] + [f"@m.xm{index}.{probe}[{quantity}]" for index, _, body in devices(request)
                                    if body == vi for quantity in READ]
        lines.append(f"source vsb{vi}.cir")

        # ngspice refuses a save line of more than about a thousand names
        lines += ["save " + " ".join(saves[start:start + 500]) for start in range(0, len(saves), 500)]
        for number, (first, last, step) in enumerate(VDS_SWEEPS):
            lines.append(f"dc vg 0 {sign * VGS[-1]:g} {sign * VGS_STEP:g} vd {sign * first:g} {sign * last:g} "
                         f"{sign * step:g}")
            lines += [f"write dc{vi}_{number}.raw", "destroy all"]

        # a save list would hold back the noise generators, so it goes before the noise runs
        lines.append("delete all")
        if VSB[vi] == 0.0:
            lines += _noise_runs(sign)
        lines.append("remcirc")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _noise_runs(sign):
    lines = []
    run = 0
    for vds in NOISE_VDS:
        for vgs in NOISE_VGS:
            lines.append(f"alter vg dc = {sign * vgs:g}")
            lines.append(f"alter vd dc = {sign * vds:g}")
            lines.append(f"noise v(out) vin dec 1 {FREQUENCIES[0]:g} {FREQUENCIES[-1]:g} 1")

            # the plots before were destroyed, so the spectrum of every run is noise1
            lines += ["setplot noise1", f"write noise{run}.raw", "destroy all"]
            run += 1
    return lines


# ----------------------------------------------------------------------------
# Reading the runs back
# ----------------------------------------------------------------------------

def _sweep(request, folder):
    sign = 1 if request.device.startswith("n") else -1
    probe = f"m{DEVICES[request.device]}"
    shape = (len(LENGTHS), len(VGS), len(VDS), len(VSB))
    read = {quantity: numpy.empty(shape) for quantity in READ}
    column = 0
    for number, (first, last, step) in enumerate(VDS_SWEEPS):
        drains = [value for value in VDS if first - 1e-9 <= value <= last + 1e-9]
        count = len(VGS) * len(drains)
        for vi in range(len(VSB)):
            plot = rawfile.read(folder / f"dc{vi}_{number}.raw")[-1]
            gate, drain = plot.get("v(g)"), plot.get("v(d)")
            if gate is None or drain is None or len(gate) != count:
                raise TableError(f"{request.name}: DC sweep {number} at VSB {VSB[vi]:g} gave "
                                 f"{0 if gate is None else len(gate)} points, {count} expected")
            gate = (sign * gate).reshape(len(drains), len(VGS)).T
            drain = (sign * drain).reshape(len(drains), len(VGS)).T
            if (numpy.abs(gate - numpy.array(VGS)[:, None]).max() > 1e-6
                    or numpy.abs(drain - numpy.array(drains)[None, :]).max() > 1e-6):
                raise TableError(f"{request.name}: the DC sweep points are not the grid")
            for index, li, body in devices(request):
                if body != vi:
                    continue
                for quantity in READ:
                    name = f"@m.xm{index}.{probe}[{quantity}]"
                    try:
                        found = rawfile.device_vector(plot, name)
                    except rawfile.RawError:
                        raise TableError(f"{request.name}: ngspice saved no {name}") from None
                    read[quantity][li, :, column:column + len(drains), vi] = found.reshape(len(drains), len(VGS)).T
        column += len(drains)

    width = TABLE_FINGERS * request.finger
    table = {
        "id": read["id"], "gm": read["gm"], "gmb": read["gmbs"], "gds": read["gds"],
        "vth": read["vth"], "vdsat": read["vdsat"],
        "cgg": read["cgg"] + read["cgso"] + read["cgdo"] + read["cgbo"],
        "cgs": read["cgso"] - read["cgs"],
        "cgd": read["cgdo"] - read["cgd"],
        "cdd": read["cdd"] + read["cgdo"] + read["capbd"],
        "cdb": read["capbd"] - read["cdb"],
    }
    for quantity in PER_WIDTH:
        if quantity in table:
            table[quantity] = table[quantity] / width
    return table


def _noise(request, folder):
    shape = (len(LENGTHS), len(NOISE_VGS), len(NOISE_VDS), len(FREQUENCIES))
    thermal, flicker = numpy.empty(shape), numpy.empty(shape)
    probe = f"m{DEVICES[request.device]}"
    width = TABLE_FINGERS * request.finger
    run = 0
    for di in range(len(NOISE_VDS)):
        for gi in range(len(NOISE_VGS)):
            plot = rawfile.read(folder / f"noise{run}.raw")[-1]
            frequency = plot.get("frequency")
            if frequency is None or len(frequency) != len(FREQUENCIES) or \
                    numpy.abs(numpy.real(frequency) / numpy.array(FREQUENCIES) - 1).max() > 1e-6:
                raise TableError(f"{request.name}: noise run {run} is not the frequency grid")
            for index, li, vi in devices(request):
                if VSB[vi] != 0.0:
                    continue
                prefix = f"onoise.m.xm{index}.{probe}."
                generators = {name[len(prefix):]: numpy.real(value) ** 2
                              for name, value in plot.items() if name.startswith(prefix)}
                if "1overf" not in generators or "id" not in generators:
                    raise TableError(f"{request.name}: noise run {run} holds no generators of xm{index}")
                # the white part is summed from its generators, since total less flicker cancels badly
                part = generators.pop("1overf")
                thermal[li, gi, di, :] = sum(generators.values()) / width
                flicker[li, gi, di, :] = part / width
            run += 1
    return {"sth": numpy.maximum(thermal, NOISE_FLOOR), "sfl": numpy.maximum(flicker, NOISE_FLOOR)}


# ----------------------------------------------------------------------------
# Building and storing
# ----------------------------------------------------------------------------

def corner_shift(request):
    """The kit's delvto expression of the request's device at its process, as stored in the header."""
    try:
        return copy.deepcopy(_shift(request.device, request.process))
    except cards.CardError as error:
        raise TableError(f"{request.name}: the corner shift cannot be read from the kit's cards ({error})") from None


@functools.lru_cache(maxsize=None)
def _shift(device, process):
    return cards.threshold_shift(spice.Corner(process, process, 1.8, 27.0), DEVICES[device])


def header_for(request, version=None, digest=None, shift=None):
    return {
        "device": DEVICES[request.device], "name": request.device, "process": request.process,
        "corners": list(request.corners) or ["crossing"],
        "temperature": request.temp, "finger_width": request.finger, "table_fingers": TABLE_FINGERS,
        "grid": grid(), "units": UNITS, "capacitances": CAPACITANCES, "conventions": CONVENTIONS,
        "ngspice": version if version is not None else ngspice_version(),
        "model_hash": digest if digest is not None else model_hash(request),
        "corner_shift": shift if shift is not None else corner_shift(request),
        "generator": "klover-sizer tables",
    }


def build(request, folder, out, timeout=600):
    """Simulate one table in its own run folder and store it at out."""
    folder = Path(folder)
    header = header_for(request)
    folder.mkdir(parents=True, exist_ok=True)
    for vi in range(len(VSB)):
        (folder / f"vsb{vi}.cir").write_text(circuit(request, vi))
    spice.run(deck(request), folder, name="table", timeout=timeout)
    arrays = {**_sweep(request, folder), **_noise(request, folder)}
    save(out, header, arrays)
    return out


def save(path, header, arrays):
    """Store a table atomically, refusing values that are not finite."""
    path = Path(path)
    expected = shapes()
    for quantity, shape in expected.items():
        if quantity not in arrays:
            raise TableError(f"{path}: no {quantity} to store")
        if tuple(arrays[quantity].shape) != shape:
            raise TableError(f"{path}: {quantity} has shape {arrays[quantity].shape}, {shape} expected")
        if not numpy.isfinite(arrays[quantity]).all():
            raise TableError(f"{path}: {quantity} holds NaN or infinity")
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with open(partial, "wb") as handle:
        numpy.savez_compressed(handle, header=numpy.array(json.dumps(header, sort_keys=True)),
                               **{quantity: arrays[quantity].astype(numpy.float32) for quantity in expected})
    os.replace(partial, path)


def read_header(path):
    path = Path(path)
    try:
        with numpy.load(path, allow_pickle=False) as archive:
            return json.loads(str(archive["header"]))
    except FileNotFoundError:
        raise TableError(f"{path}: no such table") from None
    except (OSError, ValueError, KeyError, zipfile.BadZipFile, EOFError, zlib.error) as error:
        raise TableError(f"{path}: not a readable table ({error})") from None


def intact(path):
    """True where every member of the archive decompresses and matches its CRC."""
    try:
        with zipfile.ZipFile(path) as archive:
            return archive.testzip() is None
    except (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error):
        return False


def state(path, request, version, digest):
    """absent, unreadable, stale or current: what a stored table is worth to a request."""
    path = Path(path)
    if not path.is_file():
        return "absent"
    try:
        header = read_header(path)
    except TableError:
        return "unreadable"
    if not isinstance(header, dict) or not intact(path):
        return "unreadable"
    wanted = header_for(request, version, digest)
    keys = ("device", "process", "temperature", "finger_width", "table_fingers", "grid", "model_hash", "ngspice",
            "corner_shift")
    return "current" if all(header.get(key) == wanted[key] for key in keys) else "stale"


def current(path, request, version, digest):
    """True where the stored table was made for this request, grid, models and ngspice."""
    return state(path, request, version, digest) == "current"


def path_for(request, folder):
    return Path(folder) / f"{request.name}.npz"

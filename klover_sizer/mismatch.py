# ============================================================================
# mismatch.py  pair mismatch coefficients from Monte Carlo runs
# ============================================================================

import hashlib
import json
import math
import os
import shutil
import zipfile
import zlib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import oppoint, rawfile, spice, tables
from .build import Progress, sort_stored
from .tables import TableError

ROOT   = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build/tables"

# ----------------------------------------------------------------------------
# Experiment
# ----------------------------------------------------------------------------

# The kit draws one Gaussian VTH0 shift per instance, scaled as 1/sqrt(W*L*mult), and the same way in
# every process section, so the coefficients are taken at tt, 27 C and serve every corner.
KIT         = "sky130A"
PROCESS     = "tt"
TEMPERATURE = 27.0
PAIRS       = 400

# (W, L, fingers) in um, drawn with 1 um and 3 um fingers as the layout has them
SIZES = ((1.0, 0.5, 1), (4.0, 1.0, 4), (9.0, 2.0, 3))

# drain current per square (W/L) in A, at gm/ID near 18 and 6 S/A for the NMOS, 15 and 6 S/A for the PMOS
DENSITIES = {"nfet_01v8": (0.5e-6, 12e-6), "pfet_01v8": (0.2e-6, 3.5e-6)}

# one ngspice seed per device and size
SEEDS = {"nfet_01v8": (1101, 1102, 1103), "pfet_01v8": (2101, 2102, 2103)}

# a spread check needs this many pairs, and holds the sample spread to this share of the prediction
MINIMUM_SAMPLES = 200
TOLERANCE       = 0.25

# largest share by which the drain current that ngspice reports may miss the current fed in
CURRENT_MATCH = 1e-3

UNITS = {"a_vt": "mV*um", "a_beta": "%*um", "sigma_vth": "V", "sigma_beta": "1", "correlation": "1",
         "width": "um", "length": "um", "fingers": "1", "pairs": "1", "seed": "1",
         "gm_id_low": "S/A", "gm_id_high": "S/A"}

CONVENTIONS = (
    "Every spread is of a pair of equal devices. sigma_vth is the spread of dVth and sigma_beta that of "
    "dbeta/beta, both from the VGS of two diode-connected devices at two drain currents. a_vt and a_beta are "
    "fitted as sigma = A / sqrt(W*L) with W and L in um. The PMOS is measured with magnitudes of its voltages."
)

ARRAYS = ("width", "length", "fingers", "pairs", "seed", "sigma_vth", "sigma_beta", "correlation",
          "gm_id_low", "gm_id_high", "a_vt", "a_beta")


class MismatchError(TableError):
    pass


def corner(process=PROCESS, temp=TEMPERATURE):
    return spice.Corner(f"mismatch_{process}", process, 1.8, float(temp))


def path_for(device, folder=None):
    return Path(folder or TABLES) / f"mismatch_{device}.npz"


def _device(device):
    if device not in tables.DEVICES:
        raise MismatchError(f"no device {device!r} (the mismatch data cover {', '.join(tables.DEVICES)})")
    return device


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck(device, width, length, fingers, currents, pairs, seed, process=PROCESS, temp=TEMPERATURE):
    """One run of pairs of diode-connected devices, with an operating point at each current.

    Each device is fed by its own VCCS from vset, so one alter moves every current.
    """
    _device(device)
    sign = 1 if device.startswith("n") else -1
    model = tables.DEVICES[device]
    lines = [f"* mismatch {device} w={width:g} l={length:g} nf={fingers} pairs={pairs} seed={seed}"]
    lines += spice.model_lines(corner(process, temp), mismatch=True)
    lines += [f".temp {float(temp):g}", f".option seed={seed}", "vset set 0 dc 1"]
    for index in range(2 * pairs):
        lines.append(f"xm{index} d{index} d{index} 0 0 {model} w={width:g} l={length:g} nf={fingers} "
                     + oppoint.junctions(width, fingers))
        lines.append(f"g{index} 0 d{index} set 0 {sign * currents[0]:.6g}")

    saves = [f"v(d{index})" for index in range(2 * pairs)]
    saves += [f"@m.xm{index}.m{model}[{quantity}]" for index in range(2 * pairs) for quantity in ("gm", "id")]
    lines += [".control", "set filetype=binary"]

    # ngspice refuses a save line of more than about a thousand names
    lines += ["save " + " ".join(saves[start:start + 500]) for start in range(0, len(saves), 500)]
    for number, current in enumerate(currents):
        if number:
            lines.append(f"alter vset dc = {current / currents[0]:.9g}")
        lines += ["op", f"write op{number}.raw"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Bias:
    """|VGS| and gm/ID of every device at one current, the two devices of pair k at 2k and 2k + 1."""

    current: float
    vgs:     numpy.ndarray
    gm_id:   numpy.ndarray

    @property
    def offsets(self):
        return self.vgs[0::2] - self.vgs[1::2]


def _read(device, path, current, pairs):
    model = tables.DEVICES[device]
    plot = rawfile.read(path)[-1]
    count = 2 * pairs
    vgs, gm, drain = numpy.empty(count), numpy.empty(count), numpy.empty(count)
    for index in range(count):
        node = plot.get(f"v(d{index})")
        if node is None or len(node) != 1:
            raise MismatchError(f"{path}: ngspice saved no operating point of v(d{index})")
        vgs[index] = abs(float(numpy.real(node[0])))
        for target, quantity in ((gm, "gm"), (drain, "id")):
            name = f"@m.xm{index}.m{model}[{quantity}]"
            found = [plot[key] for key in (name, f"i({name})", f"v({name})") if key in plot]
            if not found:
                raise MismatchError(f"{path}: ngspice saved no {name}")
            target[index] = abs(float(numpy.real(found[0][0])))
    if not (numpy.isfinite(vgs).all() and numpy.isfinite(gm).all() and numpy.isfinite(drain).all()):
        raise MismatchError(f"{path}: the operating point holds NaN or infinity")
    if (numpy.abs(drain / current - 1) > CURRENT_MATCH).any():
        worst = drain[int(numpy.argmax(numpy.abs(drain / current - 1)))]
        raise MismatchError(f"{path}: a device carries {worst:.4g} A, not the {current:.4g} A fed to it")
    return Bias(current, vgs, gm / drain)


def run(device, width, length, fingers, currents, pairs, seed, folder, process=PROCESS, temp=TEMPERATURE):
    """Every pair of one size at each current, in one ngspice run in its own folder."""
    _device(device)
    if pairs < 1 or not currents or any(not (math.isfinite(value) and value > 0) for value in currents):
        raise MismatchError(f"a mismatch run needs pairs and positive currents, not {pairs} and {currents}")
    folder = Path(folder)
    spice.run(deck(device, width, length, fingers, currents, pairs, seed, process, temp), folder, name="mismatch")
    return [_read(device, folder / f"op{number}.raw", current, pairs) for number, current in enumerate(currents)]


def extract(low, high):
    """dVth and dbeta/beta of each pair from its offsets at a low and a high current.

    To first order the offset of a pair at one drain current is

        dVGS = dVth - (ID/gm) * dbeta/beta

    with ID/gm taken as the mean of the two devices as ngspice reports them, so
    two currents of different ID/gm give both terms. In the kit the dbeta/beta
    found this way follows from the VTH0 draw through the mobility model and is
    almost fully correlated with dVth, and it is small.

    The devices are diode-connected, so within a pair VDS differs by the offset.
    DIBL therefore narrows the offset by under 1 % against a pair at equal VDS,
    which is left uncorrected.
    """
    weak = (1 / low.gm_id[0::2] + 1 / low.gm_id[1::2]) / 2
    strong = (1 / high.gm_id[0::2] + 1 / high.gm_id[1::2]) / 2
    if (strong - weak <= 0.01).any():
        raise MismatchError("the two currents give ID/gm less than 10 mV apart, so dbeta/beta is not resolved")
    beta = (low.offsets - high.offsets) / (strong - weak)
    return low.offsets + weak * beta, beta


def fit(widths, lengths, sigmas, counts):
    """A of sigma = A / sqrt(W*L), each sample spread weighted by the inverse of its variance sigma^2 / 2N."""
    widths, lengths, sigmas, counts = (numpy.asarray(value, dtype=float) for value in (widths, lengths, sigmas, counts))
    scale = 1 / numpy.sqrt(widths * lengths)
    weight = counts / sigmas ** 2
    return float(numpy.sum(weight * scale * sigmas) / numpy.sum(weight * scale ** 2))


# ----------------------------------------------------------------------------
# Models and header
# ----------------------------------------------------------------------------

def model_hash(process=PROCESS):
    """SHA-256 of the kit's mismatch cards for a process, with every file they include."""
    digest = hashlib.sha256()
    for line in spice.model_lines(corner(process), mismatch=True):
        digest.update(line.encode())
        if line.startswith(".include "):
            path = Path(line.split(None, 1)[1].strip("\"'"))
            if not path.is_file():
                raise MismatchError(f"{path}: a model file of the kit is missing")
            digest.update(path.read_bytes())
    return digest.hexdigest()


def header_for(device, version=None, digest=None):
    return {
        "kit": KIT, "device": tables.DEVICES[device], "name": device, "process": PROCESS,
        "temperature": TEMPERATURE, "sizes": [list(size) for size in SIZES], "pairs": PAIRS,
        "seeds": list(SEEDS[device]), "densities": list(DENSITIES[device]),
        "units": UNITS, "conventions": CONVENTIONS,
        "ngspice": version if version is not None else tables.ngspice_version(),
        "model_hash": digest if digest is not None else model_hash(),
        "generator": "klover-sizer mismatch",
    }


# ----------------------------------------------------------------------------
# Storage
# ----------------------------------------------------------------------------

def _checked(path, arrays):
    """The arrays as floats, refused with the file named when one is missing, misshapen or not finite."""
    count = len(SIZES)
    found = {}
    for name in ARRAYS:
        if name not in arrays:
            raise MismatchError(f"{path}: the mismatch data lack {name}")
        value = numpy.asarray(arrays[name], dtype=float)
        shape = () if name in ("a_vt", "a_beta") else (count,)
        if value.shape != shape:
            raise MismatchError(f"{path}: {name} has shape {value.shape}, {shape} expected")
        if not numpy.isfinite(value).all():
            raise MismatchError(f"{path}: {name} holds NaN or infinity")
        if name != "correlation" and (value <= 0).any():
            raise MismatchError(f"{path}: {name} holds a value that is not positive")
        found[name] = value
    return found


def save(path, header, arrays):
    """Store the coefficients atomically, refusing values that are not finite."""
    path = Path(path)
    checked = _checked(path, arrays)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with open(partial, "wb") as handle:
        numpy.savez_compressed(handle, header=numpy.array(json.dumps(header, sort_keys=True)), **checked)
    os.replace(partial, path)


def _load(path):
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"{path}: no such mismatch file (run klover-sizer mismatch)")
    try:
        with zipfile.ZipFile(path) as archive:
            damaged = archive.testzip()
        if damaged is not None:
            raise MismatchError(f"{path}: not a readable mismatch file ({damaged} fails its CRC)")
        with numpy.load(path, allow_pickle=False) as archive:
            if "header" not in archive.files:
                raise MismatchError(f"{path}: the mismatch file has no header")
            header = json.loads(str(archive["header"]))
            arrays = {name: archive[name] for name in ARRAYS if name in archive.files}
    except MismatchError:
        raise
    except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile, zlib.error) as error:
        raise MismatchError(f"{path}: not a readable mismatch file ({type(error).__name__}: {error})") from None
    if not isinstance(header, dict):
        raise MismatchError(f"{path}: the header is not a table of keys")
    return header, arrays


@dataclass(frozen=True)
class Coefficients:
    """Pair mismatch of one device: a_vt in mV*um and a_beta in %*um."""

    path:   Path
    device: str
    a_vt:   float
    a_beta: float
    header: dict
    arrays: dict

    def sigmas(self, w, l):
        """sigma(dVth) in V and sigma(dbeta/beta) as a fraction, of a pair of W x L devices in um."""
        area = _area(w, l)
        return 1e-3 * self.a_vt / math.sqrt(area), 1e-2 * self.a_beta / math.sqrt(area)

    def offset(self, w, l, gm_id):
        """Input-referred offset sigma in V of a pair of W x L devices in um at gm/ID in S/A.

        sigma(Vos)^2 = sigma(dVth)^2 + (sigma(dbeta/beta) / (gm/ID))^2. The NMOS card also
        scales its VTH0 shift by factors in 1/L and 1/W, so below L = 0.5 um the NMOS offset
        grows faster than the fit, and the stored per-size spreads show how far.
        """
        if not (isinstance(gm_id, (int, float)) and math.isfinite(gm_id) and gm_id > 0):
            raise MismatchError(f"the offset needs a positive gm/ID, not {gm_id!r}")
        threshold, beta = self.sigmas(w, l)
        return math.hypot(threshold, beta / gm_id)


def _area(w, l):
    for name, value in (("w", w), ("l", l)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MismatchError(f"the mismatch needs a positive {name} in um, not {value!r}")
    return w * l


def read(path, device=None):
    """The coefficients of a mismatch file, refused with the file named when it is not whole and finite."""
    path = Path(path)
    header, arrays = _load(path)
    if header.get("kit") != KIT:
        raise MismatchError(f"{path}: the header names kit {header.get('kit')!r}, not {KIT}")
    name = header.get("name")
    if name not in tables.DEVICES or header.get("device") != tables.DEVICES[name]:
        raise MismatchError(f"{path}: the header names no known device ({name!r})")
    if device is not None and name != device:
        raise MismatchError(f"{path}: the file holds {name}, not {device}")
    for key in ("process", "temperature", "pairs", "seeds", "model_hash", "ngspice"):
        if key not in header:
            raise MismatchError(f"{path}: the header has no {key}")
    checked = _checked(path, arrays)
    if (checked["pairs"] < MINIMUM_SAMPLES).any():
        raise MismatchError(f"{path}: a size holds fewer than {MINIMUM_SAMPLES} pairs")
    return Coefficients(path, name, float(checked["a_vt"]), float(checked["a_beta"]), header, checked)


def load(device, folder=None):
    """The coefficients of a device from the folder of the tables."""
    return read(path_for(_device(device), folder), device)


def state(path, device, version, digest):
    """absent, unreadable, stale or current: what a stored mismatch file is worth now."""
    path = Path(path)
    if not path.is_file():
        return "absent"
    try:
        header = read(path).header
    except MismatchError:
        return "unreadable"
    wanted = header_for(device, version, digest)
    keys = ("kit", "name", "process", "temperature", "sizes", "pairs", "seeds", "densities", "model_hash", "ngspice")
    return "current" if all(header.get(key) == wanted[key] for key in keys) else "stale"


# ----------------------------------------------------------------------------
# Building
# ----------------------------------------------------------------------------

def _size(device, index, folder):
    width, length, fingers = SIZES[index]
    currents = [density * width / length for density in DENSITIES[device]]
    runs = Path(folder) / "runs" / f"mismatch_{device}_{index}"
    shutil.rmtree(runs, ignore_errors=True)
    low, high = run(device, width, length, fingers, currents, PAIRS, SEEDS[device][index], runs)
    threshold, beta = extract(low, high)
    shutil.rmtree(runs, ignore_errors=True)
    return {"sigma_vth": numpy.std(threshold, ddof=1), "sigma_beta": numpy.std(beta, ddof=1),
            "correlation": numpy.corrcoef(threshold, beta)[0, 1],
            "gm_id_low": numpy.mean(low.gm_id), "gm_id_high": numpy.mean(high.gm_id)}


def arrays_for(device, results):
    """Stored arrays from the per-size results, in the order of SIZES."""
    arrays = {
        "width":   numpy.array([size[0] for size in SIZES]),
        "length":  numpy.array([size[1] for size in SIZES]),
        "fingers": numpy.array([size[2] for size in SIZES], dtype=float),
        "pairs":   numpy.full(len(SIZES), float(PAIRS)),
        "seed":    numpy.array(SEEDS[device], dtype=float),
    }
    for name in ("sigma_vth", "sigma_beta", "correlation", "gm_id_low", "gm_id_high"):
        arrays[name] = numpy.array([result[name] for result in results], dtype=float)
    for name, sigma, scale in (("a_vt", "sigma_vth", 1e3), ("a_beta", "sigma_beta", 1e2)):
        arrays[name] = numpy.array(scale * fit(arrays["width"], arrays["length"], arrays[sigma], arrays["pairs"]))
    return arrays


def build_all(devices, folder, jobs=None, force=False, stream=None):
    """Build the mismatch file of every device that is not current, jobs ngspice runs at a time.

    Returns (built, kept, unreadable) as lists of paths. A failed run leaves its folder
    for reading and no file, and the failures are raised once the other runs end.
    """
    folder = Path(folder)
    jobs = jobs or len(os.sched_getaffinity(0))
    if jobs < 1:
        raise MismatchError(f"--jobs must be at least 1, not {jobs}")
    if folder.exists() and not folder.is_dir():
        raise MismatchError(f"{folder}: not a folder")
    devices = [_device(device) for device in dict.fromkeys(devices)]
    version = tables.ngspice_version()
    digest = model_hash()

    def stored(device):
        path = path_for(device, folder)
        return path, state(path, device, version, digest)

    wanted, kept, unreadable = sort_stored(devices, stored, force)

    progress = Progress(len(wanted) * len(SIZES), label="mismatch", stream=stream) if wanted else None
    results, failures, built = {}, [], []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(_size, device, index, folder): (device, index)
                   for device in wanted for index in range(len(SIZES))}
        for future in as_completed(futures):
            device, index = futures[future]
            try:
                results[device, index] = future.result()
            except (TableError, spice.SpiceError, rawfile.RawError, OSError) as error:
                failures.append(f"{device} at W {SIZES[index][0]:g} um, L {SIZES[index][1]:g} um: {error}")
            progress.step()
    if progress:
        progress.close()
    if failures:
        raise MismatchError("; ".join(sorted(failures)))

    for device in wanted:
        path = path_for(device, folder)
        try:
            save(path, header_for(device, version, digest),
                 arrays_for(device, [results[device, index] for index in range(len(SIZES))]))
        except OSError as error:
            raise MismatchError(f"{path}: cannot store the mismatch file ({error})") from None
        built.append(path)
    return built, kept, unreadable


# ----------------------------------------------------------------------------
# Spread check
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Spread:
    """A predicted spread against the spread of its samples."""

    predicted: float
    sampled:   float
    count:     int
    tolerance: float

    @property
    def ratio(self):
        return self.sampled / self.predicted

    @property
    def deviation(self):
        return self.ratio - 1

    @property
    def passed(self):
        return abs(self.deviation) <= self.tolerance

    def line(self, name):
        verdict = "PASS" if self.passed else "FAIL"
        return (f"{verdict} {name}: predicted {self.predicted:#.4g}, sampled {self.sampled:#.4g} from "
                f"{self.count} samples, off {100 * self.deviation:+.1f} % (tolerance {100 * self.tolerance:g} %)")


def compare_sigma(predicted, samples, tolerance=TOLERANCE):
    """The sample standard deviation of samples against a predicted sigma.

    Fewer than MINIMUM_SAMPLES samples, a sample that is not finite or a prediction
    that is not a positive number is refused, so the check cannot pass by default.
    """
    if not (isinstance(predicted, (int, float)) and math.isfinite(predicted) and predicted > 0):
        raise MismatchError(f"the predicted sigma must be a positive number, not {predicted!r}")
    if not (isinstance(tolerance, (int, float)) and math.isfinite(tolerance) and 0 < tolerance < 1):
        raise MismatchError(f"the tolerance must be a share between 0 and 1, not {tolerance!r}")
    try:
        values = numpy.asarray(samples, dtype=float)
    except (TypeError, ValueError):
        raise MismatchError("the samples are not numbers") from None
    if values.ndim != 1:
        raise MismatchError(f"the samples must form one row, not an array of shape {values.shape}")
    if len(values) < MINIMUM_SAMPLES:
        raise MismatchError(f"{len(values)} samples are fewer than the {MINIMUM_SAMPLES} that a spread check needs")
    if not numpy.isfinite(values).all():
        bad = int(numpy.argmax(~numpy.isfinite(values)))
        raise MismatchError(f"sample {bad} is {values[bad]}, not a finite number")
    return Spread(float(predicted), float(numpy.std(values, ddof=1)), len(values), float(tolerance))

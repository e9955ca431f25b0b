# ============================================================================
# spice.py  ngspice runs at the corners of a limits file
# ============================================================================

import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
PRINTED = re.compile(r"^\s*([A-Za-z_@][\w.\[\]@:()]*)\s*=\s*(\S+)\s*$")
FATAL = re.compile(r"error|singular matrix|timestep too small|no convergence|cannot compute", re.I)


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    res:     str = "typ"
    cap:     str = "typ"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    return Path(root)


def corners(limits_file):
    """The [[corner]] entries of a limits file, in its order."""
    path = Path(limits_file)
    if not path.is_file():
        raise SpiceError(f"{path}: no such limits file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"{path}: not a valid TOML file ({error})") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SpiceError(f"{path}: cannot read the limits file ({error})") from None
    if data.get("kit") != "sky130":
        raise SpiceError(f"{path}: kit {data.get('kit')!r} is not sky130")
    entries = data.get("corner", [])
    if not isinstance(entries, list):
        raise SpiceError(f"{path}: corner must be an array of tables ([[corner]])")
    found = []
    for entry in entries:
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "typ"), entry.get("cap", "typ"))
        except KeyError as missing:
            raise SpiceError(f"{path}: a corner lacks {missing}") from None
        except (TypeError, ValueError, AttributeError):
            raise SpiceError(f"{path}: corner {entry!r} is not a table of a name, process, vdd and temp") from None
        if not (math.isfinite(corner.vdd) and math.isfinite(corner.temp)):
            raise SpiceError(f"{path}: corner {corner.name} has a vdd or temp that is not a finite number")
        found.append(corner)
    if not found:
        raise SpiceError(f"{path}: no corner")
    return found


# ----------------------------------------------------------------------------
# Model cards
# ----------------------------------------------------------------------------

def _section(library, name):
    text = library.read_text()
    match = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise SpiceError(f"{library}: no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(library.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {library.parent / words[1]}"
        elif line.startswith("."):
            yield line


def model_lines(corner, mismatch=False):
    """The kit's cards for a corner, with the passive corner swapped in.

    The kit pairs its high and low R and C only with typical devices, so the
    resistor and capacitor parameter files are replaced inside the device section.
    """
    library = pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise SpiceError(f"{library}: the kit's model library is missing")
    if corner.process not in ("tt", "ss", "ff", "sf", "fs"):
        raise SpiceError(f"corner {corner.name}: no process {corner.process!r} in sky130")
    if (corner.res == "typ") != (corner.cap == "typ"):
        raise SpiceError(f"corner {corner.name}: res and cap move together in sky130")
    text = "\n".join(_section(library, corner.process + ("_mm" if mismatch else "")))
    if corner.res != "typ":
        text = text.replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.cap}")
        text = text.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")
    return text.split("\n")


def header(corner, vdd=None):
    lines = model_lines(corner)
    lines += [f".temp {corner.temp}", f".param vdd={corner.vdd if vdd is None else vdd}"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------

def run(deck, folder, name="deck", timeout=600):
    """Run one deck in batch mode in its own folder and return its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{folder / name}.sp: ngspice ran past {timeout} s") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    bad = [line for line in output.splitlines() if FATAL.search(line) and "warning" not in line.lower()]
    if done.returncode or bad:
        raise SpiceError(f"{folder / name}.sp: ngspice failed: {(bad or [f'exit {done.returncode}'])[0].strip()}")
    return output


def printed(output):
    """Every 'name = number' line, the last value of each name; a value that is not a number fails."""
    values = {}
    for line in output.splitlines():
        match = PRINTED.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise SpiceError(f"unreadable value in: {line.strip()}") from None
        if not math.isfinite(value):
            raise SpiceError(f"value is not finite in: {line.strip()}")
        values[match[1].lower()] = value
    return values

# ============================================================================
# conditions.py  operating conditions and device helpers shared by the cells
# ============================================================================

import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from klover_sizer import lookup, spice  # noqa: E402

# ----------------------------------------------------------------------------
# Supplies and corners
# ----------------------------------------------------------------------------

LIMITS = ROOT / "signoff/frontend.limits.toml"
SUPPLIES = (1.62, 1.8)
TYPICAL_VDD = 1.8


def corners():
    """Every corner of the limits file, and tt among them."""
    found = spice.corners(LIMITS)
    return found, next(corner for corner in found if corner.name == "tt")


# ----------------------------------------------------------------------------
# Detector and pulse
# ----------------------------------------------------------------------------

Q_MAX = 4e-15
I_LEAK = 20e-9
CDETS = {"250": 250e-15, "500": 500e-15}

Q_TEST = 1e-15
T_PULSE = 0.5e-9
FREQUENCIES = numpy.logspace(3, 11, 8 * 100 + 1)
NOISE_FREQUENCIES = numpy.logspace(3, 10, 7 * 60 + 1)

# ----------------------------------------------------------------------------
# Pseudo-resistor bias
# ----------------------------------------------------------------------------

# current of each replica diode that sets a pseudo-resistor's gate, mirrored from VB_PR
I_REPLICA = 0.1e-9

# ----------------------------------------------------------------------------
# xhigh_po temperature
# ----------------------------------------------------------------------------

# ngspice applies none of the combined card's xhigh_po coefficient to the voltage-dependent body;
# the ratio to 27 C comes from the older set
RF_TEMPERATURE = ((-40.0, 1.110), (27.0, 1.0), (85.0, 0.924))


def rf_temperature_factor(celsius):
    temps, factors = zip(*RF_TEMPERATURE)
    return float(numpy.interp(celsius, temps, factors))


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

# finger width of the wide tables, beside the 1 um ones
FINGER = 3.0

# corners of one process and temperature share their tables, which take about 40 MB each
LOADED = {}


class Tables:
    """The device tables of one corner."""

    def __init__(self, corner, folder=None):
        self.corner = corner
        self.found = {}
        for kind, device in (("n", "nfet_01v8"), ("p", "pfet_01v8")):
            for finger in (1.0, FINGER):
                key = (device, corner.process, corner.temp, finger, str(folder))
                if key not in LOADED:
                    LOADED[key] = lookup.load(device, process=corner.process, temp=corner.temp, finger=finger,
                                              folder=folder)
                self.found[kind, finger] = LOADED[key]

    def __call__(self, kind, finger=FINGER):
        return self.found[kind, finger]


# ----------------------------------------------------------------------------
# Device helpers
# ----------------------------------------------------------------------------

def diode_vgs(table, fingers, l, current):
    """VGS of a diode-connected device carrying current, with the corner shift of its width."""
    width = fingers * table.finger
    vgs = 0.6
    for _ in range(30):
        settled = lookup.vgs_for_density(table, current / width, l, min(max(vgs, 0.1), 1.8), w=width)
        if abs(settled - vgs) < 1e-5:
            break
        vgs = settled
    return settled


def drain_current(table, fingers, l, vgs, vds, vsb=0.0):
    width = fingers * table.finger
    return lookup.lookup(table, "ID", l=l, vgs=vgs, vds=vds, vsb=vsb, w=width) * width


def noise_parts(point):
    """Thermal and flicker drain noise current densities of a device over frequency, from its table samples."""
    logs = numpy.log10(point["frequency"])
    thermal = numpy.log(point["sth"])
    flicker = numpy.log(point["sfl"])
    slope = (flicker[-1] - flicker[-2]) / (logs[-1] - logs[-2])

    def thermal_density(frequencies):
        return numpy.exp(numpy.interp(numpy.log10(frequencies), logs, thermal))

    def flicker_density(frequencies):
        where = numpy.log10(frequencies)
        shaped = numpy.interp(where, logs, flicker)
        shaped = numpy.where(where > logs[-1], flicker[-1] + slope * (where - logs[-1]), shaped)
        return numpy.exp(shaped)
    return thermal_density, flicker_density


def noise_density(point):
    """Drain noise current density of a device over frequency, thermal and flicker together."""
    thermal, flicker = noise_parts(point)
    return lambda frequencies: thermal(frequencies) + flicker(frequencies)

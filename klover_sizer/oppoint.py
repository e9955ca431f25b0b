# ============================================================================
# oppoint.py  operating points of single kit devices
# ============================================================================

from dataclasses import dataclass

from . import spice

DEVICES = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}
QUANTITIES = ("id", "gm", "gds", "gmbs", "vth", "vdsat")
FREQUENCY = 1e6


@dataclass(frozen=True)
class Bias:
    """A device forced to a drain current at a drain-source and source-body voltage (magnitudes).

    With diode set, the drain is tied to the gate and vds is ignored.
    """

    name:    str
    kind:    str
    w:       float
    l:       float
    fingers: int
    id:      float
    vds:     float
    vsb:     float = 0.0
    diode:   bool = False


def junctions(w, fingers):
    """Drain and source areas and perimeters of a folded device, as the kit's schematic symbols give them."""
    finger = w / fingers
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    return (f"ad={drains * finger * 0.29:.6g} as={sources * finger * 0.29:.6g} "
            f"pd={2 * drains * (finger + 0.29):.6g} ps={2 * sources * (finger + 0.29):.6g}")


def _device(index, bias):
    return (f"xm{index} d{index} g{index} 0 b{index} {DEVICES[bias.kind]} w={bias.w} l={bias.l} nf={bias.fingers} "
            + junctions(bias.w, bias.fingers))


def _cards(index, bias):
    if bias.kind not in DEVICES:
        raise ValueError(f"{bias.name}: kind {bias.kind!r} is neither n nor p")
    if min(bias.w, bias.l, bias.id) <= 0 or (bias.vds <= 0 and not bias.diode) or bias.fingers < 1 or bias.vsb < 0:
        raise ValueError(f"{bias.name}: size and bias must be positive")
    sign = 1 if bias.kind == "n" else -1
    # The gate is servoed by a high-gain VCVS so that the forced current flows at the wanted drain voltage.
    feed = f"i{index} 0 d{index} {bias.id}" if sign > 0 else f"i{index} d{index} 0 {bias.id}"
    if bias.diode:
        return [f"vb{index} b{index} 0 {-sign * bias.vsb}", feed,
                f"vg{index} g{index} d{index} 0",
                _device(index, bias)]
    return [
        f"vt{index} t{index} 0 {sign * bias.vds}",
        f"vb{index} b{index} 0 {-sign * bias.vsb}",
        feed,
        f"e{index} g{index} 0 d{index} t{index} 1e3",
        _device(index, bias),
    ]


def solve(biases, corner, folder):
    """Operating points of several devices in one ngspice run at one corner.

    Returns {name: {vgs, vds, and QUANTITIES}} with voltages as magnitudes.
    """
    if not biases:
        raise ValueError("no device to solve")
    names = [bias.name for bias in biases]
    if len(set(names)) != len(names):
        raise ValueError("device names repeat")
    lines = [f"* operating points at {corner.name}", spice.header(corner)]
    for index, bias in enumerate(biases):
        lines += _cards(index, bias)
    lines += [".control", "op"]
    for index, bias in enumerate(biases):
        probe = f"@m.xm{index}.m{DEVICES[bias.kind]}"
        lines.append(f"echo op{index}_vgs = $&v(g{index})")
        lines.append(f"echo op{index}_vds = $&v(d{index})")
        lines += [f"echo op{index}_{quantity} = $&{probe}[{quantity}]" for quantity in QUANTITIES]
    lines += [".endc", ".end", ""]
    values = spice.printed(spice.run("\n".join(lines), folder, name=f"op_{corner.name}"))
    result = {}
    for index, bias in enumerate(biases):
        sign = 1 if bias.kind == "n" else -1
        point = {}
        for quantity in ("vgs", "vds", *QUANTITIES):
            key = f"op{index}_{quantity}"
            if key not in values:
                raise spice.SpiceError(f"{bias.name} at {corner.name}: ngspice printed no {quantity}")
            point[quantity] = values[key]
        point["vgs"], point["vds"] = sign * point["vgs"], sign * point["vds"]
        point["vth"], point["vdsat"] = abs(point["vth"]), abs(point["vdsat"])
        point["id"] = abs(point["id"])
        settled = abs(point["vds"] - bias.vds) <= 0.005 or bias.diode
        if abs(point["id"] - bias.id) > 0.01 * bias.id or not settled:
            raise spice.SpiceError(f"{bias.name} at {corner.name}: the gate servo did not settle "
                                   f"(id {point['id']:.3g} A, vds {point['vds']:.3f} V)")
        result[bias.name] = point
    return result


def capacitances(biases, points, corner, folder):
    """Gate and drain capacitances with overlap and junction parts, from a small-signal run.

    ngspice's BSIM4 operating-point capacitances leave the overlap and junction
    parts out, so each device is held at its operating point by sources and the
    capacitive currents at 1 MHz are read instead. Adds cgg, cgd and cdd in F.
    """
    lines = [f"* capacitances at {corner.name}", spice.header(corner)]
    for index, bias in enumerate(biases):
        sign = 1 if bias.kind == "n" else -1
        point = points[bias.name]
        lines += [f"vg{index} g{index} 0 dc {sign * point['vgs']} ac 0",
                  f"vd{index} d{index} 0 dc {sign * point['vds']} ac 0",
                  f"vb{index} b{index} 0 {-sign * bias.vsb}",
                  _device(index, bias)]
    lines += [".control"]
    omega = 2 * 3.141592653589793 * FREQUENCY
    for drive in ("g", "d"):
        for index in range(len(biases)):
            lines.append(f"alter @vg{index}[acmag] = {1 if drive == 'g' else 0}")
            lines.append(f"alter @vd{index}[acmag] = {1 if drive == 'd' else 0}")
        lines.append(f"ac lin 1 {FREQUENCY} {FREQUENCY}")
        for index in range(len(biases)):
            lines.append(f"let c{drive}g{index} = abs(imag(i(vg{index}))) / {omega}")
            lines.append(f"let c{drive}d{index} = abs(imag(i(vd{index}))) / {omega}")
            lines.append(f"echo cap{index}_{drive}g = $&c{drive}g{index}")
            lines.append(f"echo cap{index}_{drive}d = $&c{drive}d{index}")
    lines += [".endc", ".end", ""]
    values = spice.printed(spice.run("\n".join(lines), folder, name=f"cap_{corner.name}"))
    for index, bias in enumerate(biases):
        try:
            points[bias.name]["cgg"] = values[f"cap{index}_gg"]
            points[bias.name]["cgd"] = values[f"cap{index}_dg"]
            points[bias.name]["cdd"] = values[f"cap{index}_dd"]
        except KeyError as missing:
            raise spice.SpiceError(f"{bias.name} at {corner.name}: ngspice printed no {missing}") from None
    return points

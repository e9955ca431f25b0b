# ============================================================================
# bench.py  own runs of the signoff benches
# ============================================================================

import re
from pathlib import Path

from . import spice

XHIGH_PO = re.compile(r"(sky130_fd_pr__res_xhigh_po_0p35\s+(?:\S+\s*=\s*\S+\s+)*?l\s*=\s*)([0-9.]+(?:e-?[0-9]+)?)(?=\s|$)",
                      re.I | re.M)


def assemble(deck, corner, vdd, includes=(), netlists=()):
    """A bench deck made runnable outside signoff: models, corner, sizes and cells ahead of its body."""
    deck = Path(deck)
    if not deck.is_file():
        raise spice.SpiceError(f"{deck}: no such bench")
    title, _, body = deck.read_text().partition("\n")
    if not title.startswith("*"):
        raise spice.SpiceError(f"{deck}: the first line is not a title")
    parts = [title, spice.header(corner, vdd)]
    for path in [*includes, *netlists]:
        path = Path(path)
        if not path.is_file():
            raise spice.SpiceError(f"{path}: missing (run make)")
        parts.append(path.read_text())
    parts.append(body)
    return "\n".join(parts)


def simulate(deck, corner, vdd, folder, includes=(), netlists=()):
    """Run a bench at one corner and supply and return what it printed."""
    text = assemble(deck, corner, vdd, includes, netlists)
    return spice.printed(spice.run(text, folder, name=Path(deck).stem))


def with_detector(text, cdet):
    """A deck's text with its one .param cdet line set to cdet."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.split("=")[0].split() == [".param", "cdet"]]
    if len(found) != 1:
        raise spice.SpiceError(f"{len(found)} lines set .param cdet, one expected")
    lines[found[0]] = f".param cdet = {cdet}"
    return "\n".join(lines)


def flat_names(text, netlist_text):
    """Shaper probes renamed for a flat extracted channel, whose nets signoff names xshaper_NET."""
    if "xshaper_" in netlist_text:
        return text.replace("xdut.xshaper.", "xdut.xshaper_")
    return text


def scaled_resistors(text, factor):
    """A netlist's text with the length of every xhigh_po segment times factor, and their count.

    The heads and the length lost at the ends are each about 1 % of a short segment and partly
    cancel, so the value scales with the length to within 0.1 % for segments of 2.4 to 6.8 um
    (0.9231 to 0.9237 for 0.924 at tt). The body's capacitance to the substrate shrinks with it.
    """
    if not factor > 0:
        raise spice.SpiceError(f"resistor factor {factor}: not a positive number")
    count = 0

    def scaled(match):
        nonlocal count
        count += 1
        return f"{match[1]}{float(match[2]) * factor:.6g}"

    text = XHIGH_PO.sub(scaled, text)
    instances = sum(1 for line in text.splitlines()
                    if line[:1] in "xX" and re.search(r"\ssky130_fd_pr__res_xhigh_po_0p35(\s|$)", line, re.I))
    if count != instances:
        raise spice.SpiceError(f"{instances} xhigh_po segments, of which {count} have a plain length to scale")
    return text, count

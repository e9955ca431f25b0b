# ============================================================================
# bench.py  own runs of the signoff benches
# ============================================================================

from pathlib import Path

from . import spice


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

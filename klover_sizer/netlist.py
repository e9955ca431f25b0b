# ============================================================================
# netlist.py  numeric sizes into xschem netlists
# ============================================================================

import math
import re
import sys
from pathlib import Path

from . import record

PLACEHOLDER = re.compile(r"(?<=[ =])([a-z]+_[a-z_]+)(?=\s|$)")


class NetlistError(RuntimeError):
    pass


def read_record(path):
    """A sizing record with its params table, refused as record.read refuses it."""
    try:
        found = record.read(path)
    except record.RecordError as error:
        raise NetlistError(str(error)) from None
    if not isinstance(found.get("params"), dict):
        raise NetlistError(f"{path}: the record has no params table")
    return found


def fill(text, params):
    """Replace every size placeholder (w_in, l_rf, ...) on device lines with its number."""
    lines = []
    for line in text.splitlines():
        if line.startswith("*") or not line.strip():
            lines.append(line)
            continue

        def number(match):
            name = match[1]
            if name not in params:
                raise NetlistError(f"size {name} is not in the sizing record")
            value = params[name]
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
                raise NetlistError(f"size {name} = {value!r} is not a positive number")
            return f"{value:.6g}"

        lines.append(PLACEHOLDER.sub(number, line))
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        raise SystemExit("usage: python -m klover_sizer.netlist RECORD XSCHEM_NETLIST OUT")
    record, source, out = argv
    try:
        text = fill(Path(source).read_text(), read_record(record)["params"])
    except (NetlistError, OSError) as error:
        raise SystemExit(f"netlist: {error}")
    Path(out).write_text(text)


if __name__ == "__main__":
    main()

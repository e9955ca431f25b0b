# ============================================================================
# netlist.py  numeric sizes into xschem netlists
# ============================================================================

import json
import math
import re
import sys
from pathlib import Path

PLACEHOLDER = re.compile(r"(?<=[ =])([a-z]+_[a-z_]+)(?=\s|$)")


class NetlistError(RuntimeError):
    pass


def read_record(path):
    """A sizing record, refused when missing, unreadable or holding a value that is not finite."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no sizing record (run make size)")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path}: not a sizing record ({error.msg} at line {error.lineno})") from None
    if not isinstance(record, dict) or not isinstance(record.get("params"), dict):
        raise NetlistError(f"{path}: the record has no params table")

    def walk(value, where):
        if isinstance(value, dict):
            for key, inner in value.items():
                walk(inner, f"{where}.{key}")
        elif isinstance(value, list):
            for index, inner in enumerate(value):
                walk(inner, f"{where}[{index}]")
        elif isinstance(value, float) and not math.isfinite(value):
            raise NetlistError(f"{path}: {where} is {value}")

    walk(record, "record")
    return record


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

# ============================================================================
# record.py  sizing records read and checked
# ============================================================================

import json
import math
from pathlib import Path


class RecordError(RuntimeError):
    pass


def read(path):
    """A sizing record, refused when missing, unreadable or holding a value that is not finite."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no sizing record (run make size)")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: not a sizing record, it is not valid JSON "
                          f"({error.msg} at line {error.lineno})") from None
    if not isinstance(record, dict):
        raise RecordError(f"{path}: not a sizing record, its top level is not a table")

    def walk(value, where):
        if isinstance(value, dict):
            for key, inner in value.items():
                walk(inner, f"{where}.{key}")
        elif isinstance(value, list):
            for index, inner in enumerate(value):
                walk(inner, f"{where}[{index}]")
        elif isinstance(value, float) and not math.isfinite(value):
            raise RecordError(f"{path}: {where} is {value}")

    walk(record, "record")
    return record

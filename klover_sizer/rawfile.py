# ============================================================================
# rawfile.py  ngspice binary raw files
# ============================================================================

from pathlib import Path

import numpy


class RawError(RuntimeError):
    pass


def read(path):
    """Every plot of a binary raw file, as a list of {name: array} in file order.

    Complex plots come back as complex arrays. Names are lower case.
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: cannot read ({error.strerror})") from None
    plots = []
    position = 0
    while position < len(data):
        plot, position = _plot(path, data, position)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: no plot in the file")
    return plots


def _plot(path, data, position):
    header = {}
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: the header ends before its data")
        line = data[position:end].decode("ascii", "replace")
        position = end + 1
        if line.startswith("Binary:"):
            break
        if line.startswith("Values:"):
            raise RawError(f"{path}: an ASCII raw file, where binary is expected")
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "-1"))
            if count < 1:
                raise RawError(f"{path}: the variable count is missing before the variable list")
            for _ in range(count):
                end = data.find(b"\n", position)
                words = data[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(words) < 3:
                    raise RawError(f"{path}: unreadable variable line {' '.join(words)!r}")
                names.append(words[1].lower())
            continue
        key, _, value = line.partition(":")
        header[key.strip().lower()] = value.strip()

    try:
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no point count in the header") from None
    complex_data = "complex" in header.get("flags", "")
    width = 2 if complex_data else 1
    size = points * len(names) * width * 8
    if position + size > len(data):
        raise RawError(f"{path}: {points} points of {len(names)} variables are announced, the file is shorter")
    values = numpy.frombuffer(data, dtype="<f8", count=points * len(names) * width, offset=position)
    values = values.reshape(points, len(names), width)
    if complex_data:
        table = values[:, :, 0] + 1j * values[:, :, 1]
    else:
        table = values[:, :, 0]
    plot = {name: numpy.array(table[:, index]) for index, name in enumerate(names)}
    return plot, position + size


def device_vector(plot, name):
    """A saved device quantity of a plot by its @ name, which ngspice may wrap in i() or v()."""
    for key in (name, f"i({name})", f"v({name})"):
        if key in plot:
            return plot[key]
    raise RawError(f"the plot holds no {name}")

# ============================================================================
# netlist_helpers.py  reading subcircuits of a SPICE netlist in tests
# ============================================================================


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Ports and element lines of every .subckt, by name."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = found[words[1]] = {"ports": words[2:], "elements": {}}
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current["elements"][words[0]] = words
    return found


def parameters(words):
    return {key: value for key, _, value in (word.partition("=") for word in words if "=" in word)}

# ============================================================================
# cards.py  threshold shift expressions read from the kit cards
# ============================================================================

import ast
import functools
import math
import re
import threading
from pathlib import Path

import numpy

from . import spice

# names that the instance gives the subcircuit, not the corner
INSTANCE = ("w", "l", "nf", "mult")
FUNCTIONS = {"sqrt": numpy.sqrt, "exp": numpy.exp, "abs": numpy.abs}


class CardError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Statements
# ----------------------------------------------------------------------------

def statements(path):
    """Each dot statement of a SPICE file with its continuation lines joined, comments dropped."""
    joined = []
    for number, raw in enumerate(Path(path).read_text(errors="replace").splitlines(), 1):
        line = re.split(r"\s;|^;|\s\$\s", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise CardError(f"{path}, line {number}: a continuation line comes before any statement")
            joined[-1] += " " + line[1:].strip()
            continue
        joined.append(line.strip())
    return joined


def assignments(text):
    """name = value pairs of a .param body, where a value is braced, quoted or one word."""
    found = {}
    for name, value in re.findall(r"(\w+)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}']+)", text):
        found[name.lower()] = value.strip("{}'").strip()
    return found


def _files(corner):
    files, globals_ = [], {}
    for line in spice.model_lines(corner):
        if line.startswith(".include "):
            files.append(Path(line.split(None, 1)[1].strip("\"'")))
        elif line.lower().startswith(".param"):
            globals_.update(assignments(line[len(".param"):]))
    return files, globals_


def corner_cards(corner, subcircuit):
    """Global parameters of a corner's cards and the .param and delvto lines of one subcircuit."""
    files, parameters = _files(corner)
    local, delvto, source = None, None, None
    for path in files:
        if not path.is_file():
            raise CardError(f"{path}: a model file of the kit is missing")
        inside = None
        for statement in statements(path):
            words = statement.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                inside = words[1].lower() if len(words) > 1 else ""
                if inside == subcircuit.lower():
                    local, source = {}, path
                    local.update(assignments(" ".join(words[2:])))
            elif keyword == ".ends":
                inside = None
            elif keyword == ".param":
                target = parameters if inside is None else (local if inside == subcircuit.lower() else None)
                if target is not None:
                    target.update(assignments(statement[len(".param"):]))
            elif inside == subcircuit.lower() and keyword.startswith("m"):
                match = re.search(r"\bdelvto\s*=\s*(\{[^{}]*\}|'[^']*')", statement, re.I)
                if match:
                    delvto = match[1].strip("{}'").strip()
    if local is None:
        raise CardError(f"corner {corner.name}: the kit's cards hold no subcircuit {subcircuit}")
    if delvto is None:
        raise CardError(f"corner {corner.name}: the device of {subcircuit} in {source} has no delvto that "
                        f"could be read")
    return parameters, local, delvto, source


# ----------------------------------------------------------------------------
# Expressions
# ----------------------------------------------------------------------------

# CPython 3.11 can fail ast.parse with a SystemError when threads parse at once, so parsing
# takes a lock, and each expression is parsed once
PARSING = threading.Lock()


@functools.lru_cache(maxsize=256)
def _tree(expression):
    with PARSING:
        try:
            return ast.parse(expression.replace("^", "**"), mode="eval").body
        except SyntaxError:
            raise CardError(f"the expression {expression!r} cannot be parsed") from None


def names(expression):
    tree = _tree(expression)
    called = {node.func.id.lower() for node in ast.walk(tree) if isinstance(node, ast.Call)
              and isinstance(node.func, ast.Name)}
    return {node.id.lower() for node in ast.walk(tree) if isinstance(node, ast.Name)} - called


def evaluate(expression, values):
    """A card expression at the given values; AGAUSS and GAUSS are taken at their mean.

    The mean is exact for the corner sections, whose mismatch and process switches are 0.
    The arithmetic is numpy's, so a division by zero or an overflow gives a value that
    is not finite, which the callers refuse, rather than an exception.
    """
    def walk(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) \
                and not isinstance(node.value, bool):
            return numpy.float64(node.value)
        if isinstance(node, ast.Name):
            name = node.id.lower()
            if name not in values:
                raise CardError(f"the expression {expression!r} needs {name}, which is not given")
            return numpy.asarray(values[name], dtype=float)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div, ast.Pow)):
            left, right = walk(node.left), walk(node.right)
            if isinstance(node.op, ast.Add):
                return left + right
            if isinstance(node.op, ast.Sub):
                return left - right
            if isinstance(node.op, ast.Mult):
                return left * right
            if isinstance(node.op, ast.Div):
                return left / right
            return left ** right
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
            function = node.func.id.lower()
            arguments = [walk(argument) for argument in node.args]
            if function in ("agauss", "gauss") and len(arguments) == 3:
                return arguments[0]
            if function in FUNCTIONS and len(arguments) == 1:
                return FUNCTIONS[function](arguments[0])
        raise CardError(f"the expression {expression!r} holds {ast.unparse(node)!r}, which cannot be evaluated")

    with numpy.errstate(all="ignore"):
        return walk(_tree(expression))


def _resolve(name, parameters, cache, depth=0):
    if name in cache:
        return cache[name]
    if name not in parameters:
        raise CardError(f"the kit's cards define no parameter {name}")
    if depth > 50:
        raise CardError(f"the parameter {name} refers to itself")
    text = parameters[name]
    needed = {other: _resolve(other, parameters, cache, depth + 1) for other in names(text)}
    value = float(evaluate(text, needed))
    if not math.isfinite(value):
        raise CardError(f"the parameter {name} = {text} is not a finite number")
    cache[name] = value
    return value


def _expand(expression, local, depth=0):
    """The expression with every local .param of the subcircuit written in, until none is left."""
    if depth > 20:
        raise CardError(f"the subcircuit's parameters in {expression!r} refer to themselves")
    inner = [name for name in names(expression) if name in local and name not in INSTANCE]
    if not inner:
        return expression
    for name in inner:
        expression = re.sub(rf"\b{re.escape(name)}\b", f"({local[name]})", expression, flags=re.I)
    return _expand(expression, local, depth + 1)


# ----------------------------------------------------------------------------
# Corner shift
# ----------------------------------------------------------------------------

def threshold_shift(corner, subcircuit):
    """The delvto expression of a kit device in w and l, with the corner's parameters as numbers.

    Returned as {"expression", "parameters", "source"}, ready for a table header.
    """
    parameters, local, delvto, source = corner_cards(corner, subcircuit)
    expression = _expand(delvto, local)
    cache = {}
    used = {}
    for name in sorted(names(expression)):
        if name in ("w", "l", "mult"):
            continue
        if name in INSTANCE:
            raise CardError(f"corner {corner.name}: delvto of {subcircuit} depends on {name}, which the tables "
                            f"do not carry")
        used[name] = _resolve(name, parameters, cache)
    for switch in ("mc_mm_switch", "mc_pr_switch"):
        if switch in used and used[switch] != 0:
            raise CardError(f"corner {corner.name}: {switch} is {used[switch]:g}, so delvto holds a random draw")
    shift = {"expression": expression, "parameters": used, "source": f"{source.name}, subcircuit {subcircuit}"}
    probe = shift_of(shift, 1.0, 0.15)
    if not math.isfinite(probe):
        raise CardError(f"corner {corner.name}: delvto of {subcircuit} is not finite at w = 1, l = 0.15")
    return shift


def shift_of(shift, w, l):
    """delvto in V of a device of whole width w and length l in um, from a stored shift."""
    values = dict(shift["parameters"])
    values.update({"w": numpy.asarray(w, dtype=float), "l": numpy.asarray(l, dtype=float), "mult": 1.0})
    return evaluate(shift["expression"], values)

"""Corners, table indices and timing arcs of the library's cells."""

import re
import tomllib
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from chord_carry import ROOT, library
from chord_carry.rules import RuleError, kit_root

LIMITS = "signoff/chord_carry.limits.toml"
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
KIT_CELL = "sg13g2_and2_1"


class ArcError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    period: float | None = None


@dataclass(frozen=True)
class Point:
    slew: float
    load: float


@dataclass(frozen=True)
class Table:
    output: str
    input: str
    positive: bool
    states: tuple


def corners(path=None):
    path = Path(path) if path else ROOT / LIMITS
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ArcError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise ArcError(f"{path}: {error}") from None
    found = []
    for entry in data.get("corner", []):
        try:
            # a corner may lengthen the benches' vector period
            period = entry.get("params", {}).get("period_ns")
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                float(entry["temp"]), None if period is None else float(period) / 1e9))
        except KeyError as error:
            raise ArcError(f"{path}: a corner has no {error.args[0]}") from None
    if not found:
        raise ArcError(f"{path} holds no corner")
    return found


def kit_liberty(corner="typ_1p20V_25C"):
    try:
        return kit_root() / KIT_LIBERTY.format(corner=corner)
    except RuleError as error:
        raise ArcError(str(error)) from None


def kit_index(path, cell=KIT_CELL):
    """Slew (s) and load (F) index of the first cell_rise table of a kit cell."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ArcError(f"{path} is missing") from None
    if 'time_unit : "1ns"' not in text or "capacitive_load_unit (1,pf)" not in text:
        raise ArcError(f"{path} does not give time in ns and load in pF")
    start = re.search(rf"\bcell\s*\(\s*{re.escape(cell)}\s*\)", text)
    if not start:
        raise ArcError(f"{path} has no cell {cell}")
    following = re.compile(r"\bcell\s*\(").search(text, start.end())
    body = text[start.end():following.start() if following else len(text)]
    table = re.search(r"cell_rise\s*\([^)]*\)\s*\{(.*?)\}", body, re.S)
    if not table:
        raise ArcError(f"{path}: {cell} has no cell_rise table")
    index = []
    for key, scale in (("index_1", 1e-9), ("index_2", 1e-12)):
        match = re.search(rf'{key}\s*\(\s*"([^"]*)"\s*\)', table.group(1))
        if not match:
            raise ArcError(f"{path}: the cell_rise table of {cell} has no {key}")
        try:
            values = [float(word) * scale for word in match.group(1).split(",")]
        except ValueError:
            raise ArcError(f"{path}: {key} of {cell} is garbled: {match.group(1)}") from None
        if len(values) != 7 or any(b <= a for a, b in zip(values, values[1:])):
            raise ArcError(f"{path}: {key} of {cell} is not 7 rising values")
        index.append(values)
    return index[0], index[1]


def points(slews, loads, positions):
    return [Point(slews[i], loads[j]) for i in positions for j in positions]


# tables and side states from the library's functions

def evaluate(expression, levels):
    if not re.fullmatch(r"[A-Za-z0-9_&|^!()\s]+", expression):
        raise ArcError(f"function {expression!r} holds more than & | ^ ! and names")
    try:
        return eval(expression.replace("!", "~"), {"__builtins__": {}}, dict(levels)) & 1
    except Exception as error:
        raise ArcError(f"function {expression!r}: {error}") from None


def tables(name, data=None):
    """Each output and input pair, split by sense, with the side states that sensitise it."""
    data = data or library.load()
    functions = library.cell(name, data)["functions"]
    inputs = library.inputs(name, data)
    found = []
    for output in library.outputs(name, data):
        for pin in inputs:
            others = [other for other in inputs if other != pin]
            states = {True: [], False: []}
            for levels in product((0, 1), repeat=len(others)):
                side = tuple(zip(others, levels))
                low = evaluate(functions[output], {**dict(side), pin: 0})
                high = evaluate(functions[output], {**dict(side), pin: 1})
                if low != high:
                    states[high == 1].append(side)
            for positive in (True, False):
                if states[positive]:
                    found.append(Table(output, pin, positive, tuple(states[positive])))
    return found


def side_text(side):
    return " ".join(f"{pin}={level}" for pin, level in side)


def arc_name(pin, side, edge):
    return f"{pin} {edge}, {side_text(side)}"

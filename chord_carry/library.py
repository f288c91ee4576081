"""cells/library.toml, the one table of the library."""

import tomllib
from pathlib import Path

from chord_carry import ROOT

METHODS = ("drawn", "lclayout", "none")


class LibraryError(Exception):
    pass


def load(path=None):
    path = Path(path) if path else ROOT / "cells" / "library.toml"
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise LibraryError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise LibraryError(f"{path}: {error}") from None
    cells = data.get("cell")
    if not cells:
        raise LibraryError(f"{path} lists no cell")
    for name, cell in cells.items():
        for key in ("ports", "functions", "drive", "method"):
            if key not in cell:
                raise LibraryError(f"{path}: {name} has no {key}")
        if cell["method"] not in METHODS:
            raise LibraryError(f"{path}: {name} has method {cell['method']!r}")
        if cell["method"] != "none":
            for key in ("method_reason", "trial"):
                if not str(cell.get(key, "")).strip():
                    raise LibraryError(f"{path}: {name} is {cell['method']} but gives no {key}")
        if cell["ports"][-2:] != ["VDD", "VSS"]:
            raise LibraryError(f"{path}: {name} ports must end with VDD VSS")
    return data


def cell(name, data=None):
    data = data or load()
    try:
        return data["cell"][name]
    except KeyError:
        raise LibraryError(f"{name} is not in the library") from None


def method(name, cells_dir=None, data=None):
    """The cell's layout method; a cell with both a placement and a drawing fails."""
    cells_dir = Path(cells_dir) if cells_dir else ROOT / "cells"
    chosen = cell(name, data)["method"]
    placement = cells_dir / f"{name}.place.json"
    drawing = cells_dir / f"{name}.draw.py"
    if placement.exists() and drawing.exists():
        raise LibraryError(f"{name} has both {placement.name} and {drawing.name}; keep one")
    wanted = {"drawn": drawing, "lclayout": placement}.get(chosen)
    if wanted is not None and not wanted.exists():
        raise LibraryError(f"{name} is {chosen} in library.toml but {wanted.name} is missing")
    return chosen


def inputs(name, data=None):
    entry = cell(name, data)
    outputs = set(entry["functions"])
    return [port for port in entry["ports"][:-2] if port not in outputs]


def outputs(name, data=None):
    entry = cell(name, data)
    return [port for port in entry["ports"][:-2] if port in entry["functions"]]

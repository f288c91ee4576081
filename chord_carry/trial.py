"""The lclayout trial: which cells lclayout places, routes and makes legal."""

import argparse
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from chord_carry import ROOT, lclayout, library, spice, tech

WORKERS = 2


def targets(names, data, cells_dir):
    """(name, schematic, in the library) for each cell to try, and the cells left out."""
    chosen, left_out = [], []
    for name in names or list(data["cell"]):
        if name.endswith(".spice"):
            path = Path(name)
            chosen.append((path.name.split(".")[0], path, False))
            continue
        library.cell(name, data)
        schematic = cells_dir / f"{name}.spice"
        if schematic.exists():
            chosen.append((name, schematic, True))
        elif names:
            raise library.LibraryError(f"{name} has no schematic {schematic}")
        else:
            left_out.append(name)
    return chosen, left_out


def signal_pins(schematic, name):
    return [port for port in spice.read(schematic, name).ports if port not in ("VDD", "VSS")]


def try_cell(name, schematic, folder, options):
    if folder.exists():
        shutil.rmtree(folder)
    result = lclayout.run(schematic, folder, name, options.attempts, options.iterations,
                          options.timeout)
    if result.error:
        return result
    try:
        result.sites = lclayout.adopt(result.gds, signal_pins(schematic, name),
                                      folder / f"{name}.row.gds")
        result.legal = True
    except tech("row").RowError as error:
        result.error = str(error)
    except Exception as error:
        result.error = f"adoption crashed: {type(error).__name__}: {error}"
    return result


def keep(result, cells_dir):
    """Copy a placement into the cells folder when its cell routed and is legal in the row."""
    cells_dir = Path(cells_dir)
    if not (result.routed and result.lvs and result.legal and not result.error):
        return None
    if not result.placement.exists():
        return None
    drawing = cells_dir / f"{result.cell}.draw.py"
    if drawing.exists():
        result.note = f"not copied: {drawing.name} exists"
        return None
    destination = cells_dir / f"{result.cell}.place.json"
    shutil.copyfile(result.placement, destination)
    return destination


def mark(flag):
    return "yes" if flag else "no"


def report(results, left_out, options, path):
    lines = ["# lclayout trial", "",
             f"Command: `{' '.join(['python -m chord_carry.trial', *options.cells])}`",
             "",
             f"Each cell was run once by lclayout with at most {options.attempts} placement "
             f"candidates, {options.iterations} routing iterations a candidate and a time-out "
             f"of {options.timeout} s, at most {WORKERS} cells at a time. A cell that routed "
             "was then put on the row template and checked for margins and pin landings. "
             "No DRC or LVS was run on the row cells.", "",
             "| cell | placed | routed | lclayout LVS | legal in the row | time (s) | result |",
             "|---|---|---|---|---|---|---|"]
    for result in results:
        outcome = result.error or f"legal, {result.sites} sites"
        if result.copied:
            outcome += f", placement copied to cells/{result.copied.name}"
        elif result.note:
            outcome += f", {result.note}"
        lines.append(f"| {result.cell} | {mark(result.placed)} | {mark(result.routed)} | "
                     f"{mark(result.lvs)} | {mark(result.legal)} | {result.seconds:.1f} | "
                     f"{outcome.replace('|', '/')} |")
    lines.append("")
    if left_out:
        lines += [f"Not run, no schematic yet: {', '.join(left_out)}.", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m chord_carry.trial")
    parser.add_argument("cells", nargs="*",
                        help="library cells, or schematic files (.spice) tried outside the library")
    parser.add_argument("--attempts", type=int, default=lclayout.ATTEMPTS)
    parser.add_argument("--iterations", type=int, default=lclayout.ROUTE_ITERATIONS)
    parser.add_argument("--timeout", type=float, default=lclayout.TIMEOUT)
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "trial")
    parser.add_argument("--cells-dir", type=Path, default=ROOT / "cells")
    options = parser.parse_args(argv)

    data = library.load(options.cells_dir / "library.toml")
    chosen, left_out = targets(options.cells, data, options.cells_dir)
    if not chosen:
        print("no cell to try", file=sys.stderr)
        return 1

    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(
            lambda entry: try_cell(entry[0], entry[1], options.build / entry[0], options),
            chosen))
    for (name, schematic, in_library), result in zip(chosen, results):
        result.copied = keep(result, options.cells_dir) if in_library else None

    report(results, left_out, options, options.build / "report.md")
    for result in results:
        print(f"{result.cell}: placed {mark(result.placed)}, routed {mark(result.routed)}, "
              f"legal {mark(result.legal)}, {result.seconds:.1f} s"
              + (f": {result.error}" if result.error else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())

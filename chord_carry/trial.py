"""The lclayout trial: which cells lclayout lays out within the method rule."""

import argparse
import re
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from chord_carry import ROOT, drc, lclayout, library, spice, tech
from chord_carry.rules import RuleError

WORKERS = 2

# every placer that lclayout 0.0.18 offers, meta being its default
PLACERS = ("meta", "hierarchical", "smt", "flat")

LIMITS = ROOT / "signoff" / "chord_carry.limits.toml"


class TrialError(Exception):
    pass


@dataclass
class Attempt:
    cell: str
    placer: str
    run: lclayout.Run = None
    candidates: int = 0
    iterations: int = 0
    sites: int = 0
    area: float = None
    drc: dict = None
    problem: str = ""

    @property
    def legal(self):
        return self.run is not None and self.run.routed and self.run.lvs \
            and not self.problem and self.drc == {}


def area_limits(path):
    """Area rows (max in um2) by cell; stretch rows are goals, not limits."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TrialError(f"limits file {path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise TrialError(f"limits file {path}: {error}") from None
    limits = {}
    for spec in data.get("spec", []):
        figure = spec.get("figure", "")
        if not figure.endswith(".area_um2") or spec.get("stretch"):
            continue
        most = spec.get("max")
        if isinstance(most, bool) or not isinstance(most, (int, float)):
            raise TrialError(f"limits file {path}: area row {figure} has no numeric max")
        cell = figure.removesuffix(".area_um2")
        limits[cell] = min(limits.get(cell, most), most)
    if not limits:
        raise TrialError(f"limits file {path} holds no area row")
    return limits


def boundary_area(path, name):
    """prBoundary width x height in um2."""
    row = tech("row")
    path = Path(path)
    if not path.exists():
        raise TrialError(f"{path} is missing")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    if cell is None:
        raise TrialError(f"{path} holds no cell {name}")
    box = row.region(layout, cell, "prBoundary").bbox()
    if box.empty():
        raise TrialError(f"{path}: {name} has no prBoundary")
    return round(box.width() * box.height() * row.DBU ** 2, 6)


def targets(names, data, cells_dir):
    """(name, schematic) for each cell to try, and the library cells left out."""
    chosen, left_out = [], []
    for name in names or list(data["cell"]):
        if name.endswith(".spice"):
            path = Path(name)
            chosen.append((path.name.split(".")[0], path))
            continue
        library.cell(name, data)
        schematic = cells_dir / f"{name}.spice"
        if schematic.exists():
            chosen.append((name, schematic))
        elif names:
            raise library.LibraryError(f"{name} has no schematic {schematic}")
        else:
            left_out.append(name)
    return chosen, left_out


def signal_pins(schematic, name):
    return [port for port in spice.read(schematic, name).ports if port not in ("VDD", "VSS")]


def search(log):
    """Placements tried, and routing iterations on the last of them."""
    placements = log.split("Cell placement:")
    last = placements[-1] if len(placements) > 1 else ""
    return len(placements) - 1, len(re.findall(r"Routing iteration \d+", last))


def attempt(name, schematic, placer, folder, options):
    if folder.exists():
        shutil.rmtree(folder)
    result = Attempt(name, placer)
    run = lclayout.run(schematic, folder, name, options.attempts, options.iterations,
                       options.timeout, placer=placer)
    result.run = run
    log = folder / "lclayout.log"
    result.candidates, result.iterations = search(log.read_text() if log.exists() else "")
    if run.error:
        result.problem = run.error
        return result
    if not (run.routed and run.lvs):
        result.problem = "no routing or LVS success in lclayout's log"
        return result

    # adoption, area and the kit's deck
    row_gds = folder / f"{name}.row.gds"
    try:
        result.sites = lclayout.adopt(run.gds, signal_pins(schematic, name), row_gds)
    except tech("row").RowError as error:
        result.problem = f"row template: {error}"
        return result
    except Exception as error:
        result.problem = f"adoption crashed: {type(error).__name__}: {error}"
        return result
    try:
        result.area = boundary_area(row_gds, name)
    except TrialError as error:
        result.problem = str(error)
        return result
    try:
        result.drc = drc.run(row_gds, name, folder / "drc", options.drc_timeout)
    except (drc.DrcError, RuleError) as error:
        result.problem = f"kit DRC: {error}"
    return result


def verdict(attempts, limit):
    """(method, the qualifying attempt or None, reason) for one cell."""
    if limit is None:
        return "drawn", None, "no area row for the cell"
    legal = [entry for entry in attempts if entry.legal]
    fitting = [entry for entry in legal if entry.area <= limit]
    if fitting:
        best = min(fitting, key=lambda entry: (entry.sites, PLACERS.index(entry.placer)))
        return ("lclayout", best, f"{best.placer} placer, {best.sites} sites, "
                                  f"{best.area:.4f} um2 within {limit:g} um2")
    if legal:
        best = min(legal, key=lambda entry: (entry.sites, PLACERS.index(entry.placer)))
        return ("drawn", None,
                f"the narrowest legal lclayout cell ({best.placer}, {best.sites} sites, "
                f"{best.area:.4f} um2) misses the {limit:g} um2 area row")
    if any(entry.run and entry.run.routed for entry in attempts):
        return "drawn", None, "no routed cell is legal in the row and clean in the kit's DRC"
    return "drawn", None, "no placer gave a routed cell"


def outcome(entry, limit):
    if entry.problem:
        return entry.problem
    if entry.drc:
        return "kit DRC violations"
    if limit is None:
        return "legal, no area row"
    if entry.area > limit:
        return "legal, over the area row"
    return "legal, within the area row"


def drc_text(entry):
    if entry.drc is None:
        return "failed" if entry.problem.startswith("kit DRC") else "not run"
    if not entry.drc:
        return "clean"
    return ", ".join(f"{rule} ({count})" for rule, count in sorted(entry.drc.items()))


def area_text(entry, limit):
    if entry.area is None:
        return ""
    if limit is None:
        return f"{entry.area:.4f}"
    relation = "<=" if entry.area <= limit else ">"
    return f"{entry.area:.4f} {relation} {limit:g}"


def cell_text(value):
    return str(value).replace("|", "/").replace("\n", " ")


def verdicts(attempts, limits):
    cells = dict.fromkeys(entry.cell for entry in attempts)
    return {cell: verdict([entry for entry in attempts if entry.cell == cell], limits.get(cell))
            for cell in cells}


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def report(attempts, left_out, limits, options, path):
    command = " ".join(["python -m chord_carry.trial", *options.arguments])
    lines = ["# lclayout trial", "",
             f"Command: `{command}`", "",
             f"Every cell was run by lclayout once per placer with at most {options.attempts} "
             f"placement candidates, {options.iterations} routing iterations a candidate and "
             f"{options.timeout:g} s a run, at most {WORKERS} runs at a time on one core each. "
             "A cell that routed and passed lclayout's LVS was put on the row template, run "
             "through the kit's DRC deck (no density rules) and measured by its prBoundary "
             f"against the area rows of {shown(options.limits)}. A cell is legal when it passed "
             "the row template's checks and the kit's DRC. Times are lclayout's wall-clock "
             f"time alone, with PYTHONHASHSEED={lclayout.HASH_SEED}. The trial wrote only to "
             f"{shown(options.build)}.", "",
             "| cell | placer | candidates | iterations | result | width (sites) | "
             "area (um2) | kit DRC | time (s) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for entry in attempts:
        limit = limits.get(entry.cell)
        lines.append("| " + " | ".join(cell_text(value) for value in (
            entry.cell, entry.placer, f"{entry.candidates} of {options.attempts}",
            f"{entry.iterations} of {options.iterations}", outcome(entry, limit),
            entry.sites or "", area_text(entry, limit), drc_text(entry),
            f"{entry.run.seconds:.1f}" if entry.run else "")) + " |")

    lines += ["", "| cell | method | reason |", "|---|---|---|"]
    for cell, (method, best, reason) in verdicts(attempts, limits).items():
        lines.append(f"| {cell} | {method} | {cell_text(reason)} |")
    lines.append("")
    if left_out:
        lines += [f"Not run, no schematic yet: {', '.join(left_out)}.", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m chord_carry.trial")
    parser.add_argument("cells", nargs="*",
                        help="library cells, or schematic files (.spice) tried outside the library")
    parser.add_argument("--placers", nargs="+", choices=PLACERS, default=list(PLACERS))
    parser.add_argument("--attempts", type=int, default=lclayout.ATTEMPTS)
    parser.add_argument("--iterations", type=int, default=lclayout.ROUTE_ITERATIONS)
    parser.add_argument("--timeout", type=float, default=lclayout.TIMEOUT)
    parser.add_argument("--drc-timeout", type=float, default=drc.TIMEOUT)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "trial")
    parser.add_argument("--cells-dir", type=Path, default=ROOT / "cells")
    options = parser.parse_args(argv)
    options.arguments = list(argv if argv is not None else sys.argv[1:])

    try:
        if options.build.resolve().is_relative_to(options.cells_dir.resolve()):
            raise TrialError(f"build folder {options.build} lies in {options.cells_dir}")
        limits = area_limits(options.limits)
        data = library.load(options.cells_dir / "library.toml")
        chosen, left_out = targets(options.cells, data, options.cells_dir)
    except (TrialError, library.LibraryError) as error:
        print(f"trial: {error}", file=sys.stderr)
        return 1
    if not chosen:
        print("trial: no cell to try", file=sys.stderr)
        return 1

    jobs = [(name, schematic, placer) for name, schematic in chosen for placer in options.placers]
    try:
        with ThreadPoolExecutor(WORKERS) as pool:
            attempts = list(pool.map(
                lambda job: attempt(job[0], job[1], job[2], options.build / job[0] / job[2],
                                    options),
                jobs))
    except (lclayout.LayoutError, spice.SpiceError) as error:
        print(f"trial: {error}", file=sys.stderr)
        return 1

    report(attempts, left_out, limits, options, options.build / "report.md")
    for entry in attempts:
        print(f"{entry.cell} {entry.placer}: {outcome(entry, limits.get(entry.cell))}, "
              f"kit DRC {drc_text(entry)}"
              + (f", {entry.sites} sites" if entry.sites else ""))
    for cell, (method, best, reason) in verdicts(attempts, limits).items():
        print(f"{cell}: {method}, {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

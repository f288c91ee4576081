"""Wire resistance in the extraction of cc_maj3_1, and what it costs the characterisation."""

import argparse
import json
import math
import os
import re
import resource
import shutil
import statistics
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from chord_carry import ROOT, library, ngspice, spice
from chord_carry.arcs import (KIT_CELL, ArcError as StudyError, Corner, Point, Table, arc_name,
                              corners, evaluate, kit_index, kit_liberty, points, side_text, tables)
from chord_carry.rules import KIT

CELL = "cc_maj3_1"
OUTPUT = "X"
CONFIG = "signoff/chord_carry.toml"
FOLDER = "build/wires"
VARIANTS = ("c", "rc")


# table points as positions in the kit's 7-point indices, both ends kept
TABLE = (0, 1, 3, 5, 6)
CENTRE = 3
LIGHT = 0

# ngspice takes the print step as its largest time step too. Delays are compared at a
# fine step, and the time is taken at a step that a Liberty table can use.
DELAY_STEP = 1e-12
TIME_STEP = 10e-12
LEAD = 50e-12
SLEW_SPAN = 0.6
SETTLE = 0.5e-9
SETTLE_OHMS = 20e3
RAIL_MARGIN = 0.1

REPEATS = 15
CORES = 2
BUDGET_MINUTES = 12
SEARCH_POINTS = 5




@dataclass
class Wiring:
    ports: list
    devices: int
    resistors: int
    capacitors: int
    capacitance: float


# specification and kit

# extracted netlists

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?")


def spice_number(text, where):
    match = VALUE.fullmatch(text.lower())
    if not match:
        raise StudyError(f"{where}: {text} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def wiring(path, cell=CELL):
    """Devices, wire resistors and wire capacitance of one flat extracted subcircuit."""
    path = Path(path)
    try:
        lines = spice.logical_lines(path.read_text())
    except FileNotFoundError:
        raise StudyError(f"{path} is missing") from None
    except spice.SpiceError as error:
        raise StudyError(f"{path}: {error}") from None

    result = None
    closed = False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".end" and closed:
            continue
        if closed:
            raise StudyError(f"{path}: {words[0]} after .ends")
        if head == ".subckt":
            if result is not None:
                raise StudyError(f"{path}: a second .subckt inside {cell}")
            if len(words) < 2 or words[1] != cell:
                raise StudyError(f"{path}: the subcircuit is not {cell}: {line}")
            result = Wiring(words[2:], 0, 0, 0, 0.0)
            continue
        if result is None:
            raise StudyError(f"{path}: {words[0]} outside {cell}")
        if head == ".ends":
            closed = True
        elif head[0] == "x":
            if len(words) < 3:
                raise StudyError(f"{path}: garbled device line: {line}")
            result.devices += 1
        elif head[0] in "rc":
            if len(words) != 4:
                raise StudyError(f"{path}: garbled line, not NAME NODE NODE VALUE: {line}")
            value = spice_number(words[3], f"{path} {words[0]}")
            if value <= 0:
                raise StudyError(f"{path}: {words[0]} is not positive")
            if head[0] == "r":
                result.resistors += 1
            else:
                result.capacitors += 1
                result.capacitance += value
        else:
            raise StudyError(f"{path}: element {words[0]} is not a device, resistor or capacitor")
    if result is None:
        raise StudyError(f"{path} holds no subcircuit {cell}")
    if not closed:
        raise StudyError(f"{path}: {cell} has no .ends")
    return result


# decks and delays

@dataclass(frozen=True)
class Window:
    ramp: float
    settle: float

    @property
    def high_at(self):
        return LEAD + self.ramp + self.settle

    @property
    def low_at(self):
        return LEAD + 2 * (self.ramp + self.settle)

    @property
    def stop(self):
        return self.low_at + LEAD


def window(point):
    """Ramp from the 20 to 80 % slew, and time for a drive-1 output to settle into the load."""
    return Window(point.slew / SLEW_SPAN, SETTLE + SETTLE_OHMS * point.load)


def pulse(point, vdd):
    span = window(point)
    return (f"0 {vdd:g} {LEAD:.6g} {span.ramp:.6g} {span.ramp:.6g} {span.settle:.6g} "
            f"{2 * span.stop:.6g}")


def deck(cell, ports, netlist, corner, pin, side, chosen, step, output=OUTPUT, start_only=False):
    """One process for one input and side state: a rise and a fall at every point.

    With start_only the deck stops at the operating point, which times a process's start.
    """
    nodes = {port: "0" if port == "VSS" else port.lower() for port in ports}
    half = corner.vdd / 2
    source = f"v{pin.lower()}"
    lines = [f"{cell} {pin} with {side_text(side)} at {corner.name}",
             f".lib cornerMOSlv.lib mos_{corner.process}",
             f".include {Path(netlist).resolve()}",
             f".temp {corner.temp:g}",
             "",
             f"vvdd vdd 0 {corner.vdd:g}"]
    for other, level in side:
        lines.append(f"v{other.lower()} {nodes[other]} 0 {corner.vdd * level:g}")
    lines += [f"{source} {nodes[pin]} 0 pulse({pulse(chosen[0], corner.vdd)})",
              f"xcell {' '.join(nodes[port] for port in ports)} {cell}",
              f"cload {nodes[output]} 0 {chosen[0].load:.6g}",
              "",
              ".control"]
    if start_only:
        chosen = []
        lines += ["op", f"let level = v({nodes[output]})", "print level"]
    for index, point in enumerate(chosen):
        span = window(point)
        lines += [
            f"alter @{source}[pulse] = [ {pulse(point, corner.vdd)} ]",
            f"alter cload = {point.load:.6g}",
            f"tran {step:.6g} {span.stop:.6g}",
            f"meas tran rise_{index} trig v({nodes[pin]}) val={half:g} rise=1 "
            f"targ v({nodes[output]}) val={half:g} rise=1",
            f"meas tran fall_{index} trig v({nodes[pin]}) val={half:g} fall=1 "
            f"targ v({nodes[output]}) val={half:g} fall=1",
            f"meas tran high_{index} find v({nodes[output]}) at={span.high_at:.6g}",
            f"meas tran low_{index} find v({nodes[output]}) at={span.low_at:.6g}",
            f"print rise_{index} fall_{index} high_{index} low_{index}",
            "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def settled(high, low, vdd, where="output"):
    """The output must reach each rail within 10 % before the input moves again."""
    if high < (1 - RAIL_MARGIN) * vdd:
        raise StudyError(f"{where}: {high:.4g} V before the fall, below {1 - RAIL_MARGIN:g} of {vdd:g} V")
    if low > RAIL_MARGIN * vdd:
        raise StudyError(f"{where}: {low:.4g} V at the end, above {RAIL_MARGIN:g} of {vdd:g} V")


def measure(cell, ports, netlist, corner, pin, side, chosen, step, folder, output=OUTPUT):
    """Rise and fall delay (s) at each point."""
    names = [f"{kind}_{index}" for index in range(len(chosen))
             for kind in ("rise", "fall", "high", "low")]
    figures = ngspice.run(deck(cell, ports, netlist, corner, pin, side, chosen, step, output),
                          folder, names)
    delays = []
    for index in range(len(chosen)):
        settled(figures[f"high_{index}"], figures[f"low_{index}"], corner.vdd,
                f"{folder} point {index}")
        delays.append({"rise": figures[f"rise_{index}"], "fall": figures[f"fall_{index}"]})
    return delays


def worst(delays):
    """The arc with the largest delay."""
    if not delays:
        raise StudyError("no delays to pick from")
    for arc, value in delays.items():
        if not math.isfinite(value):
            raise StudyError(f"{arc}: delay {value} is not a number")
    arc = max(delays, key=delays.get)
    return arc, delays[arc]


# time and budget

def spread(values):
    if not values:
        raise StudyError("no times to summarise")
    return statistics.median(values), min(values), max(values)


def timed(action):
    """Wall and CPU seconds of one call that runs one child process at a time."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.perf_counter()
    result = action()
    wall = time.perf_counter() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return result, wall, cpu


def per_transient(run, start, count):
    """Mean time of one transient in a count-point run, less the start of its process."""
    if count < 1:
        raise StudyError("a run needs at least one point")
    if start <= 0 or run <= start:
        raise StudyError(f"a {count}-point run of {run:.3g} s and a start of {start:.3g} s "
                         f"leave no time for a transient")
    return (run - start) / count


def search_load(data):
    """Tables that need a side-state search (two or more states), and their states."""
    searched, states = 0, 0
    for name in data["cell"]:
        for table in tables(name, data):
            if len(table.states) > 1:
                searched += 1
                states += len(table.states)
    return searched, states


def projection(timing, table_count, searched, states, search_points=SEARCH_POINTS, cores=CORES):
    """Characterisation seconds on the given cores from (table run, search run, start) per corner.

    A search process covers every side state of one table at one corner.
    """
    corners_done = []
    for name, (table, search, start) in timing.items():
        state = per_transient(search, start, search_points) * search_points
        tables_time = table_count * table
        search_time = searched * start + states * state
        corners_done.append({"corner": name, "table": table, "search_run": search, "start": start,
                             "state": state, "tables": tables_time, "search": search_time})
    tables_total = sum(entry["tables"] for entry in corners_done) / cores
    search_total = sum(entry["search"] for entry in corners_done) / cores
    return {"corners": corners_done, "tables": tables_total, "with_search": tables_total + search_total}


# signoff

def derive(text, parasitics):
    """The sign-off configuration with parasitics set under [library], and nowhere else."""
    match = re.search(r"^\[library\][ \t]*$", text, re.M)
    if not match:
        raise StudyError("the configuration has no [library] table")
    following = re.search(r"^\[", text[match.end():], re.M)
    end = match.end() + following.start() if following else len(text)
    table = text[match.end():end]
    line = re.compile(r"^parasitics[ \t]*=.*$", re.M)
    if line.search(text[:match.end()] + text[end:]):
        raise StudyError("the configuration sets parasitics outside [library]")
    setting = f'parasitics = "{parasitics}"'
    if line.search(table):
        table = line.sub(setting, table, count=1)
    else:
        table = "\n" + setting + table
    derived = text[:match.end()] + table + text[end:]
    try:
        check = tomllib.loads(derived)
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"derived configuration: {error}") from None
    if check["library"].get("parasitics") != parasitics:
        raise StudyError("derived configuration lost its parasitics line")
    return derived


def signoff(*arguments, allowed=(0,)):
    try:
        done = subprocess.run(["signoff", *arguments], cwd=ROOT, env={**os.environ, "PDK": KIT},
                              stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except FileNotFoundError:
        raise StudyError("signoff is not on PATH") from None
    if done.returncode not in allowed:
        tail = (done.stdout + done.stderr).strip().splitlines()[-5:]
        raise StudyError(f"signoff {' '.join(arguments)} exited with {done.returncode}: "
                         + " | ".join(tail))
    return done.stdout


def extract(config, cell, destination):
    """signoff extract always writes build/extracted/CELL.spice, so copy it straight away."""
    signoff("extract", str(config), cell)
    shutil.copyfile(ROOT / "build" / "extracted" / f"{cell}.spice", destination)


def pex_figure(report, cell):
    """CELL.wiring_fF from a report.json whose pex item for the cell passed."""
    report = Path(report)
    try:
        data = json.loads(report.read_text())
    except FileNotFoundError:
        raise StudyError(f"{report} is missing") from None
    except json.JSONDecodeError as error:
        raise StudyError(f"{report}: {error}") from None
    try:
        items = {item["name"]: item for item in data["checks"]["pex"]["items"]}
    except (KeyError, TypeError):
        raise StudyError(f"{report} has no pex items") from None
    if items.get(cell, {}).get("status") != "pass":
        raise StudyError(f"{report}: the pex item of {cell} did not pass")
    value = data.get("figures", {}).get(f"{cell}.wiring_fF")
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise StudyError(f"{report} has no figure {cell}.wiring_fF")
    return float(value)


# the study

def extractions(folder):
    """Both netlists, their wiring and signoff's pex figure, with build/extracted left plain."""
    text = (ROOT / CONFIG).read_text()
    configs = {variant: folder / f"wires_{variant}.toml" for variant in VARIANTS}
    netlists = {variant: folder / f"{CELL}.{variant}.spice" for variant in VARIANTS}
    for variant in VARIANTS:
        configs[variant].write_text(derive(text, variant))
    try:
        for variant in VARIANTS:
            extract(configs[variant].relative_to(ROOT), CELL, netlists[variant])
    finally:
        signoff("extract", CONFIG, CELL)

    found = {variant: wiring(netlists[variant]) for variant in VARIANTS}
    if found["c"].resistors:
        raise StudyError(f"{netlists['c']} holds resistors; was it overwritten by another extraction?")
    if not found["rc"].resistors:
        raise StudyError(f"{netlists['rc']} holds no resistor; was it overwritten by another extraction?")

    pex = {}
    for variant in VARIANTS:
        # the pex check also fails on the cells not drawn yet, so exit 1 is expected and
        # only this cell's item is read
        signoff("run", str(configs[variant].relative_to(ROOT)), "--only", "pex", allowed=(0, 1))
        output = ROOT / "build" / "signoff" / configs[variant].stem
        pex[variant] = pex_figure(output / "report.json", CELL)
        copy = output / "netlists" / f"{CELL}.spice"
        pex[f"{variant}_same"] = copy.exists() and copy.read_text() == netlists[variant].read_text()
    return netlists, found, pex


def delay_runs(folder, netlists, ports, found_corners, cell_tables, chosen):
    delays = {}
    for variant, corner in product(VARIANTS, found_corners):
        for table in cell_tables:
            for side in table.states:
                run = (folder / "runs" / variant / corner.name
                       / f"{table.input}_{''.join(str(level) for _, level in side)}")
                result = measure(CELL, ports, netlists[variant], corner, table.input, side,
                                 list(chosen.values()), DELAY_STEP, run)
                for place, point_delays in zip(chosen, result):
                    for edge, value in point_delays.items():
                        delays[variant, corner.name, place, arc_name(table.input, side, edge)] = value
    return delays


def time_runs(folder, netlists, ports, found_corners, pin, side, kinds, centre, repeats):
    """Wall and CPU seconds of each kind of run, one run at a time with c and rc alternating."""
    times, coarse = {}, {}
    for _ in range(repeats):
        for corner, variant in product(found_corners, VARIANTS):
            for kind, chosen in kinds:
                run = folder / "runs" / "time" / variant / corner.name / kind
                if chosen:
                    result, wall, cpu = timed(lambda: measure(
                        CELL, ports, netlists[variant], corner, pin, side, chosen, TIME_STEP, run))
                else:
                    result, wall, cpu = timed(lambda: ngspice.run(
                        deck(CELL, ports, netlists[variant], corner, pin, side, [centre], TIME_STEP,
                             start_only=True), run, ["level"]))
                times.setdefault((variant, corner.name, kind), []).append((wall, cpu))
                if kind == "search":
                    coarse[variant, corner.name] = result[0]
    return times, coarse


def study(folder, repeats):
    folder.mkdir(parents=True, exist_ok=True)
    started = time.strftime("%Y-%m-%d %H:%M")
    load_before = os.getloadavg()
    data = library.load()
    found_corners = corners()
    slews, loads = kit_index(kit_liberty())
    centre = Point(slews[CENTRE], loads[CENTRE])
    light = Point(slews[LIGHT], loads[LIGHT])
    table_points = points(slews, loads, TABLE)
    ends = (slews[TABLE[0]], slews[TABLE[-1]]), (loads[TABLE[0]], loads[TABLE[-1]])
    search_points = [centre] + [Point(slew, load) for slew in ends[0] for load in ends[1]]
    cell_tables = tables(CELL, data)

    netlists, found, pex = extractions(folder)
    ports = found["c"].ports
    delays = delay_runs(folder, netlists, ports, found_corners, cell_tables,
                        {"centre": centre, "light": light})

    pin, side = cell_tables[0].input, cell_tables[0].states[0]
    kinds = (("table", table_points), ("search", search_points), ("start", []))
    times, coarse = time_runs(folder, netlists, ports, found_corners, pin, side, kinds, centre, repeats)
    load_after = os.getloadavg()

    searched, states = search_load(data)
    table_count = sum(len(tables(name, data)) for name in data["cell"])
    projections = {}
    for variant in VARIANTS:
        timing = {corner.name: tuple(spread([wall for wall, _ in times[variant, corner.name, kind]])[0]
                                     for kind, _ in kinds)
                  for corner in found_corners}
        projections[variant] = projection(timing, table_count, searched, states)

    record = {
        "started": started, "repeats": repeats, "load": [load_before, load_after],
        "corners": [corner.__dict__ for corner in found_corners],
        "centre": centre.__dict__, "light": light.__dict__,
        "table_points": [point.__dict__ for point in table_points],
        "search_points": [point.__dict__ for point in search_points],
        "wiring": {variant: found[variant].__dict__ for variant in VARIANTS},
        "pex": pex,
        "delays": [{"netlist": key[0], "corner": key[1], "point": key[2], "arc": key[3], "seconds": value}
                   for key, value in delays.items()],
        "times": [{"netlist": key[0], "corner": key[1], "run": key[2], "wall": wall, "cpu": cpu}
                  for key, runs in times.items() for wall, cpu in runs],
        "coarse": [{"netlist": key[0], "corner": key[1], **value} for key, value in coarse.items()],
        "tables": table_count, "searched_tables": searched, "searched_states": states,
        "projection": projections,
    }
    (folder / "figures.json").write_text(json.dumps(record, indent=1) + "\n")
    (folder / "report.md").write_text(write_report(record, found_corners, cell_tables, pin, side))
    return record


# report

PLACES = (("centre", "stated point"), ("light", "light corner"))


class Record:
    """The figures of one study, keyed for the report."""

    def __init__(self, record, found_corners, cell_tables, pin, side):
        self.raw = record
        self.corners = found_corners
        self.pin, self.side = pin, side
        self.arcs = [arc_name(table.input, state, edge) for table in cell_tables
                     for state in table.states for edge in ("rise", "fall")]
        self.delays = {(entry["netlist"], entry["corner"], entry["point"], entry["arc"]): entry["seconds"]
                       for entry in record["delays"]}
        self.times = {}
        for entry in record["times"]:
            self.times.setdefault((entry["netlist"], entry["corner"], entry["run"]), []).append(entry)
        self.count = len(record["table_points"])

    def worst(self, variant, corner, place):
        return worst({arc: self.delays[variant, corner, place, arc] for arc in self.arcs})

    def walls(self, variant, corner, kind):
        return [entry["wall"] for entry in self.times[variant, corner, kind]]

    def per_transient(self, variant, corner):
        return [per_transient(table, start, self.count)
                for table, start in zip(self.walls(variant, corner, "table"),
                                        self.walls(variant, corner, "start"))]


def ranged(values, scale=1.0, digits=0):
    median, low, high = spread(values)
    return f"{median * scale:.{digits}f} ({low * scale:.{digits}f} to {high * scale:.{digits}f})"


def setup_section(study):
    raw = study.raw
    centre, light = raw["centre"], raw["light"]
    command = "python -m chord_carry.wires"
    if raw["repeats"] != REPEATS:
        command += f" --repeats {raw['repeats']}"
    lines = [
        f"# Wire resistance in the extraction of {CELL}", "",
        f"Made by `{command}` from the project's root, started {raw['started']}.", "",
        "## Set-up", "",
        f"The c netlist is `signoff extract` with `parasitics = \"c\"` and the rc netlist the same "
        f"with `parasitics = \"rc\"`, each from a copy of {CONFIG} with that one line added under "
        f"[library] ({FOLDER}/wires_c.toml and wires_rc.toml). The copies of the two extractions "
        f"are {FOLDER}/{CELL}.c.spice and {CELL}.rc.spice. build/extracted/{CELL}.spice was "
        f"extracted again from {CONFIG} at the end.", "",
        f"Every arc of X is positive-unate. Each input switches with the other two at 01 and at 10, "
        f"rising and falling, {len(study.arcs)} arcs in all. The input is a straight ramp from an "
        f"ideal source at the cell pin, X drives a capacitor alone, delays are taken at 50 % of the "
        f"supply, and the worst delay is the largest of the {len(study.arcs)}. Slew and load come "
        f"from the index of {KIT_CELL}'s cell_rise table in the kit's typical Liberty. The stated "
        f"point is the centre of that 7 x 7 index, {centre['slew'] * 1e12:.1f} ps (20 to 80 %) into "
        f"{centre['load'] * 1e15:.1f} fF. The light corner of the index, "
        f"{light['slew'] * 1e12:.1f} ps into {light['load'] * 1e15:.1f} fF, is given as well, "
        f"because there the cell's own wiring weighs most.", "",
        f"Each ngspice run is in batch mode on one thread, in its own folder under {FOLDER}/runs "
        f"with the kit's .spiceinit, the models of cornerMOSlv.lib (mos_tt or mos_ss) and no "
        f"further options. The largest time step is {DELAY_STEP * 1e12:g} ps in the delay runs and "
        f"{TIME_STEP * 1e12:g} ps in the timed runs. Each half of a transient lasts the ramp plus "
        f"{SETTLE * 1e9:g} ns plus {SETTLE_OHMS / 1e3:g} kohm times the load, and X must be within "
        f"{RAIL_MARGIN * 100:g} % of the rail before the input moves again.", "",
        "| corner | models | supply (V) | temperature (C) |", "|---|---|---|---|"]
    for corner in study.corners:
        lines.append(f"| {corner.name} | mos_{corner.process} | {corner.vdd:g} | {corner.temp:g} |")
    return lines


def results_section(study):
    raw = study.raw
    wires, pex = raw["wiring"], raw["pex"]

    def row(label, values):
        return f"| {label} | " + " | ".join(values) + " |"

    lines = ["", "## Results", "", "| figure | c | rc |", "|---|---|---|",
             row("devices", [str(wires[variant]["devices"]) for variant in VARIANTS]),
             row("wire resistors", [str(wires[variant]["resistors"]) for variant in VARIANTS]),
             row("wire capacitors", [str(wires[variant]["capacitors"]) for variant in VARIANTS]),
             row("wiring capacitance, sum of the capacitors (fF)",
                 [f"{wires[variant]['capacitance'] * 1e15:.5f}" for variant in VARIANTS]),
             row(f"signoff's {CELL}.wiring_fF", [f"{pex[variant]:.5f}" for variant in VARIANTS])]
    for corner in study.corners:
        for place, label in PLACES:
            values = []
            for variant in VARIANTS:
                arc, value = study.worst(variant, corner.name, place)
                values.append(f"{value * 1e12:.1f} ({arc})")
            lines.append(row(f"worst delay at {corner.name}, {label} (ps)", values))
    for corner in study.corners:
        lines.append(row(f"time per transient at {corner.name} (ms)",
                         [ranged(study.per_transient(variant, corner.name), 1e3)
                          for variant in VARIANTS]))

    lines += ["", "| corner | point | worst c (ps) | worst rc (ps) | rc vs c | largest change of an arc |",
              "|---|---|---|---|---|---|"]
    for corner in study.corners:
        for place, label in PLACES:
            _, c_value = study.worst("c", corner.name, place)
            _, rc_value = study.worst("rc", corner.name, place)
            changes = {arc: study.delays["rc", corner.name, place, arc]
                       / study.delays["c", corner.name, place, arc] - 1 for arc in study.arcs}
            arc, change = max(changes.items(), key=lambda item: abs(item[1]))
            lines.append(f"| {corner.name} | {label} | {c_value * 1e12:.1f} | {rc_value * 1e12:.1f} | "
                         f"{(rc_value / c_value - 1) * 100:+.2f} % | {change * 100:+.2f} % ({arc}) |")

    same = all(pex[f"{variant}_same"] for variant in VARIANTS)
    gaps = [abs(wires[variant]["capacitance"] * 1e15 - pex[variant]) for variant in VARIANTS]
    lines += ["", f"signoff's figure comes from the pex check of `signoff run "
              f"{FOLDER}/wires_c.toml --only pex` and of wires_rc.toml, whose netlists are "
              f"{'identical to' if same else 'not identical to'} the copies above. The sums of the "
              f"capacitors differ from it by {gaps[0]:.1e} fF (c) and {gaps[1]:.1e} fF (rc)."]
    return lines


def arcs_section(study):
    columns = [(variant, corner.name) for corner in study.corners for variant in VARIANTS]
    lines = ["", "## Delay of every arc (ps)", "",
             "| arc | " + " | ".join(f"{variant} {corner}" for variant, corner in columns) + " |",
             "|---|" + "---|" * len(columns)]
    for place, label in PLACES:
        lines.append(f"| {label} |" + " |" * len(columns))
        for arc in study.arcs:
            values = [f"{study.delays[variant, corner, place, arc] * 1e12:.2f}"
                      for variant, corner in columns]
            lines.append(f"| {arc} | " + " | ".join(values) + " |")
    return lines


def time_section(study):
    raw = study.raw
    lines = [
        "", "## ngspice time", "",
        f"The input {study.pin} with {side_text(study.side)} was run {raw['repeats']} times at each "
        f"corner on each netlist, one process at a time, c and rc alternating. Each repeat holds "
        f"three processes. A table run holds the {study.count} points of a 5 x 5 table (positions "
        f"{', '.join(str(i + 1) for i in TABLE)} of the kit's slew and load indices), each a "
        f"transient with a rise and a fall. A search run holds the {SEARCH_POINTS} points of a "
        f"side-state search (the centre and the four corners of that table). A start loads the "
        f"models and the netlist and stops at the operating point. The time per transient is "
        f"(table run - start) / {study.count} for each repeat. Times are wall-clock seconds, and "
        f"the CPU column is the user and system time of the ngspice process. The machine has "
        f"{os.cpu_count()} cores, and its load average was {raw['load'][0][0]:.2f} before and "
        f"{raw['load'][1][0]:.2f} after the runs.", "",
        "| netlist | corner | table run (s) | search run (s) | start (s) | CPU of a table run (s) "
        "| per transient (ms) |", "|---|---|---|---|---|---|---|"]
    for corner in study.corners:
        for variant in VARIANTS:
            cpu = [entry["cpu"] for entry in study.times[variant, corner.name, "table"]]
            lines.append(f"| {variant} | {corner.name} | "
                         f"{ranged(study.walls(variant, corner.name, 'table'), digits=2)} | "
                         f"{ranged(study.walls(variant, corner.name, 'search'), digits=2)} | "
                         f"{ranged(study.walls(variant, corner.name, 'start'), digits=3)} | "
                         f"{spread(cpu)[0]:.2f} | "
                         f"{ranged(study.per_transient(variant, corner.name), 1e3)} |")

    ratios = []
    for corner in study.corners:
        paired = [rc / c for c, rc in zip(study.walls("c", corner.name, "table"),
                                          study.walls("rc", corner.name, "table"))]
        ratios.append(f"{ranged(paired, digits=3)} at {corner.name}")
    gaps = []
    for entry in raw["coarse"]:
        for edge in ("rise", "fall"):
            fine = study.delays[entry["netlist"], entry["corner"], "centre",
                                arc_name(study.pin, study.side, edge)]
            gaps.append(abs(entry[edge] - fine))
    lines += ["", f"Each cell is the median, with the range in parentheses. The rc table run over "
              f"the c table run of the same repeat is {' and '.join(ratios)}. At the stated point "
              f"the {TIME_STEP * 1e12:g} ps runs gave delays within {max(gaps) * 1e12:.2f} ps of the "
              f"{DELAY_STEP * 1e12:g} ps runs (both edges, netlists and corners)."]
    return lines


def projection_section(study):
    raw = study.raw
    lines = [
        "", "## Projection", "",
        f"The functions in cells/library.toml give {raw['tables']} tables after the parity split. "
        f"The characterisation runs one process per table and corner with {study.count} points. "
        f"The side-state search runs one process per table and corner for the "
        f"{raw['searched_tables']} tables with two or more side states, each state at "
        f"{SEARCH_POINTS} points (the centre and the four corners), {raw['searched_states']} states "
        f"in all. Every combination of the other inputs under which the output follows the input "
        f"counts as a side state, also where the function ignores an input. The medians above give "
        f"the time of a table run, of a start, and of one state's {SEARCH_POINTS} points (search "
        f"run less start). The work is taken to share {CORES} cores evenly.", ""]
    for variant in VARIANTS:
        result = raw["projection"][variant]
        lines += [f"{variant}:", ""]
        for entry in result["corners"]:
            lines.append(f"- {entry['corner']}: tables {raw['tables']} x {entry['table']:.2f} s = "
                         f"{entry['tables']:.0f} s. Search {raw['searched_tables']} x "
                         f"{entry['start']:.3f} s + {raw['searched_states']} x "
                         f"({entry['search_run']:.3f} - {entry['start']:.3f}) s = {entry['search']:.0f} s.")
        tables_sum = " + ".join(f"{entry['tables']:.0f}" for entry in result["corners"])
        search_sum = " + ".join(f"{entry['search']:.0f}" for entry in result["corners"])
        lines += [f"- tables alone: ({tables_sum}) s / {CORES} = {result['tables']:.0f} s = "
                  f"{result['tables'] / 60:.1f} min.",
                  f"- with the search: {result['tables']:.0f} s + ({search_sum}) s / {CORES} = "
                  f"{result['with_search']:.0f} s = {result['with_search'] / 60:.1f} min.", ""]
    lines += ["| netlist | tables alone (min) | with the search (min) | budget (min) |",
              "|---|---|---|---|"]
    for variant in VARIANTS:
        result = raw["projection"][variant]
        lines.append(f"| {variant} | {result['tables'] / 60:.1f} | {result['with_search'] / 60:.1f} | "
                     f"{BUDGET_MINUTES} |")
    return lines


def write_report(record, found_corners, cell_tables, pin, side):
    study = Record(record, found_corners, cell_tables, pin, side)
    lines = (setup_section(study) + results_section(study) + arcs_section(study)
             + time_section(study) + projection_section(study))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m chord_carry.wires")
    parser.add_argument("--repeats", type=int, default=REPEATS, help="timed runs of each kind")
    options = parser.parse_args(argv)
    if options.repeats < 1:
        parser.error("--repeats must be at least 1")
    try:
        study(ROOT / FOLDER, options.repeats)
    except (StudyError, ngspice.NgspiceError, library.LibraryError) as error:
        print(f"wires: {error}", file=sys.stderr)
        return 1
    print(f"wrote {FOLDER}/report.md")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""NLDM characterisation of the library's cells on their extracted netlists."""

import argparse
import json
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from chord_carry import ROOT, library, ngspice
from chord_carry.arcs import ArcError, Point, corners, kit_index, kit_liberty, side_text, tables

# table points as positions in the kit's 7-point indices, both ends kept; the centre
# and the four corners decide the side state
POSITIONS = (0, 2, 3, 5, 6)
CENTRE = (3, 3)
CORNERS = ((0, 0), (0, 6), (6, 0), (6, 6))

# the kit's drive-1 cells share one index, read from its inverter
KIT_CELL = {1: "sg13g2_inv_1", 2: "sg13g2_inv_2"}

LEAD = 50e-12
SLEW_SPAN = 0.6
SETTLE = 0.5e-9
SETTLE_OHMS = 20e3
CAPACITANCE_SLEW = 0.1e-9
CAPACITANCE_LOAD = 1e-15

# the output must start and end each edge this close to its rail, as a share of the supply
RAIL_MARGIN = 0.005

# the largest time step is at most a tenth of the output's measured slews, which moves a
# 21 ps slew by 0.08 ps; a rerun takes a fifth less, so that the slews' own small change does
# not call for another
STEP_CAP = 10e-12
STEP_FLOOR = 0.1e-12
STEP_SHARE = 1 / 10
STEP_RERUN = 0.8

# an exponential tail takes 3.3 slews (20 to 80 %) from half the swing to within 0.5 % of
# the rail; a rerun's windows give it 4
TAIL_SLEWS = 4

# a point whose output has not settled reruns with longer windows, and one whose step is
# coarse for its slews with the step it needs, this many times at most
RERUNS = 4

# a side state slower at a table corner by less than this keeps the table whole
SPLIT_MARGIN = 0.01
SPLIT_FLOOR = 0.5e-12

OUT = ROOT / "build" / "characterise"

# what each point of a timing deck prints, suffixed with the point's index
POINT_FIGURES = ("delay1", "delay2", "slew1", "slew2", "charge1", "charge2", "start1", "end1",
                 "start2", "end2", "static1", "static2")


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Group:
    """One timing group: an output, an input, a sense and the side states its `when` allows."""
    output: str
    input: str
    positive: bool
    states: tuple
    when: str = ""


@dataclass(frozen=True)
class Setting:
    """How one point is simulated: its settling windows as a multiple of settle(), and its step."""
    windows: float
    step: float


@dataclass
class Run:
    cell: str
    corner: object
    group: Group
    side: tuple
    points: list
    folder: Path
    figures: list = field(default_factory=list)
    settings: list = field(default_factory=list)


def condition(side):
    return "&".join(pin if level else f"!{pin}" for pin, level in side)


def when_text(states, all_states):
    """The Liberty condition of some side states, or "" where they are all there are."""
    if set(states) == set(all_states):
        return ""
    return " | ".join(f"({condition(side)})" if len(side) > 1 else condition(side) for side in states)


def groups(name, data=None):
    """Timing groups before the side-state search, split by the parity of the side inputs."""
    found = []
    for table in tables(name, data):
        same = [other for other in tables(name, data)
                if other.output == table.output and other.input == table.input]
        every = [side for other in same for side in other.states]
        found.append(Group(table.output, table.input, table.positive, table.states,
                           when_text(table.states, every)))
    return found


# decks

def ramp(slew):
    return slew / SLEW_SPAN


def settle(load, windows=1.0):
    return (SETTLE + SETTLE_OHMS * load) * windows


def times(point):
    """Input rise start, output settled after the first edge, input fall start, stop."""
    span = ramp(point.slew) + settle(point.load)
    return LEAD, LEAD + span, LEAD + span, LEAD + 2 * span + LEAD


def step(point):
    """First largest time step, from the input ramp and an RC estimate of the output edge."""
    edge = SETTLE_OHMS * point.load
    return min(STEP_CAP, max(1e-12, min((ramp(point.slew) + edge) / 20, STEP_SHARE * edge)))


def first_setting(point):
    return Setting(1.0, step(point))


def edge_stop(point, windows=1.0):
    """End of one edge's transient: the lead, the input ramp and the settling window."""
    return LEAD + ramp(point.slew) + settle(point.load, windows)


def pulse(point, vdd):
    span = ramp(point.slew) + settle(point.load)
    return (f"0 {vdd:g} {LEAD:.6g} {ramp(point.slew):.6g} {ramp(point.slew):.6g} "
            f"{settle(point.load):.6g} {4 * span:.6g}")


def nodes(ports):
    return {port: "0" if port == "VSS" else port.lower() for port in ports}


def header(cell, netlist, corner, title):
    return [title,
            f".lib cornerMOSlv.lib mos_{corner.process}",
            f".include {Path(netlist).resolve()}",
            f".temp {corner.temp:g}",
            "",
            f"vvdd vdd 0 {corner.vdd:g}"]


def timing_deck(cell, ports, netlist, corner, group, side, points, settings=None):
    """Every point of one group and side state: the input rises, then falls, each edge in a
    transient of its own from the operating point."""
    settings = settings or [first_setting(point) for point in points]
    node = nodes(ports)
    pin, output = node[group.input], node[group.output]
    vdd = corner.vdd
    edges = (("rise", "rise" if group.positive else "fall", 0, vdd),
             ("fall", "fall" if group.positive else "rise", vdd, 0))
    lines = header(cell, netlist, corner, f"{cell} {group.input} to {group.output} "
                   f"with {side_text(side)} at {corner.name}")
    for other, level in side:
        lines.append(f"v{other.lower()} {node[other]} 0 {vdd * level:g}")
    lines += [f"vin {pin} 0 pulse({pulse(points[0], vdd)})",
              f"xcell {' '.join(node[port] for port in ports)} {cell}",
              f"cload {output} 0 {points[0].load:.6g}",
              "",
              ".control"]
    for index, (point, setting) in enumerate(zip(points, settings)):
        stop = edge_stop(point, setting.windows)
        length = ramp(point.slew)
        lines.append(f"alter cload = {point.load:.6g}")
        for number, (into, out, before, after) in enumerate(edges, 1):
            lines += [
                f"alter @vin[pulse] = [ {before:g} {after:g} {LEAD:.6g} {length:.6g} {length:.6g} "
                f"{4 * stop:.6g} {8 * stop:.6g} ]",
                f"tran {setting.step:.6g} {stop + LEAD / 2:.6g}",
                f"meas tran delay{number}_{index} trig v({pin}) val={vdd / 2:g} {into}=1 "
                f"targ v({output}) val={vdd / 2:g} {out}=1",
                slew_measure(f"slew{number}_{index}", output, vdd, out),
                f"meas tran charge{number}_{index} integ i(vvdd) from=0 to={stop:.6g}",
                f"meas tran start{number}_{index} find v({output}) at=0",
                f"meas tran end{number}_{index} find v({output}) at={stop:.6g}",
                f"meas tran static{number}_{index} find i(vvdd) at=0",
                f"print {' '.join(f'{kind}{number}_{index}' for kind in ('delay', 'slew', 'charge', 'start', 'end', 'static'))}",
                "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def slew_measure(name, output, vdd, edge):
    low, high = 0.2 * vdd, 0.8 * vdd
    if edge == "rise":
        return f"meas tran {name} trig v({output}) val={low:g} rise=1 targ v({output}) val={high:g} rise=1"
    return f"meas tran {name} trig v({output}) val={high:g} fall=1 targ v({output}) val={low:g} fall=1"


def point_values(figures, index, where):
    try:
        values = {name: figures[f"{name}_{index}"] for name in POINT_FIGURES}
    except KeyError as error:
        raise CharacteriseError(f"{where} point {index}: no {error.args[0]}") from None
    for name, value in values.items():
        if not math.isfinite(value):
            raise CharacteriseError(f"{where} point {index}: {name} is {value}")
    for name in ("delay1", "delay2", "slew1", "slew2"):
        if values[name] <= 0:
            raise CharacteriseError(f"{where} point {index}: {name} is not positive")
    return values


def unsettled(values, group, vdd):
    """The output's levels at the start and end of both edges where one is off its rail."""
    levels = (values["start1"], values["end1"], values["start2"], values["end2"])
    rails = (0, vdd, vdd, 0) if group.positive else (vdd, 0, 0, vdd)
    if any(abs(level - rail) > RAIL_MARGIN * vdd for level, rail in zip(levels, rails)):
        return levels
    return None


def revised(values, group, setting, point, vdd):
    """The setting a point must be simulated again with, or None where its figures stand."""
    if unsettled(values, group, vdd):
        tail = max(values["delay1"], values["delay2"]) + \
            TAIL_SLEWS * max(values["slew1"], values["slew2"])
        return Setting(max(2 * setting.windows, tail / settle(point.load)), setting.step)
    needed = max(STEP_FLOOR, STEP_SHARE * min(values["slew1"], values["slew2"]))
    if setting.step > needed:
        return Setting(setting.windows, max(STEP_FLOOR, needed * STEP_RERUN))
    return None


def read_points(figures, group, point_list, vdd, where, settings=None):
    """Delay, slew and internal energy of both output edges at each point (s, s, J)."""
    settings = settings or [first_setting(point) for point in point_list]
    found = []
    for index, (point, setting) in enumerate(zip(point_list, settings)):
        values = point_values(figures, index, where)
        levels = unsettled(values, group, vdd)
        if levels:
            raise CharacteriseError(f"{where} point {index}: the output did not settle "
                                    f"(%.4g V to %.4g V on the first edge, %.4g V to %.4g V on "
                                    f"the second)" % levels)

        # energy from the supply, less leakage and the charge that the load took on its rise
        length = edge_stop(point, setting.windows)
        energies = []
        for edge in (1, 2):
            energy = (-values[f"charge{edge}"] + values[f"static{edge}"] * length) * vdd
            swing = values[f"end{edge}"] - values[f"start{edge}"]
            if swing > 0:
                energy -= point.load * vdd * swing
            energies.append(energy)

        first, second = ("rise", "fall") if group.positive else ("fall", "rise")
        found.append({
            "slew": point.slew, "load": point.load,
            f"delay_{first}": values["delay1"], f"delay_{second}": values["delay2"],
            f"slew_{first}": values["slew1"], f"slew_{second}": values["slew2"],
            f"energy_{first}": energies[0], f"energy_{second}": energies[1]})
    return found


def capacitance_deck(cell, ports, netlist, corner, pin, others):
    """Charge drawn by one input over a rise and a fall, in every state of the others."""
    node = nodes(ports)
    vdd = corner.vdd
    point = Point(CAPACITANCE_SLEW, CAPACITANCE_LOAD)
    start, high_at, _, stop = times(point)
    lines = header(cell, netlist, corner, f"{cell} {pin} capacitance at {corner.name}")
    for other in others:
        lines.append(f"v{other.lower()} {node[other]} 0 0")
    lines += [f"vin {node[pin]} 0 pulse({pulse(point, vdd)})",
              f"xcell {' '.join(node[port] for port in ports)} {cell}"]
    for output in [port for port in ports if port not in others + [pin, "VDD", "VSS"]]:
        lines.append(f"c{output.lower()} {node[output]} 0 {CAPACITANCE_LOAD:g}")
    lines += ["", ".control"]
    for index, levels in enumerate(product((0, 1), repeat=len(others))):
        for other, level in zip(others, levels):
            lines.append(f"alter v{other.lower()} = {vdd * level:g}")
        lines += [f"tran {step(point):.6g} {stop:.6g}",
                  f"meas tran rise_{index} integ i(vin) from={start / 2:.6g} to={high_at:.6g}",
                  f"meas tran fall_{index} integ i(vin) from={high_at:.6g} to={stop - LEAD / 2:.6g}",
                  f"print rise_{index} fall_{index}",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def leakage_deck(cell, ports, netlist, corner, inputs):
    node = nodes(ports)
    vdd = corner.vdd
    lines = header(cell, netlist, corner, f"{cell} leakage at {corner.name}")
    for pin in inputs:
        lines.append(f"v{pin.lower()} {node[pin]} 0 0")
    lines += [f"xcell {' '.join(node[port] for port in ports)} {cell}", "", ".control"]
    for index, levels in enumerate(product((0, 1), repeat=len(inputs))):
        for pin, level in zip(inputs, levels):
            lines.append(f"alter v{pin.lower()} = {vdd * level:g}")
        lines += ["op", f"let leak_{index} = -i(vvdd)", f"print leak_{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# side states

def slowest(results, edge):
    """The side state with the largest delay of one output edge, by state."""
    if not results:
        raise CharacteriseError("no side state to pick from")
    key = f"delay_{edge}"
    for side, value in results.items():
        if not math.isfinite(value[key]):
            raise CharacteriseError(f"{side_text(side)}: {key} is {value[key]}")
    return max(results, key=lambda side: results[side][key])


def slower(candidate, chosen):
    """Whether a delay beats the chosen one by more than the split margin."""
    return candidate > chosen * (1 + SPLIT_MARGIN) and candidate - chosen > SPLIT_FLOOR


def choose(group, centre, corner_results):
    """The state of each output edge, or None where the group must be split by state.

    centre maps a side state to its figures at the table centre, corner_results to a
    list of its figures at the four table corners.
    """
    chosen = {}
    for edge in ("rise", "fall"):
        best = slowest(centre, edge)
        for position in range(len(CORNERS)):
            at_corner = {side: found[position] for side, found in corner_results.items()}
            for side, value in at_corner.items():
                if side != best and slower(value[f"delay_{edge}"], at_corner[best][f"delay_{edge}"]):
                    return None
        chosen[edge] = best
    return chosen


# runs

def simulate(run, ports, netlist):
    """A run's points, each simulated again until its output settles and its step fits."""
    where = (f"{run.cell} {run.group.input} to {run.group.output} with {side_text(run.side)} "
             f"at {run.corner.name}")
    settings = [first_setting(point) for point in run.points]
    accepted = {}
    waiting = list(range(len(run.points)))
    for rerun in range(RERUNS + 1):
        points = [run.points[index] for index in waiting]
        deck = timing_deck(run.cell, ports, netlist, run.corner, run.group, run.side, points,
                           [settings[index] for index in waiting])
        expect = [f"{name}_{place}" for place in range(len(points)) for name in POINT_FIGURES]
        try:
            figures = ngspice.run(deck, run.folder / f"pass{rerun}", expect)
        except ngspice.NgspiceError as error:
            raise CharacteriseError(f"{where}: {error}") from None
        still = []
        for place, index in enumerate(waiting):
            values = point_values(figures, place, f"{where} pass {rerun}")
            setting = revised(values, run.group, settings[index], run.points[index],
                              run.corner.vdd)
            if setting:
                settings[index] = setting
                still.append(index)
            else:
                accepted.update({f"{name}_{index}": values[name] for name in POINT_FIGURES})
        waiting = still
        if not waiting:
            break
    else:
        raise CharacteriseError(f"{where} point {waiting[0]}: the output did not settle or the step "
                                f"did not fit its slews in {RERUNS + 1} runs")
    run.settings = settings
    run.figures = read_points(accepted, run.group, run.points, run.corner.vdd, where, settings)
    return run


def run_all(runs, ports, netlist, jobs):
    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(lambda run: simulate(run, ports, netlist), runs))


def table_points(slews, loads):
    return [Point(slews[i], loads[j]) for i in POSITIONS for j in POSITIONS]


def cell_corner(name, corner, netlist, folder, jobs, data=None):
    """Every timing group, the input capacitances and the leakage of one cell at one corner."""
    data = data or library.load()
    entry = library.cell(name, data)
    ports = entry["ports"]
    inputs = library.inputs(name, data)
    slews, loads = kit_index(kit_liberty(), KIT_CELL[entry["drive"]])
    grid = table_points(slews, loads)
    decide = [Point(slews[i], loads[j]) for i, j in (CENTRE,) + CORNERS]

    # side-state search where a group allows more than one state
    searches = []
    for number, group in enumerate(groups(name, data)):
        if len(group.states) > 1:
            for state, side in enumerate(group.states):
                searches.append(Run(name, corner, group, side, decide,
                                    folder / f"search{number}_{state}"))
    searched = {}
    for run in run_all(searches, ports, netlist, jobs):
        searched.setdefault(run.group, {})[run.side] = run.figures

    # final groups, each with the state of each edge
    final = []
    for group in groups(name, data):
        if len(group.states) == 1:
            final.append((group, {"rise": group.states[0], "fall": group.states[0]}))
            continue
        found = searched[group]
        chosen = choose(group, {side: values[0] for side, values in found.items()},
                        {side: values[1:] for side, values in found.items()})
        if chosen is None:
            every = [side for other in groups(name, data)
                     if (other.output, other.input) == (group.output, group.input)
                     for side in other.states]
            for side in group.states:
                final.append((Group(group.output, group.input, group.positive, (side,),
                                    when_text((side,), every)), {"rise": side, "fall": side}))
        else:
            final.append((group, chosen))

    runs = []
    for number, (group, chosen) in enumerate(final):
        for side in dict.fromkeys(chosen.values()):
            runs.append(Run(name, corner, group, side, grid, folder / f"table{number}_{len(runs)}"))

    # tables, input capacitances and leakage share the cores
    with ThreadPoolExecutor(jobs) as pool:
        table_runs = [pool.submit(simulate, run, ports, netlist) for run in runs]
        capacitance_runs = {pin: pool.submit(capacitance, name, ports, netlist, corner, pin, inputs, folder)
                            for pin in inputs}
        leakage_run = pool.submit(leakage, name, ports, netlist, corner, inputs, folder)
        by_key = {(run.group, run.side): run for run in (job.result() for job in table_runs)}
        capacitances = {pin: job.result() for pin, job in capacitance_runs.items()}
        leakages = leakage_run.result()

    timing = []
    for group, chosen in final:
        points = []
        for index in range(len(grid)):
            entry_point = {"slew": grid[index].slew, "load": grid[index].load}
            for edge, side in chosen.items():
                figures = by_key[(group, side)].figures[index]
                for kind in ("delay", "slew", "energy"):
                    entry_point[f"{kind}_{edge}"] = figures[f"{kind}_{edge}"]
            points.append(entry_point)
        timing.append({"output": group.output, "input": group.input,
                       "sense": "positive_unate" if group.positive else "negative_unate",
                       "when": group.when,
                       "states": {edge: side_text(side) for edge, side in chosen.items()},
                       "points": points})

    return {"cell": name, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
            "slews": [slews[i] for i in POSITIONS], "loads": [loads[j] for j in POSITIONS],
            "timing": timing, "capacitance": capacitances, "leakage": leakages}


def capacitance(name, ports, netlist, corner, pin, inputs, folder):
    others = [other for other in inputs if other != pin]
    count = 2 ** len(others)
    where = f"{name} {pin} capacitance at {corner.name}"
    try:
        figures = ngspice.run(capacitance_deck(name, ports, netlist, corner, pin, others),
                              folder / f"capacitance_{pin}",
                              [f"{edge}_{index}" for index in range(count) for edge in ("rise", "fall")])
    except ngspice.NgspiceError as error:
        raise CharacteriseError(f"{where}: {error}") from None
    return input_capacitance(figures, count, corner.vdd, where)


def leakage(name, ports, netlist, corner, inputs, folder):
    where = f"{name} leakage at {corner.name}"
    try:
        figures = ngspice.run(leakage_deck(name, ports, netlist, corner, inputs), folder / "leakage",
                              [f"leak_{index}" for index in range(2 ** len(inputs))])
    except ngspice.NgspiceError as error:
        raise CharacteriseError(f"{where}: {error}") from None
    found = {}
    for index, levels in enumerate(product((0, 1), repeat=len(inputs))):
        current = figures[f"leak_{index}"]
        if not math.isfinite(current) or current <= 0:
            raise CharacteriseError(f"{where}: state {index} draws {current} A")
        found[condition(tuple(zip(inputs, levels)))] = current * corner.vdd
    return found


def input_capacitance(figures, count, vdd, where):
    """Rise and fall capacitance (F) as charge over swing, the largest over the side states."""
    found = {}
    for edge in ("rise", "fall"):
        values = []
        for index in range(count):
            charge = figures.get(f"{edge}_{index}")
            if charge is None or not math.isfinite(charge):
                raise CharacteriseError(f"{where}: no {edge} charge in state {index}")
            values.append(abs(charge) / vdd)
        if min(values) <= 0:
            raise CharacteriseError(f"{where}: an input drew no charge")
        found[edge] = max(values)
    return found


def characterise(names, corner_names, jobs, out=OUT, netlists=None):
    found = {corner.name: corner for corner in corners()}
    results = []
    for corner_name in corner_names:
        if corner_name not in found:
            raise CharacteriseError(f"no corner {corner_name} in the specification")
        for name in names:
            netlist = Path(netlists or ROOT / "build" / "extracted") / f"{name}.spice"
            if not netlist.exists():
                raise CharacteriseError(f"{netlist} is missing; run make extract")
            folder = Path(out) / corner_name / name
            result = cell_corner(name, found[corner_name], netlist, folder, jobs)
            path = Path(out) / corner_name / f"{name}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(result, indent=1) + "\n")
            results.append(path)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m chord_carry.characterise")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--corners", nargs="+", default=[corner.name for corner in corners()])
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--out", type=Path, default=OUT)
    options = parser.parse_args(argv)
    try:
        data = library.load()
        names = options.cells or [name for name, entry in data["cell"].items()
                                  if entry["method"] != "none"]
        start = time.perf_counter()
        written = characterise(names, options.corners, options.jobs, options.out)
    except (CharacteriseError, ArcError, library.LibraryError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    print(f"characterisation took {time.perf_counter() - start:.1f} s with {options.jobs} jobs")
    return 0


if __name__ == "__main__":
    sys.exit(main())

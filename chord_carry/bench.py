"""Transition bench: a cell beside its kit composition, driven through every input transition."""

import argparse
import bisect
import fcntl
import json
import math
import os
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

from chord_carry import ROOT, arcs, library, ngspice, sequences, spice
from chord_carry.arcs import Corner
from chord_carry.rules import KIT

CONFIG = "signoff/chord_carry.toml"
EXTRACTED = "build/extracted"
FOLDER = "build/bench"

DRIVER = "sg13g2_inv_1"
SIDES = ("cell", "kit")
EDGE = 10e-12
STEP = 5e-12
RAIL_MARGIN = 0.1

# the 2 ns period holds from this supply up, and a corner below it must give period_ns
LOWEST_VDD = 1.08

WAVES = "waves.txt"
MAIN = "main"
REFERENCE = "reference"

FIGURES = ("transitions", "errors", "glitches", "delay_ps", "skew", "energy_fj", "kit_glitches",
           "kit_delay_ratio", "kit_energy_ratio", "kit_pdp_ratio")


class BenchError(Exception):
    pass


@dataclass
class Setup:
    cell: str
    inputs: list
    outputs: list
    functions: dict
    kit: list
    load: str
    loads: int
    corner: Corner
    header: list
    netlists: dict
    ports: dict = field(default_factory=dict)
    period: float = sequences.PERIOD
    lead: float = sequences.LEAD


@dataclass
class Side:
    errors: int
    delays: dict
    input_times: dict
    energy: float
    duration: float
    # unloaded drivers' charge, which a cell-only run takes from a stored record
    reference: float = field(default=None, kw_only=True)
    glitches: int = field(default=None, kw_only=True)

    def worst(self, output=None):
        chosen = {key: value for key, value in self.delays.items()
                  if output is None or key[1] == output}
        if not chosen:
            raise BenchError(f"no delay was measured{'' if output is None else ' on ' + output}")
        return max(chosen.values())


# corners and period

def corners(path=None):
    try:
        return {corner.name: corner for corner in arcs.corners(path)}
    except arcs.ArcError as error:
        raise BenchError(str(error)) from None


def period_for(corner):
    """A corner may lengthen the vector period, never shorten it."""
    if corner.period is None:
        if corner.vdd < LOWEST_VDD:
            raise BenchError(f"{corner.name} is below {LOWEST_VDD:g} V and gives no period_ns")
        return sequences.PERIOD
    if corner.period < sequences.PERIOD:
        raise BenchError(f"{corner.name} gives a period of {corner.period * 1e9:g} ns, "
                         f"shorter than {sequences.PERIOD * 1e9:g} ns")
    return corner.period


def vectors_for(inputs):
    try:
        if len(inputs) > 3:
            return sequences.cube_walk(len(inputs))
        return sequences.transitions(len(inputs))
    except sequences.SequenceError as error:
        raise BenchError(str(error)) from None


# functions

def evaluate(expression, levels):
    try:
        return arcs.evaluate(expression, levels)
    except arcs.ArcError as error:
        raise BenchError(str(error)) from None


def expected(functions, inputs, vector):
    levels = dict(zip(inputs, vector))
    return {output: evaluate(expression, levels) for output, expression in functions.items()}


# netlists

def subckt_ports(path, name):
    path = Path(path)
    try:
        lines = spice.logical_lines(path.read_text())
    except FileNotFoundError:
        raise BenchError(f"{path} is missing") from None
    except spice.SpiceError as error:
        raise BenchError(f"{path}: {error}") from None
    ports = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            ports = [word for word in words[2:] if "=" not in word]
        elif head == ".ends" and ports is not None:
            return ports
    if ports is None:
        raise BenchError(f"{path} holds no subcircuit {name}")
    raise BenchError(f"{path}: {name} has no .ends")


def kit_cells(entry):
    names = [DRIVER, entry["load"]]
    for line in entry["kit"]:
        names.append(line.split()[0])
    return list(dict.fromkeys(names))


def bench_kit_cells(data=None):
    """Kit cells that the benches of the laid-out cells simulate, for make to extract first."""
    data = data or library.load()
    names = []
    for name, entry in data["cell"].items():
        if entry.get("method", "none") != "none" and entry.get("bench"):
            names += kit_cells(entry)
    return list(dict.fromkeys(names))


def kit_netlists(names, folder=None):
    """Kit cells from build/extracted, extracted by signoff when missing.

    signoff refuses two extractions of one cell at a time, and signoff run starts
    the benches of every corner together, so the check and the extraction hold
    a lock on the folder.
    """
    folder = Path(folder) if folder else ROOT / EXTRACTED
    paths = {name: folder / f"{name}.spice" for name in names}
    if all(path.exists() for path in paths.values()):
        return paths
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / ".kit.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        missing = [name for name, path in paths.items() if not path.exists()]
        if missing:
            extract(missing)
        still = [name for name in missing if not paths[name].exists()]
        if still:
            raise BenchError(f"signoff extract wrote no netlist for {', '.join(still)}")
    return paths


def extract(names):
    try:
        done = subprocess.run(["signoff", "extract", CONFIG, *names], cwd=ROOT,
                              env={**os.environ, "PDK": KIT}, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("signoff is not on PATH") from None
    if done.returncode:
        tail = " | ".join((done.stdout + done.stderr).strip().splitlines()[-5:])
        raise BenchError(f"signoff extract {' '.join(names)} exited with {done.returncode}: {tail}")


def setup(name, corner, header, netlist, data=None, netlists=None, period=None):
    """Everything a run needs. netlists can give subcircuits that build/extracted lacks."""
    data = data or library.load()
    entry = library.cell(name, data)
    for key in ("kit", "load"):
        if not entry.get(key):
            raise BenchError(f"{name} has no {key} in the library")
    loads = entry.get("loads", 1)
    if isinstance(loads, bool) or not isinstance(loads, int) or loads < 1:
        raise BenchError(f"{name}: loads must be a positive count, not {loads!r}")

    if not Path(netlist).exists():
        raise BenchError(f"{netlist} is missing (signoff extract {CONFIG} {name} writes it)")
    given = {**(netlists or {}), name: Path(netlist)}
    wanted = [cell for cell in kit_cells(entry) if cell not in given]
    paths = {**kit_netlists(wanted), **given} if wanted else given
    result = Setup(name, library.inputs(name, data), library.outputs(name, data),
                   dict(entry["functions"]), list(entry["kit"]), entry["load"], loads, corner,
                   header, paths, period=period if period is not None else period_for(corner))
    result.ports = {cell: subckt_ports(path, cell) for cell, path in paths.items()}
    if sorted(result.ports[name]) != sorted(entry["ports"]):
        raise BenchError(f"{netlist}: {name} has ports {' '.join(result.ports[name])}, "
                         f"the library {' '.join(entry['ports'])}")
    return result


def hand_header(corner):
    return [f".lib cornerMOSlv.lib mos_{corner.process}", f".temp {corner.temp:g}"]


# deck

def net(side, port):
    return f"{side[0]}_{port.lower()}"


def supply(side, part=""):
    return f"vdd_{side}{part}"


def instance(name, cell, pins, ports):
    if set(pins) != set(ports[cell]):
        raise BenchError(f"{name}: {cell} has pins {' '.join(ports[cell])}, "
                         f"the bench gives {' '.join(pins)}")
    return f"{name} {' '.join(pins[port] for port in ports[cell])} {cell}"


def kit_instances(setup, nets=None, inner="k_n_", name="xkit", rail=None):
    """The kit composition on nets (port to net), its inner nets prefixed by inner."""
    if nets is None:
        nets = {port: net("kit", port) for port in setup.inputs + setup.outputs}
    lines = []
    for index, text in enumerate(setup.kit):
        cell, *connections = text.split()
        pins = {}
        for connection in connections:
            pin, _, target = connection.partition("=")
            if not pin or not target:
                raise BenchError(f"{setup.cell}: garbled kit line {text!r}")
            pins[pin] = nets[target] if target in nets else f"{inner}{target.lower()}"
        if cell not in setup.ports:
            raise BenchError(f"{setup.cell}: no netlist for kit cell {cell}")
        for port, target in (("VDD", rail or supply("kit")), ("VSS", "0")):
            if port in setup.ports[cell]:
                pins[port] = target
        lines.append(instance(f"{name}{index}", cell, pins, setup.ports))
    return lines


def load_pins(setup):
    """Output and input of the load cell, the output first as in every kit cell."""
    signals = [port for port in setup.ports[setup.load] if port not in ("VDD", "VSS")]
    if len(signals) != 2:
        raise BenchError(f"the load {setup.load} is not a cell of one input and one output")
    return signals


def pwl(times, levels, vdd, edge=EDGE):
    points = [(0.0, levels[0] * vdd)]
    for start, before, after in zip(times[1:], levels, levels[1:]):
        if before != after:
            points += [(start, before * vdd), (start + edge, after * vdd)]
    words = [f"{time:.9g} {level:g}" for time, level in points]
    lines = [" ".join(words[index:index + 4]) for index in range(0, len(words), 4)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def deck(setup, vectors, reference=False, sides=SIDES):
    """Both circuits with their drivers and loads; the reference run keeps the drivers alone."""
    vdd = setup.corner.vdd
    times = sequences.starts(vectors, setup.period, setup.lead)
    stop = sequences.length(vectors, setup.period, setup.lead)
    kind = "driver reference" if reference else "transitions"
    lines = [f"{setup.cell} {kind} at {setup.corner.name}", *setup.header]
    lines += [f".include {Path(path).resolve()}" for path in dict.fromkeys(setup.netlists.values())]

    lines += ["", "* supplies"]
    for side in sides:
        lines += [f"v{side} {supply(side)} 0 {vdd:g}",
                  f"v{side}_drive {supply(side, '_drive')} 0 {vdd:g}"]
    lines += [f"vfirst {supply('first')} 0 {vdd:g}", f"vload {supply('load')} 0 {vdd:g}"]

    lines += ["", "* ideal sources"]
    for position, pin in enumerate(setup.inputs):
        levels = [vector[position] for vector in vectors]
        lines.append(f"vsource_{pin.lower()} s_{pin.lower()} 0 {pwl(times, levels, vdd)}")

    for side in sides:
        lines += ["", f"* {side} drivers"]
        for pin in setup.inputs:
            middle = f"{net(side, pin)}_n"
            lines += [
                instance(f"x{net(side, pin)}_first", DRIVER,
                         {"A": f"s_{pin.lower()}", "Y": middle, "VDD": supply("first"), "VSS": "0"},
                         setup.ports),
                instance(f"x{net(side, pin)}_last", DRIVER,
                         {"A": middle, "Y": net(side, pin), "VDD": supply(side, "_drive"),
                          "VSS": "0"}, setup.ports)]
    if not reference:
        pins = {port: net("cell", port) for port in setup.inputs + setup.outputs}
        lines += ["", "* cell and kit composition" if "kit" in sides else "* cell",
                  instance("xcell", setup.cell, {**pins, "VDD": supply("cell"), "VSS": "0"},
                           setup.ports)]
        if "kit" in sides:
            lines += kit_instances(setup)

        # the load's output is left open, because buf_1 has two stages and a load there
        # would not reach its input
        load_out, load_in = load_pins(setup)
        lines += ["", "* loads"]
        for side in sides:
            for output in setup.outputs:
                for index in range(setup.loads):
                    lines.append(instance(
                        f"x{net(side, output)}_load{index}", setup.load,
                        {load_in: net(side, output), load_out: f"{net(side, output)}_open{index}",
                         "VDD": supply("load"), "VSS": "0"}, setup.ports))

    if reference:
        drawn = [f"{side}_drive" for side in sides]
    else:
        drawn = [name for side in sides for name in (side, f"{side}_drive")]
    lines += control(drawn, times[1], stop, None if reference else traces(setup, sides))
    return "\n".join(lines)


def control(drawn, start, stop, traces=None):
    """The transient, the charge of each supply named in drawn, and the waveforms of traces."""
    lines = ["", ".control", "set numdgt=12", f"tran {STEP:.9g} {stop:.9g}"]
    for name in drawn:
        lines += [f"meas tran q_{name} integ i(v{name}) from={start:.9g} to={stop:.9g}",
                  f"print q_{name}"]
    if traces:
        lines += ["set wr_singlescale", "set wr_vecnames",
                  f"wrdata {WAVES} " + " ".join(f"v({trace})" for trace in traces)]
    return lines + [".endc", ".end", ""]


def traces(setup, sides=SIDES):
    return [net(side, port) for side in sides for port in setup.inputs + setup.outputs]


# waveforms

def read_waves(path, names):
    """Columns of a wrdata file with one time scale, checked line by line."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BenchError(f"{path} is missing") from None
    rows = text.splitlines()
    wanted = ["time"] + [f"v({name})" for name in names]
    if not rows or rows[0].split() != wanted:
        raise BenchError(f"{path}: the header is not {' '.join(wanted)}")
    columns = [[] for _ in wanted]
    for number, row in enumerate(rows[1:], start=2):
        words = row.split()
        if len(words) != len(wanted):
            raise BenchError(f"{path}:{number}: {len(words)} values, not {len(wanted)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}:{number}: garbled line: {row.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: a value is not finite")
        if columns[0] and values[0] < columns[0][-1]:
            raise BenchError(f"{path}:{number}: time runs backwards")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise BenchError(f"{path} holds no waveform")
    return {"time": columns[0], **{name: column for name, column in zip(names, columns[1:])}}


def crossings(times, values, level, start, end):
    """Crossings of level within [start, end] as (time, +1 rising or -1 falling)."""
    first = max(bisect.bisect_left(times, start) - 1, 0)
    last = min(bisect.bisect_right(times, end) + 1, len(times))
    found = []
    for index in range(first + 1, last):
        before, after = values[index - 1], values[index]
        if (before < level) == (after < level):
            continue
        moment = times[index - 1] + (level - before) * (times[index] - times[index - 1]) / (after - before)
        if start <= moment <= end:
            found.append((moment, 1 if after > before else -1))
    return found


def value_at(times, values, moment):
    if not times[0] <= moment <= times[-1]:
        raise BenchError(f"no waveform at {moment:.6g} s")
    index = bisect.bisect_left(times, moment)
    if times[index] == moment or index == 0:
        return values[index]
    share = (moment - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def off_rail(value, level, vdd):
    """An output further than 10 % of the supply from the rail that its function gives."""
    return abs(value - level * vdd) > RAIL_MARGIN * vdd


def judge(waves, side, setup, vectors):
    """Vectors in error, delay of every output that switches, and the input crossings."""
    times = waves["time"]
    vdd = setup.corner.vdd
    half = vdd / 2
    starts = sequences.starts(vectors, setup.period, setup.lead)
    stop = sequences.length(vectors, setup.period, setup.lead)
    if times[-1] < stop * (1 - 1e-9):
        raise BenchError(f"the waveforms end at {times[-1]:.6g} s, before {stop:.6g} s")
    ends = starts[1:] + [min(stop, times[-1])]
    levels = [expected(setup.functions, setup.inputs, vector) for vector in vectors]

    errors, delays, input_times = 0, {}, {}
    for index, vector in enumerate(vectors):
        wrong = any(off_rail(value_at(times, waves[net(side, output)], ends[index]),
                         levels[index][output], vdd) for output in setup.outputs)
        if index:
            moved = {}
            for position, pin in enumerate(setup.inputs):
                if vector[position] == vectors[index - 1][position]:
                    continue
                found = crossings(times, waves[net(side, pin)], half, starts[index], ends[index])
                direction = 1 if vector[position] else -1
                if not found or found[-1][1] != direction:
                    raise BenchError(f"{side} input {pin} did not follow its source in "
                                     f"transition {index}")
                moved[pin] = found[-1][0]
            input_times[index] = moved

            # several inputs may switch at once, so delays start at the latest of them
            reference = max(moved.values())
            for output in setup.outputs:
                if levels[index][output] == levels[index - 1][output]:
                    continue
                found = crossings(times, waves[net(side, output)], half, starts[index], ends[index])
                direction = 1 if levels[index][output] else -1
                # a glitch can cross first, so the last crossing is the one that settles
                if not found or found[-1][1] != direction:
                    wrong = True
                    continue
                delays[index, output] = found[-1][0] - reference
        errors += wrong
    return errors, delays, input_times


def pulses(times, values, level, vdd, start, end):
    """Pulses within [start, end] that cross half the supply away from level and back."""
    found = crossings(times, values, vdd / 2, start, end)
    away = -1 if level else 1
    return sum(1 for first, second in zip(found, found[1:])
               if first[1] == away and second[1] == -away)


def count_glitches(waves, levels, setup, vectors):
    """Pulses on the traces of levels (net to its level in each vector), counted in every
    transition that leaves the trace's level alone."""
    times = waves["time"]
    starts = sequences.starts(vectors, setup.period, setup.lead)
    stop = sequences.length(vectors, setup.period, setup.lead)
    if times[-1] < stop * (1 - 1e-9):
        raise BenchError(f"the waveforms end at {times[-1]:.6g} s, before {stop:.6g} s")
    ends = starts[1:] + [stop]
    count = 0
    for name, wanted in levels.items():
        values = waves.get(name)
        if values is None or len(values) != len(times):
            raise BenchError(f"no full waveform of {name} to count glitches on")
        for index in range(1, len(vectors)):
            if wanted[index] == wanted[index - 1]:
                count += pulses(times, values, wanted[index], setup.corner.vdd, starts[index],
                                ends[index])
    return count


def glitches(waves, side, setup, vectors):
    """Output pulses past half the supply in transitions whose settled output is unchanged."""
    levels = [expected(setup.functions, setup.inputs, vector) for vector in vectors]
    return count_glitches(waves, {net(side, output): [level[output] for level in levels]
                                  for output in setup.outputs}, setup, vectors)


# figures

def energy(charges, reference, side, vdd):
    """Energy (J) drawn by a side, its drivers counted less the unloaded drivers."""
    def drawn(charge):
        return -charge * vdd
    return (drawn(charges[f"q_{side}"]) + drawn(charges[f"q_{side}_drive"])
            - drawn(reference[f"q_{side}_drive"]))


def skew(worst):
    """(tmax - tmin) / tmax over the outputs' worst delays."""
    if len(worst) < 2:
        raise BenchError("skew needs two outputs")
    largest, smallest = max(worst.values()), min(worst.values())
    if smallest <= 0:
        raise BenchError(f"a worst delay of {smallest:.6g} s is not positive")
    return (largest - smallest) / largest


def pdp(total_energy, duration, delay):
    """Average power over the sequence times the worst delay."""
    if duration <= 0:
        raise BenchError("the sequence has no duration")
    return total_energy / duration * delay


def glitch_count(side, name):
    if side.glitches is None:
        raise BenchError(f"the {name} has no glitch count")
    return side.glitches


def ratios(cell, kit, count):
    """Cell over kit composition, with energies per transition of count transitions."""
    for name, side in (("cell", cell), ("kit", kit)):
        if side.energy <= 0:
            raise BenchError(f"the {name} energy {side.energy:.6g} J is not positive")
    cell_delay, kit_delay = cell.worst(), kit.worst()
    if kit_delay <= 0:
        raise BenchError(f"the kit delay {kit_delay:.6g} s is not positive")
    return {
        "kit_delay_ratio": cell_delay / kit_delay,
        "kit_energy_ratio": cell.energy / kit.energy,
        "kit_pdp_ratio": pdp(cell.energy * count, cell.duration, cell_delay)
        / pdp(kit.energy * count, kit.duration, kit_delay),
    }


def simulate(setup, folder, stored=None):
    """A Side for the cell and one for its kit composition, from both runs.

    With stored (from stored_kit) only the cell is simulated, and the kit composition
    and the unloaded drivers come from an earlier run at the same corner.
    """
    folder = Path(folder)
    vectors = vectors_for(setup.inputs)
    count = len(vectors) - 1
    duration = count * setup.period
    sides = SIDES if stored is None else ("cell",)
    names = [f"q_{side}" for side in sides] + [f"q_{side}_drive" for side in sides]
    charges = ngspice.run(deck(setup, vectors, sides=sides), folder / MAIN, names)
    if stored is None:
        reference = ngspice.run(deck(setup, vectors, reference=True), folder / REFERENCE,
                                [f"q_{side}_drive" for side in SIDES])
    else:
        reference = {"q_cell_drive": stored["cell_reference"]}
    waves = read_waves(folder / MAIN / WAVES, traces(setup, sides))
    found = {}
    for side in sides:
        errors, delays, input_times = judge(waves, side, setup, vectors)
        found[side] = Side(errors, delays, input_times,
                           energy(charges, reference, side, setup.corner.vdd) / count, duration,
                           reference=reference[f"q_{side}_drive"],
                           glitches=glitches(waves, side, setup, vectors))
    if stored is not None:
        found["kit"] = stored["kit"]
    return found


def figures(setup, found, result=None):
    """Figures in printing order, filled into result until one cannot be had."""
    result = {} if result is None else result
    cell, kit = found["cell"], found["kit"]
    count = len(vectors_for(setup.inputs)) - 1
    result["transitions"] = count
    result["errors"] = cell.errors
    result["glitches"] = glitch_count(cell, "cell")
    result["delay_ps"] = cell.worst() * 1e12
    if len(setup.outputs) == 2:
        result["skew"] = skew({output: cell.worst(output) for output in setup.outputs})
    result["energy_fj"] = cell.energy * 1e15
    result["kit_glitches"] = glitch_count(kit, "kit composition")
    if kit.errors:
        raise BenchError(f"the kit composition of {setup.cell} errs in {kit.errors} vectors, "
                         f"so no ratio to it means anything")
    result.update(ratios(cell, kit, count))
    return result


def show(result, names=FIGURES):
    for name in names:
        if name in result:
            value = result[name]
            print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


def record(setup, found, path, kit_from=None):
    def side_record(side):
        return {"errors": side.errors, "glitches": side.glitches, "energy_fj": side.energy * 1e15,
                "reference_charge": side.reference,
                "worst_ps": {output: side.worst(output) * 1e12 for output in setup.outputs
                             if any(key[1] == output for key in side.delays)},
                "delays_ps": [{"transition": index, "output": output, "ps": value * 1e12}
                              for (index, output), value in sorted(side.delays.items())]}
    data = {"name": setup.cell, "corner": setup.corner.__dict__, "period_ns": setup.period * 1e9,
            **{side: side_record(found[side]) for side in SIDES}}
    if kit_from is not None:
        data["kit_from"] = str(kit_from)
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def stored_kit(path, setup):
    """The kit side and the cell drivers' unloaded charge from an earlier run's record."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise BenchError(f"stored result {path} is missing") from None
    except json.JSONDecodeError as error:
        raise BenchError(f"stored result {path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise BenchError(f"stored result {path} holds no record")
    if data.get("kit_from") is not None:
        raise BenchError(f"{path} took its kit composition from {data['kit_from']}, "
                         f"so it holds no simulated one")
    for key, wanted in (("name", setup.cell), ("corner", setup.corner.__dict__)):
        if data.get(key) != wanted:
            raise BenchError(f"{path} is a record of {key} {data.get(key)!r}, not {wanted!r}")
    if data.get("period_ns") != setup.period * 1e9:
        raise BenchError(f"{path} has a period of {data.get('period_ns')} ns, "
                         f"not {setup.period * 1e9:g} ns")
    count = len(vectors_for(setup.inputs)) - 1
    try:
        kit, cell = data["kit"], data["cell"]
        delays = {(int(entry["transition"]), str(entry["output"])): float(entry["ps"]) * 1e-12
                  for entry in kit["delays_ps"]}
        side = Side(int(kit["errors"]), delays, {}, float(kit["energy_fj"]) * 1e-15,
                    count * setup.period, reference=float(kit["reference_charge"]),
                    glitches=kit["glitches"])
        cell_reference = float(cell["reference_charge"])
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"stored result {path} is garbled: {error!r}") from None
    if isinstance(side.glitches, bool) or not isinstance(side.glitches, int) or side.glitches < 0:
        raise BenchError(f"stored result {path} has a glitch count of {side.glitches!r}")
    for index, output in delays:
        if not 0 < index <= count or output not in setup.outputs:
            raise BenchError(f"stored result {path} has a delay of {output} in transition {index}")
    if not all(math.isfinite(value) for value in (side.energy, side.reference, cell_reference)):
        raise BenchError(f"stored result {path} holds a value that is not finite")
    return {"kit": side, "cell_reference": cell_reference}


# command

def arguments(argv, prog="bench", folder=FOLDER):
    parser = argparse.ArgumentParser(prog=f"python -m chord_carry.{prog}")
    parser.add_argument("cell")
    parser.add_argument("--corner", help="a corner of the limits file (by hand)")
    parser.add_argument("--netlist", help="default build/extracted/CELL.spice")
    parser.add_argument("--folder", help=f"default {folder}/CELL/CORNER")
    parser.add_argument("--period", type=float, help="vector period in ns")
    parser.add_argument("--kit", help="details.json of an earlier full run at this corner: its kit "
                                      "composition is reused and only the cell is simulated")
    return parser.parse_args(argv)


def from_environment():
    """The corner, header, netlist and folder that signoff gives a command bench."""
    try:
        period = os.environ.get("SIGNOFF_PERIOD_NS")
        corner = Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"],
                        float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                        float(period) / 1e9 if period else None)
        return (corner, [f".include {os.environ['SIGNOFF_HEADER']}"],
                Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as error:
        raise BenchError(f"signoff did not set {error.args[0]}") from None
    except ValueError as error:
        raise BenchError(f"a SIGNOFF_ setting is not a number: {error}") from None


def command(argv, prog, folder, setup, simulate, figures, names, stored=None):
    """Run a bench from the command line or under signoff, and print its figures."""
    options = arguments(argv, prog, folder)
    result = {}
    try:
        if options.kit is not None and stored is None:
            raise BenchError(f"the {prog} bench cannot reuse a stored kit composition")
        if "SIGNOFF_CORNER" in os.environ:
            corner, header, netlist, run_folder = from_environment()
        else:
            known = corners()
            name = options.corner or next(iter(known))
            if name not in known:
                raise BenchError(f"no corner {name}; the limits give {', '.join(known)}")
            corner = known[name]
            header = hand_header(corner)
            netlist = ROOT / EXTRACTED / f"{options.cell}.spice"
            run_folder = ROOT / folder / options.cell / corner.name
        netlist = Path(options.netlist) if options.netlist else netlist
        run_folder = Path(options.folder) if options.folder else run_folder
        if options.period is not None:
            corner = replace(corner, period=options.period / 1e9)

        chosen = setup(options.cell, corner, header, netlist)
        if options.kit is None:
            found = simulate(chosen, run_folder)
        else:
            found = simulate(chosen, run_folder, stored=stored(options.kit, chosen))
        record(chosen, found, run_folder / "details.json", kit_from=options.kit)
        figures(chosen, found, result)
    except (BenchError, ngspice.NgspiceError, library.LibraryError) as error:
        show(result, names)
        print(f"{prog} {options.cell}: {error}", file=sys.stderr)
        return 1
    show(result, names)
    return 0


def main(argv=None):
    return command(argv, "bench", FOLDER, setup, simulate, figures, FIGURES, stored_kit)


if __name__ == "__main__":
    sys.exit(main())

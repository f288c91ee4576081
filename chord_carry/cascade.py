"""Cascade bench: four adders in a ripple beside the same ripple of their kit composition."""

import sys
from dataclasses import dataclass
from pathlib import Path

from chord_carry import bench, ngspice, sequences
from chord_carry.bench import BenchError, instance, supply

FOLDER = "build/cascade"

STAGES = 4
CARRY_IN = "CI"
CARRY_OUT = "CO"

FIGURES = ("transitions", "errors", "glitches", "delay_ps", "energy_fj", "power_first_uw",
           "pdp_first_fj", "kit_glitches", "kit_delay_ratio", "kit_energy_ratio", "kit_pdp_ratio")

# adders 2 to 4 propagate, so the first adder's carry ripples through all four
HOLD = {"A": 1, "B": 0}

# adder 1 has a supply of its own, so that its power can be told from the others'
FIRST = "_adder1"


@dataclass
class Side(bench.Side):
    first: float = None


# set-up

def setup(name, corner, header, netlist, data=None, netlists=None, period=None):
    """The transitions bench's set-up, for a cell that is an adder."""
    chosen = bench.setup(name, corner, header, netlist, data=data, netlists=netlists,
                         period=period)
    check(chosen)
    return chosen


def check(setup):
    """An adder's ports, and a carry that follows CI while A and B are held."""
    if CARRY_OUT not in setup.outputs or set(setup.inputs) != {CARRY_IN, *HOLD}:
        raise BenchError(f"{setup.cell} has inputs {' '.join(setup.inputs)} and outputs "
                         f"{' '.join(setup.outputs)}, not the {' '.join([*HOLD, CARRY_IN])} "
                         f"and {CARRY_OUT} of an adder")
    for carry in (0, 1):
        levels = {**HOLD, CARRY_IN: carry}
        found = bench.expected(setup.functions, setup.inputs,
                               [levels[pin] for pin in setup.inputs])
        if found[CARRY_OUT] != carry:
            raise BenchError(f"{setup.cell}: {CARRY_OUT} does not follow {CARRY_IN} with "
                             + " and ".join(f"{pin} = {level}" for pin, level in HOLD.items()))


def ripple(setup, vector):
    """Levels of every adder's outputs, adder 1 at vector and the others propagating."""
    found = []
    for stage in range(1, STAGES + 1):
        if stage == 1:
            levels = dict(zip(setup.inputs, vector))
        else:
            levels = {**HOLD, CARRY_IN: found[-1][CARRY_OUT]}
        found.append(bench.expected(setup.functions, setup.inputs,
                                    [levels[pin] for pin in setup.inputs]))
    return found


# deck

def node(side, stage, port):
    return f"{side[0]}{stage}_{port.lower()}"


def primary(setup):
    """Inputs driven from sources as (stage, pin): all of adder 1, and the held ones after it."""
    pins = [(1, pin) for pin in setup.inputs]
    for stage in range(2, STAGES + 1):
        pins += [(stage, pin) for pin in setup.inputs if pin != CARRY_IN]
    return pins


def stage_nets(setup, side, stage):
    nets = {port: node(side, stage, port) for port in setup.inputs + setup.outputs}
    if stage > 1:
        nets[CARRY_IN] = node(side, stage - 1, CARRY_OUT)
    return nets


def loaded(setup):
    """Outputs that carry loads as (stage, port): every sum and the last carry."""
    found = [(stage, port) for stage in range(1, STAGES + 1) for port in setup.outputs
             if port != CARRY_OUT]
    return found + [(STAGES, CARRY_OUT)]


def source_levels(setup, vectors, stage, pin):
    if stage == 1:
        position = setup.inputs.index(pin)
        return [vector[position] for vector in vectors]
    return [HOLD[pin]] * len(vectors)


def deck(setup, vectors, reference=False):
    """Both cascades with their drivers and loads; the reference run keeps the drivers alone."""
    vdd = setup.corner.vdd
    times = sequences.starts(vectors, setup.period, setup.lead)
    stop = sequences.length(vectors, setup.period, setup.lead)
    kind = "driver reference" if reference else "cascade"
    lines = [f"{setup.cell} {kind} at {setup.corner.name}", *setup.header]
    lines += [f".include {Path(path).resolve()}" for path in dict.fromkeys(setup.netlists.values())]

    lines += ["", "* supplies"]
    for side in bench.SIDES:
        lines += [f"v{side} {supply(side)} 0 {vdd:g}",
                  f"v{side}{FIRST} {supply(side, FIRST)} 0 {vdd:g}",
                  f"v{side}_drive {supply(side, '_drive')} 0 {vdd:g}"]
    lines += [f"vfirst {supply('first')} 0 {vdd:g}", f"vload {supply('load')} 0 {vdd:g}"]

    lines += ["", "* ideal sources"]
    for stage, pin in primary(setup):
        source = f"s{stage}_{pin.lower()}"
        levels = source_levels(setup, vectors, stage, pin)
        lines.append(f"v{source} {source} 0 {bench.pwl(times, levels, vdd)}")

    for side in bench.SIDES:
        lines += drivers(setup, side, primary(setup))

    if not reference:
        lines += ["", "* cell cascade"]
        for stage in range(1, STAGES + 1):
            lines.append(instance(f"xcell{stage}", setup.cell,
                                  {**stage_nets(setup, "cell", stage),
                                   "VDD": supply("cell", FIRST if stage == 1 else ""),
                                   "VSS": "0"}, setup.ports))
        lines += ["", "* kit cascade"]
        for stage in range(1, STAGES + 1):
            lines += bench.kit_instances(setup, stage_nets(setup, "kit", stage),
                                         inner=f"k{stage}_n_", name=f"xkit{stage}_",
                                         rail=supply("kit", FIRST if stage == 1 else ""))

        # the load's output is left open, because buf_1 has two stages and a load there
        # would not reach its input
        load_out, load_in = bench.load_pins(setup)
        lines += ["", "* loads"]
        for side in bench.SIDES:
            for stage, port in loaded(setup):
                target = node(side, stage, port)
                for index in range(setup.loads):
                    lines.append(instance(
                        f"x{target}_load{index}", setup.load,
                        {load_in: target, load_out: f"{target}_open{index}",
                         "VDD": supply("load"), "VSS": "0"}, setup.ports))

    if reference:
        drawn = [f"{side}_drive" for side in bench.SIDES]
    else:
        drawn = [name for side in bench.SIDES for name in (side, f"{side}{FIRST}", f"{side}_drive")]
    lines += bench.control(drawn, times[1], stop, None if reference else traces(setup))
    return "\n".join(lines)


def drivers(setup, side, pins):
    """An inverter pair from each source s<adder>_<pin> to the adder's pin, the second on the
    side's driver supply."""
    lines = ["", f"* {side} drivers"]
    for adder, pin in pins:
        target = node(side, adder, pin)
        middle = f"{target}_n"
        lines += [
            instance(f"x{target}_first", bench.DRIVER,
                     {"A": f"s{adder}_{pin.lower()}", "Y": middle, "VDD": supply("first"),
                      "VSS": "0"}, setup.ports),
            instance(f"x{target}_last", bench.DRIVER,
                     {"A": middle, "Y": target, "VDD": supply(side, "_drive"), "VSS": "0"},
                     setup.ports)]
    return lines


def traces(setup):
    names = []
    for side in bench.SIDES:
        names += [node(side, stage, pin) for stage, pin in primary(setup)]
        names += [node(side, stage, port) for stage in range(1, STAGES + 1)
                  for port in setup.outputs]
    return names


# waveforms

def judge(waves, side, setup, vectors):
    """Vectors in error, the ripple delay of every transition that reaches the last adder,
    and the crossings of adder 1's inputs."""
    times = waves["time"]
    vdd = setup.corner.vdd
    half = vdd / 2
    starts = sequences.starts(vectors, setup.period, setup.lead)
    stop = sequences.length(vectors, setup.period, setup.lead)
    if times[-1] < stop * (1 - 1e-9):
        raise BenchError(f"the waveforms end at {times[-1]:.6g} s, before {stop:.6g} s")
    ends = starts[1:] + [min(stop, times[-1])]
    levels = [ripple(setup, vector) for vector in vectors]

    # a held input off its rail means the deck is wrong, not the cell
    for stage, pin in primary(setup):
        if stage == 1:
            continue
        trace = waves[node(side, stage, pin)]
        for index, end in enumerate(ends):
            if bench.off_rail(bench.value_at(times, trace, end), HOLD[pin], vdd):
                raise BenchError(f"{side} input {pin} of adder {stage} is not held at "
                                 f"{HOLD[pin]} in vector {index}")

    errors, delays, input_times = 0, {}, {}
    for index, vector in enumerate(vectors):
        wrong = any(
            bench.off_rail(bench.value_at(times, waves[node(side, stage, output)], ends[index]),
                           levels[index][stage - 1][output], vdd)
            for stage in range(1, STAGES + 1) for output in setup.outputs)
        if index:
            moved = {}
            for position, pin in enumerate(setup.inputs):
                if vector[position] == vectors[index - 1][position]:
                    continue
                found = bench.crossings(times, waves[node(side, 1, pin)], half, starts[index],
                                        ends[index])
                direction = 1 if vector[position] else -1
                if not found or found[-1][1] != direction:
                    raise BenchError(f"{side} input {pin} did not follow its source in "
                                     f"transition {index}")
                moved[pin] = found[-1][0]
            input_times[index] = moved

            # the delay runs from the latest switching input of adder 1 to whichever output
            # of the last adder settles last, so an output of it that misses gives no delay
            settled, missed = [], False
            for output in setup.outputs:
                before, after = levels[index - 1][-1][output], levels[index][-1][output]
                if before == after:
                    continue
                found = bench.crossings(times, waves[node(side, STAGES, output)], half,
                                        starts[index], ends[index])
                if not found or found[-1][1] != (1 if after else -1):
                    missed = True
                    continue
                settled.append((found[-1][0], output))
            wrong = wrong or missed
            if settled and not missed:
                moment, output = max(settled)
                delays[index, output] = moment - max(moved.values())
        errors += wrong
    return errors, delays, input_times


def glitches(waves, side, setup, vectors):
    """Pulses past half the supply on every adder's outputs, in the transitions that leave the
    output's settled level alone."""
    levels = [ripple(setup, vector) for vector in vectors]
    traces = {node(side, stage, output): [found[stage - 1][output] for found in levels]
              for stage in range(1, STAGES + 1) for output in setup.outputs}
    return bench.count_glitches(waves, traces, setup, vectors)


def read_waves(folder, setup):
    return bench.read_waves(Path(folder) / bench.MAIN / bench.WAVES, traces(setup))


# figures

def simulate(setup, folder, vectors=None):
    """A Side for the cell cascade and one for the kit cascade, from both runs."""
    folder = Path(folder)
    vectors = vectors or bench.vectors_for(setup.inputs)
    count = len(vectors) - 1
    duration = count * setup.period
    names = [f"q_{side}{part}" for side in bench.SIDES for part in ("", FIRST, "_drive")]
    charges = ngspice.run(deck(setup, vectors), folder / bench.MAIN, names)
    reference = ngspice.run(deck(setup, vectors, reference=True), folder / bench.REFERENCE,
                            [f"q_{side}_drive" for side in bench.SIDES])
    waves = read_waves(folder, setup)
    found = {}
    for side in bench.SIDES:
        errors, delays, input_times = judge(waves, side, setup, vectors)
        first = first_energy(charges, reference, side, setup.corner.vdd)
        others = -charges[f"q_{side}"] * setup.corner.vdd
        found[side] = Side(errors, delays, input_times, (first + others) / count, duration,
                           first / count, glitches=glitches(waves, side, setup, vectors))
    return found


def first_energy(charges, reference, side, vdd):
    """Energy (J) of adder 1 alone: its own supply and what the drivers draw less the unloaded
    drivers, as the transitions bench counts a cell's energy."""
    return (-charges[f"q_{side}{FIRST}"] * vdd - charges[f"q_{side}_drive"] * vdd
            + reference[f"q_{side}_drive"] * vdd)


def figures(setup, found, result=None):
    """Figures in printing order, filled into result until one cannot be had."""
    result = {} if result is None else result
    cell, kit = found["cell"], found["kit"]
    count = len(cell.input_times)
    result["transitions"] = count
    result["errors"] = cell.errors
    result["glitches"] = bench.glitch_count(cell, "cell cascade")
    result["delay_ps"] = cell.worst() * 1e12
    result["energy_fj"] = cell.energy * 1e15
    if cell.first is None or cell.first <= 0:
        raise BenchError(f"the first adder's energy {cell.first} J is not positive")
    power = cell.first * count / cell.duration
    result["power_first_uw"] = power * 1e6
    result["pdp_first_fj"] = power * cell.worst() * 1e15
    result["kit_glitches"] = bench.glitch_count(kit, "kit cascade")
    if kit.errors:
        raise BenchError(f"the kit cascade of {setup.cell} errs in {kit.errors} vectors, "
                         f"so no ratio to it means anything")
    result.update(bench.ratios(cell, kit, count))
    return result


# command

def main(argv=None):
    return bench.command(argv, "cascade", FOLDER, setup, simulate, figures, FIGURES)


if __name__ == "__main__":
    sys.exit(main())

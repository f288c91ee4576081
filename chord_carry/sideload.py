"""Arcs of one output against its Liberty tables with a load on the cell's other output."""

import argparse
import os
import sys
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from chord_carry import ROOT, bench, block, library, multiplier
from chord_carry.arcs import ArcError, corners
from chord_carry.pathsim import (PathError, liberty_cells, liberty_units, pin_capacitance,
                                 read_liberty, timing_groups)
from chord_carry.settled import Edge, SettledError, liberty_entry, output_rises, side_states, simulate

# (input transition, load on the output) in s and F: the fastest table corner and the centre
POINTS = ((0.0186e-9, 1e-15), (0.3294e-9, 0.0648e-12))
ALLOWANCE = 0.05
FLOOR = 2e-12
STEP = 1e-12

# an output that waits for the other output's load settles within about this times the
# sum of both loads
SETTLE_OHMS = 40e3

FOLDER = ROOT / "build" / "sideload"


class SideLoadError(Exception):
    pass


def own_liberty(corner):
    return ROOT / "lib" / f"chord_carry_{corner}.lib"


def load_limits(path, cell, pin):
    """min_capacitance and max_capacitance of an output pin (F)."""
    try:
        liberty = read_liberty(path)
        unit = liberty_units(liberty)[1]
    except PathError as error:
        raise SideLoadError(str(error)) from None
    cells = liberty_cells([liberty])
    if cell not in cells:
        raise SideLoadError(f"{path} has no cell {cell}")
    for group in cells[cell].children("pin"):
        if group.args[:1] == [pin]:
            try:
                return (float(group.attributes["min_capacitance"]) * unit,
                        float(group.attributes["max_capacitance"]) * unit)
            except KeyError as error:
                raise SideLoadError(f"{path}: {cell}/{pin} has no {error.args[0]}") from None
            except ValueError:
                raise SideLoadError(f"{path}: {cell}/{pin} has a garbled capacitance limit") from None
    raise SideLoadError(f"{path}: {cell} has no pin {pin}")


def net_loads(instances, outputs_of):
    """Input pins on each net, as (cell, pin)."""
    found = defaultdict(list)
    for cell, _, pins in instances:
        for pin, net in pins.items():
            if pin not in outputs_of(cell):
                found[net].append((cell, pin))
    return found


def block_load(cell, output, instances, outputs_of, capacitance):
    """The largest pin load that one instance of the cell drives from the output (F)."""
    loads = net_loads(instances, outputs_of)
    nets = [pins[output] for name, _, pins in instances if name == cell]
    if not nets:
        raise SideLoadError(f"the block holds no {cell}")
    return max(sum(capacitance(other, pin) for other, pin in loads[net]) for net in nets)


def block_instances(corner, data=None):
    """The block's instances and a pin capacitance (F) from its Liberty files at a corner."""
    data = data or library.load()
    try:
        libraries = [read_liberty(own_liberty(corner)), read_liberty(block.kit_liberty(corner))]
        cells = liberty_cells(libraries)
        units = {name: liberty_units(liberty)[1] for liberty in libraries
                 for name in liberty_cells([liberty])}
    except PathError as error:
        raise SideLoadError(str(error)) from None

    def capacitance(cell, pin):
        if cell not in cells:
            raise SideLoadError(f"no Liberty holds {cell}")
        try:
            return pin_capacitance(cells[cell], pin, None, units[cell])
        except PathError as error:
            raise SideLoadError(str(error)) from None

    def outputs_of(cell):
        if cell not in cells:
            raise SideLoadError(f"no Liberty holds {cell}")
        return {pin.args[0] for pin in cells[cell].children("pin")
                if pin.attributes.get("direction") == "output"}

    return multiplier.instances(data), outputs_of, capacitance


def misfit(found, table):
    """A re-simulated delay's distance from its table value, over the allowance."""
    return abs(found - table) / max(ALLOWANCE * table, FLOOR)


def run(cell, output, other, corner, header, netlist, folder, jobs=1, data=None):
    data = data or library.load()
    liberty = own_liberty(corner.name)
    smallest, largest = load_limits(liberty, cell, other)
    instances, outputs_of, capacitance = block_instances(corner.name, data)
    in_block = block_load(cell, other, instances, outputs_of, capacitance)
    other_loads = sorted({smallest, in_block, largest})

    inputs = library.inputs(cell, data)
    cases = []
    for pin in inputs:
        for when in sorted(whens(liberty, cell, output, pin)):
            for side in side_states(when, pin, inputs):
                for rising in (True, False):
                    for slew, load in POINTS:
                        for other_load in other_loads:
                            cases.append((when, Edge(cell, pin, rising, output, side, slew, load,
                                                     ((other, other_load),))))

    def misfit_of(case):
        when, edge = case
        sense = "rise" if output_rises(cell, edge, data) else "fall"
        name = (f"{edge.pin}{'r' if edge.rising else 'f'}_"
                f"{''.join(f'{pin}{level}' for pin, level in edge.side)}_"
                f"{edge.slew * 1e12:.0f}ps_{edge.load * 1e15:.0f}fF_{edge.others[0][1] * 1e15:.1f}fF")
        after = 2e-9 + SETTLE_OHMS * (edge.load + edge.others[0][1])
        found = simulate(edge, netlist, corner, Path(folder) / name, STEP, after, data, header,
                         fit=True)
        table = liberty_entry(liberty, cell, output, edge.pin, when, f"cell_{sense}",
                              edge.slew * 1e9, edge.load * 1e12) * 1e-9
        return misfit(found["delay"], table)

    with ThreadPoolExecutor(jobs) as pool:
        worst = max(pool.map(misfit_of, cases))
    return {"cases": len(cases), "block_load_ff": in_block * 1e15, "misfit": worst}


def whens(liberty, cell, output, pin):
    """The when of every timing group from pin to output."""
    try:
        cells = liberty_cells([read_liberty(liberty)])
    except PathError as error:
        raise SideLoadError(str(error)) from None
    if cell not in cells:
        raise SideLoadError(f"{liberty} has no cell {cell}")
    try:
        found = {timing.attributes.get("when", "") for timing in timing_groups(cells[cell], output, pin)}
    except PathError as error:
        raise SideLoadError(f"{liberty}: {error}") from None
    if not found:
        raise SideLoadError(f"{liberty}: no timing from {pin} to {output} of {cell}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m chord_carry.sideload")
    parser.add_argument("cell")
    parser.add_argument("output")
    parser.add_argument("other")
    parser.add_argument("--corner", help="a corner of the limits file (by hand)")
    parser.add_argument("--jobs", type=int, default=min(2, len(os.sched_getaffinity(0))))
    options = parser.parse_args(argv)
    try:
        if "SIGNOFF_CORNER" in os.environ:
            corner, header, netlist, folder = bench.from_environment()
        else:
            known = {found.name: found for found in corners()}
            name = options.corner or next(iter(known))
            if name not in known:
                raise SideLoadError(f"no corner {name}; the limits give {', '.join(known)}")
            corner, header = known[name], None
            netlist = ROOT / "build" / "extracted" / f"{options.cell}.spice"
            folder = FOLDER / options.cell / corner.name
        if not Path(netlist).exists():
            raise SideLoadError(f"{netlist} is missing; run make extract")
        found = run(options.cell, options.output, options.other, corner, header, netlist, folder,
                    options.jobs)
    except (SideLoadError, SettledError, ArcError, bench.BenchError, library.LibraryError,
            multiplier.MultiplierError) as error:
        print(f"sideload {options.cell}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

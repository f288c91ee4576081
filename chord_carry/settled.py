"""One Liberty table point re-simulated as a single edge from the cell's operating point."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from chord_carry import ROOT, library, ngspice
from chord_carry.arcs import ArcError, corners, evaluate
from chord_carry.bench import hand_header
from chord_carry.pathsim import PathError, read_liberty, table_numbers

LEAD = 50e-12
SLEW_SPAN = 0.6
AFTER = 40e-9
STEP = 1e-12

# the output must end this close to its rail, as a share of the supply
END_MARGIN = 0.001

# the largest time step may be at most this share of the output's slew; a fitted run takes
# four fifths of it, this many times at most
STEP_SHARE = 1 / 20
STEP_RERUN = 0.8
FITS = 3

# a table point is looked up by its index value, to this share
INDEX_MATCH = 1e-6

OUT = ROOT / "build" / "settled"

KINDS = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew",
         "fall_transition": "slew", "rise_power": "energy", "fall_power": "energy"}


class SettledError(Exception):
    pass


class CoarseStep(SettledError):
    def __init__(self, message, slew):
        super().__init__(message)
        self.slew = slew


@dataclass(frozen=True)
class Edge:
    """One input edge of a cell under held side inputs, and the loads on its outputs."""
    cell: str
    pin: str
    rising: bool
    output: str
    side: tuple
    slew: float
    load: float
    others: tuple = ()


def side_states(when, pin, inputs):
    """Every state of the other inputs that a Liberty `when` allows."""
    others = [other for other in inputs if other != pin]
    found = []
    for number in range(2 ** len(others)):
        side = tuple((other, (number >> (len(others) - 1 - place)) & 1)
                     for place, other in enumerate(others))
        try:
            if not when or evaluate(when, dict(side)):
                found.append(side)
        except ArcError as error:
            raise SettledError(str(error)) from None
    if not found:
        raise SettledError(f"no state of {', '.join(others)} meets when {when!r}")
    return found


def output_rises(cell, edge, data=None):
    """Whether the output rises on this input edge, from the cell's function."""
    function = library.cell(cell, data)["functions"][edge.output]
    before = evaluate(function, {**dict(edge.side), edge.pin: 0 if edge.rising else 1})
    after = evaluate(function, {**dict(edge.side), edge.pin: 1 if edge.rising else 0})
    if before == after:
        raise SettledError(f"{edge.output} of {cell} does not switch on {edge.pin} with "
                           f"{edge.side}")
    return bool(after)


# deck

def deck(edge, rising_output, ports, netlist, corner, step=STEP, after=AFTER, header=None):
    node = {port: "0" if port == "VSS" else port.lower() for port in ports}
    vdd = corner.vdd
    ramp = edge.slew / SLEW_SPAN
    start, end = (0, vdd) if edge.rising else (vdd, 0)
    stop = LEAD + ramp + after
    lines = [f"{edge.cell} {edge.pin} {'rise' if edge.rising else 'fall'} to {edge.output} "
             f"at {corner.name}",
             *(header or hand_header(corner)),
             f".include {Path(netlist).resolve()}",
             "",
             f"vvdd vdd 0 {vdd:g}"]
    for other, level in edge.side:
        lines.append(f"v{other.lower()} {node[other]} 0 {vdd * level:g}")
    lines += [f"vin {node[edge.pin]} 0 pwl(0 {start:g} {LEAD:.6g} {start:g} "
              f"{LEAD + ramp:.6g} {end:g})",
              f"xcell {' '.join(node[port] for port in ports)} {edge.cell}",
              f"cload {node[edge.output]} 0 {edge.load:.6g}"]
    for other, load in edge.others:
        lines.append(f"cload_{other.lower()} {node[other]} 0 {load:.6g}")
    out = node[edge.output]
    into = "rise" if edge.rising else "fall"
    out_edge = "rise" if rising_output else "fall"
    lines += ["", ".control",
              f"tran {step:.6g} {stop + LEAD:.6g}",
              f"meas tran delay trig v({node[edge.pin]}) val={vdd / 2:g} {into}=1 "
              f"targ v({out}) val={vdd / 2:g} {out_edge}=1",
              f"meas tran low_at trig at=0 targ v({out}) val={0.2 * vdd:g} {out_edge}=1",
              f"meas tran high_at trig at=0 targ v({out}) val={0.8 * vdd:g} {out_edge}=1",
              f"meas tran charge integ i(vvdd) from=0 to={stop:.6g}",
              f"meas tran before find v({out}) at=0",
              f"meas tran after find v({out}) at={stop:.6g}",
              "meas tran static find i(vvdd) at=0",
              "print delay low_at high_at charge before after static",
              ".endc", ".end", ""]
    return "\n".join(lines), stop


def figures(values, edge, rising_output, vdd, stop, step, where):
    """Delay, slew and internal energy (s, s, J) from one edge's printed figures."""
    for name in ("delay", "low_at", "high_at", "charge", "before", "after", "static"):
        value = values.get(name)
        if value is None or not math.isfinite(value):
            raise SettledError(f"{where}: no {name}")
    check_rail(values["before"], not rising_output, vdd, f"{where}: before the edge")
    check_rail(values["after"], rising_output, vdd, f"{where}: at the end")
    if values["delay"] <= 0:
        raise SettledError(f"{where}: the delay is not positive")
    slew = abs(values["high_at"] - values["low_at"])
    if step > STEP_SHARE * slew:
        raise CoarseStep(f"{where}: a largest step of {step * 1e12:.3g} ps is coarse for a slew "
                         f"of {slew * 1e12:.3g} ps", slew)

    # supply energy less leakage, and on a rise the charge that the load took
    energy = -values["charge"] * vdd + values["static"] * vdd * stop
    if rising_output:
        energy -= edge.load * vdd * (values["after"] - values["before"])
    return {"delay": values["delay"], "slew": slew, "energy": energy}


def check_rail(level, high, vdd, where):
    rail = vdd if high else 0.0
    if abs(level - rail) > END_MARGIN * vdd:
        raise SettledError(f"{where} the output is at {level:.6g} V, not within "
                           f"{END_MARGIN:.1%} of {rail:g} V")


def simulate(edge, netlist, corner, folder, step=STEP, after=AFTER, data=None, header=None,
             fit=False):
    """One edge's figures; with fit, a step coarse for the slew is cut to fit it and run again."""
    entry = library.cell(edge.cell, data)
    rising_output = output_rises(edge.cell, edge, data)
    where = f"{edge.cell} {edge.pin} to {edge.output} at {corner.name}"
    for _ in range(FITS if fit else 1):
        text, stop = deck(edge, rising_output, entry["ports"], netlist, corner, step, after, header)
        try:
            values = ngspice.run(text, folder)
        except ngspice.NgspiceError as error:
            raise SettledError(f"{where}: {error}") from None
        try:
            return figures(values, edge, rising_output, corner.vdd, stop, step, where)
        except CoarseStep as error:
            if not fit:
                raise
            step = STEP_RERUN * STEP_SHARE * error.slew
    raise SettledError(f"{where}: the step did not fit the slew in {FITS} runs")


# Liberty

def liberty_entry(path, cell, output, pin, when, kind, slew, load):
    """One table entry of a Liberty timing or internal_power group, in the file's units."""
    if kind not in KINDS:
        raise SettledError(f"no table kind {kind}")
    try:
        library_group = read_liberty(path)
    except PathError as error:
        raise SettledError(str(error)) from None
    where = f"{path}: {cell} {pin} to {output} when {when!r}"
    cells = [group for group in library_group.children("cell") if group.args[:1] == [cell]]
    if not cells:
        raise SettledError(f"{path} has no cell {cell}")
    pins = [group for group in cells[0].children("pin") if group.args[:1] == [output]]
    if not pins:
        raise SettledError(f"{path}: {cell} has no pin {output}")
    section = "internal_power" if KINDS[kind] == "energy" else "timing"
    found = [group for group in pins[0].children(section)
             if group.attributes.get("related_pin") == pin
             and group.attributes.get("when", "") == when]
    if len(found) != 1:
        raise SettledError(f"{where}: {len(found)} {section} groups, not one")
    tables = found[0].children(kind)
    if len(tables) != 1:
        raise SettledError(f"{where}: {len(tables)} {kind} tables, not one")
    table = tables[0]
    try:
        slews = table_numbers(table.attributes["index_1"], where)
        loads = table_numbers(table.attributes["index_2"], where)
        rows = [table_numbers(row, where) for row in table.attributes["values"]]
    except KeyError as error:
        raise SettledError(f"{where}: {kind} has no {error.args[0]}") from None
    except PathError as error:
        raise SettledError(str(error)) from None
    if [len(row) for row in rows] != [len(loads)] * len(slews):
        raise SettledError(f"{where}: {kind} is not {len(slews)} by {len(loads)}")
    return rows[position(slews, slew, where)][position(loads, load, where)]


def position(index, value, where):
    for number, point in enumerate(index):
        if abs(point - value) <= INDEX_MATCH * max(abs(point), abs(value)):
            return number
    raise SettledError(f"{where}: {value:g} is not a table index")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m chord_carry.settled")
    parser.add_argument("cell")
    parser.add_argument("pin")
    parser.add_argument("output")
    parser.add_argument("--when", default="")
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--slew", type=float, required=True, help="input transition, ns")
    parser.add_argument("--load", type=float, required=True, help="output load, pF")
    parser.add_argument("--other", nargs=2, action="append", default=[], metavar=("PIN", "PF"),
                        help="a load on another output")
    parser.add_argument("--step", type=float, default=STEP * 1e12, help="largest time step, ps")
    parser.add_argument("--after", type=float, default=AFTER * 1e9,
                        help="time from the end of the input ramp to the end of the run, ns")
    parser.add_argument("--netlist", type=Path)
    parser.add_argument("--out", type=Path, default=OUT)
    options = parser.parse_args(argv)
    try:
        corner = {found.name: found for found in corners()}.get(options.corner)
        if corner is None:
            raise SettledError(f"no corner {options.corner} in the specification")
        netlist = options.netlist or ROOT / "build" / "extracted" / f"{options.cell}.spice"
        if not Path(netlist).exists():
            raise SettledError(f"{netlist} is missing; run make extract")
        liberty = ROOT / "lib" / f"chord_carry_{corner.name}.lib"
        inputs = library.inputs(options.cell)
        others = tuple((pin, float(load) * 1e-12) for pin, load in options.other)
        for side in side_states(options.when, options.pin, inputs):
            for rising in (True, False):
                edge = Edge(options.cell, options.pin, rising, options.output, side,
                            options.slew * 1e-9, options.load * 1e-12, others)
                name = "".join(f"{pin}{level}" for pin, level in side)
                found = simulate(edge, netlist, corner, options.out / options.cell /
                                 f"{options.pin}{'r' if rising else 'f'}_{name}",
                                 options.step * 1e-12, options.after * 1e-9)
                sense = "rise" if output_rises(options.cell, edge) else "fall"
                delay = liberty_entry(liberty, options.cell, options.output, options.pin,
                                      options.when, f"cell_{sense}", options.slew, options.load)
                slew = liberty_entry(liberty, options.cell, options.output, options.pin,
                                     options.when, f"{sense}_transition", options.slew, options.load)
                print(f"{options.pin} {'rise' if rising else 'fall'} with {name}: "
                      f"{options.output} {sense} delay {found['delay'] * 1e12:.2f} ps "
                      f"(Liberty {delay * 1e3:.2f}), slew {found['slew'] * 1e12:.2f} ps "
                      f"(Liberty {slew * 1e3:.2f}), energy {found['energy'] * 1e15:.3f} fJ")
    except (SettledError, ArcError, library.LibraryError) as error:
        print(f"settled: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

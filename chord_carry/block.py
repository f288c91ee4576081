"""Figures of the routed multiplier block: cell counts, cell area against the Liberty
areas of its netlist, wire length, vias and violations of its detailed route, and setup
slack at both corners from OpenSTA."""

import argparse
import json
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

from chord_carry import ROOT
from chord_carry.rules import kit_root

TOP = "cc_mul8"
RESULTS = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / TOP / "base"
LOGS = ROOT / "build" / "block" / "logs" / "ihp-sg13g2" / TOP / "base"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
TIMEOUT = 600

# ORFS rounds the design area to whole um2
AREA_TOLERANCE = 0.005


class BlockError(Exception):
    pass


def kit_liberty(corner):
    return kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{corner}.lib"


def own_liberty(corner):
    return ROOT / "lib" / f"chord_carry_{corner}.lib"


def liberty_areas(paths):
    """Cell area by cell name over Liberty files."""
    areas = {}
    for path in paths:
        try:
            text = Path(path).read_text()
        except FileNotFoundError:
            raise BlockError(f"Liberty {path} is missing") from None
        cells = list(re.finditer(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', text, re.M))
        if not cells:
            raise BlockError(f"Liberty {path} holds no cell")
        for number, match in enumerate(cells):
            end = cells[number + 1].start() if number + 1 < len(cells) else len(text)
            area = re.search(r"^\s*area\s*:\s*([0-9.eE+-]+)\s*;", text[match.end():end], re.M)
            if area is None:
                raise BlockError(f"Liberty {path}: cell {match.group(1)} has no area")
            areas[match.group(1)] = float(area.group(1))
    return areas


def instances(netlist, top=TOP):
    """Instance count by master in the top module of a structural netlist."""
    try:
        text = Path(netlist).read_text()
    except FileNotFoundError:
        raise BlockError(f"netlist {netlist} is missing") from None
    module = re.search(rf"^\s*module\s+{top}\b(.*?)^\s*endmodule", text, re.M | re.S)
    if module is None:
        raise BlockError(f"{netlist} has no module {top}")
    body = re.sub(r"//[^\n]*|/\*.*?\*/", "", module.group(1), flags=re.S)
    counts = Counter()
    for statement in body.split(";"):
        match = re.match(r"\s*([A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$\[\].]*)\s*\(", statement)
        if match and match.group(1) not in ("input", "output", "inout", "wire", "assign", "reg"):
            counts[match.group(1)] += 1
    if not counts:
        raise BlockError(f"{netlist}: module {top} holds no instance")
    return counts


def cell_area(counts, areas):
    missing = sorted(master for master in counts if master not in areas)
    if missing:
        raise BlockError(f"no Liberty area for {', '.join(missing)}")
    return sum(count * areas[master] for master, count in counts.items())


def design_area(log):
    """ORFS's design area and utilisation from its final report log."""
    try:
        text = Path(log).read_text()
    except FileNotFoundError:
        raise BlockError(f"ORFS report {log} is missing") from None
    found = re.findall(r"^Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization", text, re.M)
    if len(found) != 1:
        raise BlockError(f"{log} gives {len(found)} design areas, not one")
    return float(found[0][0]), float(found[0][1])


def check_area(liberty_total, reported, tolerance=AREA_TOLERANCE):
    if liberty_total <= 0 or reported <= 0:
        raise BlockError(f"cell area {liberty_total} um2 against {reported} um2 is no figure")
    difference = abs(liberty_total - reported) / reported
    if difference > tolerance:
        raise BlockError(f"Liberty areas add up to {liberty_total:.1f} um2 but ORFS reports "
                         f"{reported:.1f} um2 ({difference:.2%} apart, over {tolerance:.1%})")
    return difference


def log_section(text, start, end, log):
    """The lines after the one start line of a log, up to the next line that matches end."""
    found = list(re.finditer(start, text, re.M))
    if len(found) != 1:
        raise BlockError(f"{log} has {len(found)} lines matching {start!r}, not one")
    rest = text[found[0].end():]
    stop = re.search(end, rest, re.M)
    return rest[:stop.start()] if stop else rest


def log_figure(section, label, unit, log):
    found = re.findall(rf"^{re.escape(label)}(.*)$", section, re.M)
    if len(found) != 1:
        raise BlockError(f"{log} gives {len(found)} lines {label!r} where one is expected")
    value = re.fullmatch(rf"([0-9]+){re.escape(unit)}\.\s*", found[0])
    if value is None:
        raise BlockError(f"{log}: {label!r} is followed by {found[0]!r}, not a whole number")
    return int(value.group(1))


def route_figures(log):
    """Wire length and vias of the finished detailed route, and its violations after the
    0th iteration, before the router repairs them."""
    try:
        text = Path(log).read_text()
    except FileNotFoundError:
        raise BlockError(f"detailed-route log {log} is missing") from None

    # every iteration prints its own totals, so take those after the route is complete
    finished = log_section(text, r"^\[INFO DRT-0198\] Complete detail routing\.[ \t\r]*$", r"^\[INFO ", log)

    # the progress lines can give fewer violations than the iteration's DRT-0199 line
    # (they left out 16 Recheck markers in the run of 2026-12-20), so the count comes from DRT-0199
    zeroth = log_section(text, r"^\[INFO DRT-0195\] Start 0th optimization iteration\.[ \t\r]*$",
                         r"^\[INFO DRT-019[58]\]", log)

    return {"wire_length_um": log_figure(finished, "Total wire length = ", " um", log),
            "vias": log_figure(finished, "Total number of vias = ", "", log),
            "violations_before_repair": log_figure(zeroth, "[INFO DRT-0199]   Number of violations = ",
                                                   "", log)}


def run_sta(corner, folder, results=RESULTS, timeout=TIMEOUT):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ,
                       STA_CORNER=corner,
                       STA_LIBS=f"{kit_liberty(corner)} {own_liberty(corner)}",
                       STA_NETLIST=str(results / "6_final.v"),
                       STA_SDC=str(results / "6_final.sdc"),
                       STA_SPEF=str(results / "6_final.spef"))
    for key in ("STA_NETLIST", "STA_SDC", "STA_SPEF"):
        if not Path(environment[key]).exists():
            raise BlockError(f"{environment[key]} is missing")
    command = ["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "block" / "sta.tcl")]
    try:
        process = subprocess.run(command, capture_output=True, text=True, timeout=timeout,
                                 env=environment)
    except subprocess.TimeoutExpired:
        raise BlockError(f"OpenSTA timed out after {timeout} s at {corner}") from None
    except OSError as error:
        raise BlockError(f"OpenSTA did not start: {error}") from None
    output = process.stdout + process.stderr
    (folder / f"sta_{corner}.log").write_text(output)
    if process.returncode != 0:
        raise BlockError(f"OpenSTA exited {process.returncode} at {corner}: {output[-400:]}")
    return output


def read_sta(text):
    """Worst setup and hold slack, TNS and the critical path's end points, in ns."""
    if re.search(r"^(Error|\[ERROR)", text, re.M):
        raise BlockError("OpenSTA reported an error")
    figures = {}
    for key, pattern in (("setup_slack_ns", r"^worst slack max (-?[0-9.]+)"),
                         ("hold_slack_ns", r"^worst slack min (-?[0-9.]+)"),
                         ("tns_ns", r"^tns max (-?[0-9.]+)")):
        found = re.findall(pattern, text, re.M)
        if len(found) != 1:
            raise BlockError(f"OpenSTA output gives {len(found)} values for {key}")
        figures[key] = float(found[0])
    setup = text.split("corner", 1)[-1]
    for key, pattern in (("startpoint", r"^Startpoint: (\S+)"), ("endpoint", r"^Endpoint: (\S+)"),
                         ("arrival_ns", r"^\s*(-?[0-9.]+)\s+data arrival time"),
                         ("required_ns", r"^\s*(-?[0-9.]+)\s+data required time")):
        found = re.search(pattern, setup, re.M)
        if found is None:
            raise BlockError(f"OpenSTA output has no {key} of the setup path")
        figures[key] = found.group(1) if key in ("startpoint", "endpoint") else float(found.group(1))
    return figures


def figures(folder, results=RESULTS, logs=LOGS):
    counts = instances(results / "6_final.v")
    areas = liberty_areas([kit_liberty("typ_1p20V_25C"), own_liberty("typ_1p20V_25C")])
    total = cell_area(counts, areas)
    reported, utilisation = design_area(logs / "6_report.log")
    found = {"cells": dict(sorted(counts.items())), "cell_area_um2": round(total, 2),
             "design_area_um2": reported, "utilisation_pct": utilisation,
             "area_difference": check_area(total, reported),
             "route": route_figures(logs / "5_2_route.log")}
    for corner in CORNERS:
        found[corner] = read_sta(run_sta(corner, folder, results))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m chord_carry.block")
    parser.add_argument("--folder", default=str(ROOT / "build" / "block" / "sta"))
    options = parser.parse_args(argv)
    try:
        found = figures(options.folder)
    except BlockError as error:
        print(f"block: {error}", file=sys.stderr)
        return 1
    Path(options.folder, "figures.json").write_text(json.dumps(found, indent=1) + "\n")
    print(f"cell area {found['cell_area_um2']} um2 by Liberty, {found['design_area_um2']} um2 by ORFS "
          f"({found['utilisation_pct']} % utilisation)")
    route = found["route"]
    print(f"detailed route: {route['wire_length_um']} um of wire, {route['vias']} vias, "
          f"{route['violations_before_repair']} violations after the 0th iteration")
    for corner in CORNERS:
        sta = found[corner]
        print(f"{corner}: setup slack {sta['setup_slack_ns']} ns, hold slack {sta['hold_slack_ns']} ns, "
              f"path {sta['startpoint']} to {sta['endpoint']} arrives at {sta['arrival_ns']} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Liberty files of the library, written from the characterisation results."""

import argparse
import json
import re
import sys
from pathlib import Path

from chord_carry import ROOT, library

NAME = "chord_carry"
RESULTS = ROOT / "build" / "characterise"
OUT = ROOT / "build" / "lib"
LEF = ROOT / "lef"

# the kit's drive-1 limits
MAX_CAPACITANCE = 0.3
MAX_TRANSITION = 2.5074

NS = 1e9
PF = 1e12
PJ = 1e12
PW = 1e12


class LibertyError(Exception):
    pass


def number(value):
    return f"{value:.6g}"


def function(expression):
    """A library function in Liberty's syntax, without spaces, which Liberty reads as AND."""
    if not re.fullmatch(r"[A-Za-z0-9_&|^!()\s]+", expression):
        raise LibertyError(f"function {expression!r} holds more than & | ^ ! and names")
    return "(" + re.sub(r"\s+", "", expression) + ")"


def sdf_condition(when):
    """The SDF form of a condition of side states such as !B, (A&!C) or (!A&!B) | (A&B)."""
    if not when:
        return ""
    products = []
    for product in when.split("|"):
        product = product.strip()
        if product.startswith("(") and product.endswith(")"):
            product = product[1:-1]
        terms = []
        for literal in product.split("&"):
            literal = literal.strip()
            pin = literal.lstrip("!")
            if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", pin) or literal.count("!") > 1:
                raise LibertyError(f"condition {when!r} is not a sum of products of pins")
            terms.append(f"{pin} == 1'b{0 if literal.startswith('!') else 1}")
        products.append(" && ".join(terms))
    if len(products) == 1:
        return f"({products[0]})"
    return " || ".join(f"({product})" for product in products)


def cell_area(name, lef=LEF):
    path = Path(lef) / f"{name}.lef"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyError(f"{path} is missing") from None
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)
    if not match:
        raise LibertyError(f"{path} gives no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def load_results(corner, names, results=RESULTS):
    found = []
    for name in names:
        path = Path(results) / corner / f"{name}.json"
        try:
            data = json.loads(path.read_text())
        except FileNotFoundError:
            raise LibertyError(f"{path} is missing; run python -m chord_carry.characterise") from None
        except json.JSONDecodeError as error:
            raise LibertyError(f"{path}: {error}") from None
        if data.get("cell") != name or data.get("corner") != corner:
            raise LibertyError(f"{path} holds {data.get('cell')} at {data.get('corner')}")
        found.append(data)
    return found


def table(kind, template, values, slews, loads, indent):
    pad = " " * indent
    rows = [", ".join(number(value) for value in values[i * len(loads):(i + 1) * len(loads)])
            for i in range(len(slews))]
    lines = [f"{pad}{kind} ({template}) {{",
             f'{pad}  index_1 ("{", ".join(number(slew * NS) for slew in slews)}");',
             f'{pad}  index_2 ("{", ".join(number(load * PF) for load in loads)}");',
             f"{pad}  values ( \\"]
    lines += [f'{pad}    "{row}"' + (", \\" if index < len(rows) - 1 else " \\")
              for index, row in enumerate(rows)]
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def check_grid(data, where):
    slews, loads = data["slews"], data["loads"]
    for timing in data["timing"]:
        points = timing["points"]
        if len(points) != len(slews) * len(loads):
            raise LibertyError(f"{where}: {timing['input']} to {timing['output']} has "
                               f"{len(points)} points, not {len(slews) * len(loads)}")
        for index, point in enumerate(points):
            expected = (slews[index // len(loads)], loads[index % len(loads)])
            if (point["slew"], point["load"]) != expected:
                raise LibertyError(f"{where}: point {index} of {timing['input']} to "
                                   f"{timing['output']} is off the grid")
            for key in ("delay_rise", "delay_fall", "slew_rise", "slew_fall"):
                if key not in point or not point[key] > 0:
                    raise LibertyError(f"{where}: point {index} of {timing['input']} to "
                                       f"{timing['output']} has no positive {key}")
            for key in ("energy_rise", "energy_fall"):
                if key not in point:
                    raise LibertyError(f"{where}: point {index} of {timing['input']} to "
                                       f"{timing['output']} has no {key}")


def header(corner, first):
    name = f"{NAME}_{corner}"
    slews = ", ".join(number(slew * NS) for slew in first["slews"])
    loads = ", ".join(number(load * PF) for load in first["loads"])
    return [
        f"library ({name}) {{",
        '  comment : "generated by chord_carry.liberty from build/characterise, do not edit by hand";',
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        f"  voltage_map (VDD, {number(first['vdd'])});",
        "  voltage_map (VSS, 0);",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.006;",
        "  default_input_pin_cap : 0.006;",
        "  default_leakage_power_density : 0;",
        f"  default_max_capacitance : {number(MAX_CAPACITANCE)};",
        f"  default_max_transition : {number(MAX_TRANSITION)};",
        "  default_output_pin_cap : 0;",
        "  input_threshold_pct_fall : 50;",
        "  input_threshold_pct_rise : 50;",
        "  nom_process : 1;",
        f"  nom_temperature : {number(first['temp'])};",
        f"  nom_voltage : {number(first['vdd'])};",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_upper_threshold_pct_rise : 80;",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {number(first['temp'])};",
        f"    voltage : {number(first['vdd'])};",
        "  }",
        f"  default_operating_conditions : {name};",
        "  lu_table_template (delay_5x5) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{slews}");',
        f'    index_2 ("{loads}");',
        "  }",
        "  power_lut_template (energy_5x5) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{slews}");',
        f'    index_2 ("{loads}");',
        "  }",
    ]


def cell_lines(data, entry, area):
    name = data["cell"]
    slews, loads = data["slews"], data["loads"]
    leakage = data["leakage"]
    if not leakage:
        raise LibertyError(f"{name}: no leakage states")
    lines = [f"  cell ({name}) {{",
             f"    area : {number(area)};",
             f"    cell_leakage_power : {number(sum(leakage.values()) / len(leakage) * PW)};"]
    for when, value in leakage.items():
        lines += ["    leakage_power () {", f"      value : {number(value * PW)};",
                  f'      when : "{when}";', "    }"]

    outputs = [port for port in entry["ports"][:-2] if port in entry["functions"]]
    for output in outputs:
        lines += [f"    pin ({output}) {{", '      direction : "output";',
                  f'      function : "{function(entry["functions"][output])}";',
                  "      min_capacitance : 0.001;",
                  f"      max_capacitance : {number(MAX_CAPACITANCE)};"]
        groups = [timing for timing in data["timing"] if timing["output"] == output]
        if not groups:
            raise LibertyError(f"{name}: output {output} has no timing")
        for timing in groups:
            points = timing["points"]
            lines += ["      timing () {", f'        related_pin : "{timing["input"]}";']
            if timing["when"]:
                condition = sdf_condition(timing["when"])
                if condition:
                    lines.append(f'        sdf_cond : "{condition}";')
            lines += [f"        timing_sense : {timing['sense']};",
                      "        timing_type : combinational;"]
            if timing["when"]:
                lines.append(f'        when : "{timing["when"]}";')
            for kind, key, scale in (("cell_rise", "delay_rise", NS), ("rise_transition", "slew_rise", NS),
                                     ("cell_fall", "delay_fall", NS), ("fall_transition", "slew_fall", NS)):
                lines += table(kind, "delay_5x5", [point[key] * scale for point in points],
                               slews, loads, 8)
            lines.append("      }")
        for timing in groups:
            points = timing["points"]
            lines += ["      internal_power () {", f'        related_pin : "{timing["input"]}";']
            if timing["when"]:
                lines.append(f'        when : "{timing["when"]}";')
            lines += table("rise_power", "energy_5x5", [point["energy_rise"] * PJ for point in points],
                           slews, loads, 8)
            lines += table("fall_power", "energy_5x5", [point["energy_fall"] * PJ for point in points],
                           slews, loads, 8)
            lines.append("      }")
        lines.append("    }")

    inputs = [port for port in entry["ports"][:-2] if port not in entry["functions"]]
    for pin in inputs:
        if pin not in data["capacitance"]:
            raise LibertyError(f"{name}: input {pin} has no capacitance")
        rise = data["capacitance"][pin]["rise"] * PF
        fall = data["capacitance"][pin]["fall"] * PF
        lines += [f"    pin ({pin}) {{", '      direction : "input";',
                  f"      max_transition : {number(MAX_TRANSITION)};",
                  f"      capacitance : {number((rise + fall) / 2)};",
                  f"      rise_capacitance : {number(rise)};",
                  f"      fall_capacitance : {number(fall)};",
                  "    }"]
    lines += ["    pg_pin (VDD) {", "      pg_type : primary_power;", "      voltage_name : VDD;", "    }",
              "    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : VSS;", "    }"]
    lines.append("  }")
    return lines


def write(corner, names, out=OUT, results=RESULTS, lef=LEF, data=None):
    data = data or library.load()
    found = load_results(corner, names, results)
    if not found:
        raise LibertyError("no cell to write")
    first = found[0]
    for other in found[1:]:
        if (other["slews"], other["loads"], other["vdd"], other["temp"]) != \
                (first["slews"], first["loads"], first["vdd"], first["temp"]):
            raise LibertyError(f"{other['cell']} was characterised on another grid or condition "
                               f"than {first['cell']}")
    lines = header(corner, first)
    for result in found:
        check_grid(result, f"{result['cell']} at {corner}")
        lines += cell_lines(result, library.cell(result["cell"], data), cell_area(result["cell"], lef))
    lines += ["}", ""]
    path = Path(out) / f"{NAME}_{corner}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m chord_carry.liberty")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--results", type=Path, default=RESULTS)
    options = parser.parse_args(argv)
    try:
        data = library.load()
        names = [name for name, entry in data["cell"].items() if entry["method"] != "none"]
        for corner in options.corners:
            print(f"wrote {write(corner, names, options.out, options.results, data=data)}")
    except (LibertyError, library.LibraryError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

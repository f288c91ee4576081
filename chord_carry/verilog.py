"""Verilog models of the library's cells: gate primitives with delays from the typical Liberty."""

import argparse
import re
import sys
from pathlib import Path

from chord_carry import ROOT, library

LIBERTY = ROOT / "lib" / "chord_carry_typ_1p20V_25C.lib"
OUT = ROOT / "build" / "verilog"

# the table entry that every specify delay is read at (ns, pF), the centre of the tables
SLEW = 0.3294
LOAD = 0.0648


class VerilogError(Exception):
    pass


# functions to primitives

TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[()!&|^])")


def tokens(expression):
    found, position = [], 0
    expression = expression.rstrip()
    while position < len(expression):
        match = TOKEN.match(expression, position)
        if not match:
            raise VerilogError(f"function {expression!r} is garbled at {expression[position:]!r}")
        found.append(match.group(1))
        position = match.end()
    return found


def parse(expression):
    """A tree of ("not", x), ("and" | "or" | "xor", [x, ...]) and pin names."""
    items = tokens(expression)
    position = 0

    def peek():
        return items[position] if position < len(items) else None

    def take():
        nonlocal position
        position += 1
        return items[position - 1]

    def operation(lower, symbol, kind):
        def parse_level():
            terms = [lower()]
            while peek() == symbol:
                take()
                terms.append(lower())
            return terms[0] if len(terms) == 1 else (kind, terms)
        return parse_level

    def unary():
        token = peek()
        if token == "!":
            take()
            return ("not", unary())
        if token == "(":
            take()
            inner = either()
            if peek() != ")":
                raise VerilogError(f"function {expression!r} has an open parenthesis")
            take()
            return inner
        if token is None or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", token):
            raise VerilogError(f"function {expression!r} is garbled at {token!r}")
        return take()

    both = operation(unary, "&", "and")
    exclusive = operation(both, "^", "xor")
    either = operation(exclusive, "|", "or")
    tree = either()
    if position != len(items):
        raise VerilogError(f"function {expression!r} is garbled at {items[position]!r}")
    return tree


def primitives(output, tree):
    """Gate primitive lines and inner wires that drive output from a function tree."""
    lines, wires = [], []

    def emit(node, target):
        if isinstance(node, str):
            lines.append(f"  buf ({target}, {node});")
            return
        kind, value = node
        if kind == "not":
            if not isinstance(value, str) and value[0] in ("and", "or", "xor"):
                inner = {"and": "nand", "or": "nor", "xor": "xnor"}[value[0]]
                lines.append(f"  {inner} ({target}, {', '.join(operand(term) for term in value[1])});")
            else:
                lines.append(f"  not ({target}, {operand(value)});")
            return
        lines.append(f"  {kind} ({target}, {', '.join(operand(term) for term in value)});")

    def operand(node):
        if isinstance(node, str):
            return node
        wire = f"{output.lower()}_{len(wires)}"
        wires.append(wire)
        emit(node, wire)
        return wire

    emit(tree, output)
    return lines, wires


# delays from the Liberty

def cell_body(text, cell):
    start = re.search(rf"\bcell\s*\(\s*{re.escape(cell)}\s*\)\s*\{{", text)
    if not start:
        raise VerilogError(f"the Liberty file has no cell {cell}")
    depth, position = 1, start.end()
    while depth:
        if position >= len(text):
            raise VerilogError(f"the Liberty cell {cell} is not closed")
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        position += 1
    return text[start.end():position - 1]


def blocks(text, keyword):
    """Bodies of every top-level group of one kind in a Liberty text."""
    found = []
    for match in re.finditer(rf"\b{keyword}\s*\(([^)]*)\)\s*\{{", text):
        depth, position = 1, match.end()
        while depth:
            if position >= len(text):
                raise VerilogError(f"a {keyword} group is not closed")
            depth += {"{": 1, "}": -1}.get(text[position], 0)
            position += 1
        found.append((match.group(1).strip(), text[match.end():position - 1]))
    return found


def entry(body, kind, where):
    """The value of one delay table at the stated slew and load."""
    tables = [table for name, table in blocks(body, kind)]
    if len(tables) != 1:
        raise VerilogError(f"{where} has {len(tables)} {kind} tables")
    table = tables[0]
    index = []
    for key in ("index_1", "index_2"):
        match = re.search(rf'{key}\s*\(\s*"([^"]*)"\s*\)', table)
        if not match:
            raise VerilogError(f"{where}: {kind} has no {key}")
        index.append([float(value) for value in match.group(1).split(",")])
    try:
        row = next(number for number, value in enumerate(index[0]) if abs(value - SLEW) < 1e-9)
        column = next(number for number, value in enumerate(index[1]) if abs(value - LOAD) < 1e-9)
    except StopIteration:
        raise VerilogError(f"{where}: {kind} has no entry at {SLEW} ns and {LOAD} pF") from None
    match = re.search(r"values\s*\((.*?)\)\s*;", table, re.S)
    if not match:
        raise VerilogError(f"{where}: {kind} has no values")
    rows = re.findall(r'"([^"]*)"', match.group(1))
    try:
        values = [[float(value) for value in line.split(",")] for line in rows]
    except ValueError:
        raise VerilogError(f"{where}: {kind} values are garbled") from None
    if len(values) != len(index[0]) or any(len(line) != len(index[1]) for line in values):
        raise VerilogError(f"{where}: {kind} values do not fill the table")
    return values[row][column]


def delays(text, cell):
    """(output, input, when, rise, fall) of every timing group of a cell, in ns."""
    found = []
    for pin, body in blocks(cell_body(text, cell), "pin"):
        for _, timing in blocks(body, "timing"):
            related = re.search(r'related_pin\s*:\s*"([^"]+)"', timing)
            if not related:
                raise VerilogError(f"{cell} {pin}: a timing group has no related_pin")
            when = re.search(r'\bwhen\s*:\s*"([^"]+)"', timing)
            where = f"{cell} {related.group(1)} to {pin}"
            found.append((pin, related.group(1), when.group(1) if when else "",
                          entry(timing, "cell_rise", where), entry(timing, "cell_fall", where)))
    return found


def condition(when):
    """A Liberty condition in Verilog, for a specify `if`."""
    text = when.replace("!", "~").replace("&", " & ").replace("|", " | ")
    return re.sub(r"\s+", " ", text).strip()


def module(cell, entry_data, text, source):
    ports = entry_data["ports"][:-2]
    outputs = [port for port in ports if port in entry_data["functions"]]
    inputs = [port for port in ports if port not in outputs]
    lines = [f"// generated by chord_carry.verilog from {source}, do not edit by hand",
             f"// specify delays are the Liberty's entry at {SLEW} ns input transition and {LOAD} pF",
             "`timescale 1ns/1ps",
             "`celldefine",
             f"module {cell} ({', '.join(ports)});",
             f"  output {', '.join(outputs)};",
             f"  input {', '.join(inputs)};"]
    body, inner = [], []
    for output in outputs:
        gate_lines, wires = primitives(output, parse(entry_data["functions"][output]))
        body += gate_lines
        inner += wires
    if inner:
        lines.append(f"  wire {', '.join(inner)};")
    lines += [""] + body + ["", "  specify"]
    found = delays(text, cell)
    if not found:
        raise VerilogError(f"{cell} has no timing in the Liberty file")
    for output, pin, when, rise, fall in found:
        path = f"({pin} => {output}) = ({rise:.4f}, {fall:.4f});"
        lines.append(f"    if ({condition(when)}) {path}" if when else f"    {path}")
    lines += ["  endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def write(names, liberty=LIBERTY, out=OUT, data=None):
    data = data or library.load()
    try:
        text = Path(liberty).read_text()
    except FileNotFoundError:
        raise VerilogError(f"{liberty} is missing") from None
    written = []
    for cell in names:
        path = Path(out) / f"{cell}.v"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(module(cell, library.cell(cell, data), text, Path(liberty).name))
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m chord_carry.verilog")
    parser.add_argument("--liberty", type=Path, default=LIBERTY)
    parser.add_argument("--out", type=Path, default=OUT)
    options = parser.parse_args(argv)
    try:
        data = library.load()
        names = [name for name, entry in data["cell"].items() if entry["method"] != "none"]
        for path in write(names, options.liberty, options.out, data):
            print(f"wrote {path}")
    except (VerilogError, library.LibraryError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

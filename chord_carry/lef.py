"""LEF abstracts written from the cells' final GDS."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from chord_carry.rules import LAYERS

POWER = {"VDD": "POWER", "VSS": "GROUND"}
SITE = "CoreSite"


class LefError(Exception):
    pass


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    ports: list
    antenna: list = field(default_factory=list)


@dataclass
class Macro:
    name: str
    width: int
    height: int
    pins: list
    obstructions: dict


def write_lef(gds_path, cell_name, out_path, outputs, pins, antenna=None):
    """Write the LEF of cell_name in gds_path to out_path and return its text.

    antenna maps a pin name to extra LEF statements (ANTENNAGATEAREA and the like),
    which are placed after the pin's USE line.
    """
    macro = extract(gds_path, cell_name, outputs, pins)
    for name, statements in (antenna or {}).items():
        matches = [pin for pin in macro.pins if pin.name == name]
        if not matches:
            raise LefError(f"{cell_name}: antenna data for unknown pin {name}")
        matches[0].antenna = list(statements)

    text = render(macro, Path(gds_path).name)
    try:
        Path(out_path).write_text(text)
    except OSError as error:
        raise LefError(f"{cell_name}: cannot write {out_path}: {error}") from None
    return text


def read_cell(gds_path, cell_name):
    path = Path(gds_path)
    if not path.is_file():
        raise LefError(f"{cell_name}: GDS {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{cell_name}: cannot read GDS {path}: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{cell_name}: cell not found in {path}")
    return layout, cell


def shapes(layout, cell, layer_name, kind=db.Region):
    index = layout.find_layer(*LAYERS[layer_name])
    if index is None:
        return kind()
    return kind(cell.begin_shapes_rec(index))


def extract(gds_path, cell_name, outputs, pins):
    check_arguments(cell_name, outputs, pins)
    layout, cell = read_cell(gds_path, cell_name)

    def nm(value):
        scaled = value * layout.dbu * 1000
        if abs(scaled - round(scaled)) > 1e-6:
            raise LefError(f"{cell_name}: coordinate {value * layout.dbu} um is off the 1 nm grid")
        return round(scaled)

    def rectangles(region, what):
        found = []
        for polygon in region.merged().each():
            if not polygon.is_rectilinear():
                raise LefError(f"{cell_name}: {what} shape at {place(polygon.bbox(), nm)} "
                               "is not Manhattan")
            for part in polygon.decompose_convex(db.Polygon.PO_any):
                box = part.bbox()
                found.append((nm(box.left), nm(box.bottom), nm(box.right), nm(box.top)))
        return sorted(found, key=lambda rect: (rect[1], rect[0], rect[3], rect[2]))

    # cell outline
    boundary = shapes(layout, cell, "prBoundary")
    if boundary.is_empty():
        raise LefError(f"{cell_name}: no prBoundary ({LAYERS['prBoundary'][0]}/"
                       f"{LAYERS['prBoundary'][1]})")
    outline = boundary.bbox()
    if outline.left != 0 or outline.bottom != 0:
        raise LefError(f"{cell_name}: prBoundary starts at {place(outline, nm)}, "
                       "not at the origin")

    # connected metal pieces and their labels
    metal = shapes(layout, cell, "Metal1")
    pin_shapes = shapes(layout, cell, "Metal1.pin")
    labels = shapes(layout, cell, "Metal1.text", db.Texts)
    pieces = list((metal + pin_shapes).merged().each())
    names = [set() for _ in pieces]
    for text in labels.each():
        point = text.position()
        where = f"{text.string} at ({format_nm(nm(point.x))}, {format_nm(nm(point.y))})"
        owners = [index for index, piece in enumerate(pieces) if piece.inside(point)]
        if not owners:
            raise LefError(f"{cell_name}: label {where} is not on Metal1")
        names[owners[0]].add(text.string)
    for found in names:
        if len(found) > 1:
            raise LefError(f"{cell_name}: labels {' and '.join(sorted(found))} "
                           "are on one Metal1 piece")

    # pin shapes by net
    ports = {}
    pinned = set()
    for shape in pin_shapes.merged().each():
        corner = next(shape.each_point_hull())
        owner = next(index for index, piece in enumerate(pieces) if piece.inside(corner))
        if not names[owner]:
            raise LefError(f"{cell_name}: pin shape at {place(shape.bbox(), nm)} has no label")
        name = next(iter(names[owner]))
        ports.setdefault(name, {}).setdefault(owner, db.Region()).insert(shape)
        pinned.add(owner)
    for owner, found in enumerate(names):
        if found and owner not in pinned:
            raise LefError(f"{cell_name}: label {next(iter(found))} has no pin shape")

    # pins in the caller's order
    for name in sorted(ports):
        if name not in pins:
            raise LefError(f"{cell_name}: GDS pin {name} is not in the pin list")
    macro_pins = []
    for name in pins:
        if name not in ports:
            raise LefError(f"{cell_name}: expected pin {name} has no label and pin shape")
        if name in POWER:
            direction, use = "INOUT", POWER[name]
        else:
            direction, use = ("OUTPUT" if name in outputs else "INPUT"), "SIGNAL"
        macro_pins.append(Pin(name, direction, use,
                              [rectangles(region, f"pin {name}")
                               for _, region in sorted(ports[name].items())]))

    # internal Metal2 jumpers and their vias block those layers too
    obstructions = {"Metal1": rectangles(metal - pin_shapes, "Metal1")}
    for name in ("Via1", "Metal2"):
        obstructions[name] = rectangles(shapes(layout, cell, name), name)
    return Macro(cell_name, nm(outline.right), nm(outline.top), macro_pins, obstructions)


def check_arguments(cell_name, outputs, pins):
    if not pins:
        raise LefError(f"{cell_name}: no pins expected")
    if len(set(pins)) != len(pins):
        raise LefError(f"{cell_name}: pin list {' '.join(pins)} repeats a name")
    for name in outputs:
        if name not in pins:
            raise LefError(f"{cell_name}: output {name} is not in the pin list")
        if name in POWER:
            raise LefError(f"{cell_name}: supply {name} cannot be an output")


def format_nm(value):
    text = f"{abs(value) // 1000}.{abs(value) % 1000:03d}".rstrip("0").rstrip(".")
    return "-" + text if value < 0 else text


def place(box, nm):
    return f"({format_nm(nm(box.left))}, {format_nm(nm(box.bottom))})"


def render(macro, source):
    lines = [
        f"# generated by chord_carry.lef from {source}, do not edit by hand",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "UNITS",
        "  DATABASE MICRONS 1000 ;",
        "END UNITS",
        "",
        f"MACRO {macro.name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {macro.name} 0 0 ;",
        f"  SIZE {format_nm(macro.width)} BY {format_nm(macro.height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE} ;",
    ]

    for pin in macro.pins:
        lines += [f"  PIN {pin.name}",
                  f"    DIRECTION {pin.direction} ;",
                  f"    USE {pin.use} ;"]
        if pin.use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines += [f"    {statement}" for statement in pin.antenna]
        for port in pin.ports:
            lines += ["    PORT", "      LAYER Metal1 ;"]
            lines += [f"        RECT {rect_text(rect)} ;" for rect in port]
            lines.append("    END")
        lines.append(f"  END {pin.name}")

    if any(macro.obstructions.values()):
        lines.append("  OBS")
        for layer, rects in macro.obstructions.items():
            if rects:
                lines.append(f"    LAYER {layer} ;")
                lines += [f"      RECT {rect_text(rect)} ;" for rect in rects]
        lines.append("  END")

    lines += [f"END {macro.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def rect_text(rect):
    return " ".join(format_nm(value) for value in rect)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m chord_carry.lef",
                                     description="Write the LEF abstract of a cell from its GDS.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("out")
    parser.add_argument("--outputs", nargs="*", default=[], metavar="PIN")
    parser.add_argument("--pins", nargs="+", required=True, metavar="PIN")
    args = parser.parse_args(argv)
    try:
        write_lef(args.gds, args.cell, args.out, args.outputs, args.pins)
    except LefError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Build steps of the Makefile: layout and LEF of one cell."""

import argparse
import sys
from pathlib import Path

from chord_carry import ROOT, antenna, lclayout, library, lef, spice, stick, tech
from chord_carry.rules import RuleError


def layout(name, out):
    chosen = library.method(name)
    if chosen == "drawn":
        return stick.write(name, out)
    if chosen == "lclayout":
        return lclayout.build(name, out)
    raise library.LibraryError(f"{name} has no layout yet (method none)")


def abstract(name, gds, out):
    entry = library.cell(name)
    areas = antenna.measure(gds, name, entry["ports"])
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    lef.write_lef(gds, name, out, library.outputs(name), entry["ports"],
                  antenna=antenna.statements(areas))
    return out


def built_cells():
    data = library.load()
    return [name for name, entry in data["cell"].items() if entry["method"] != "none"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m chord_carry.build")
    parser.add_argument("step", choices=["layout", "lef", "cells"])
    parser.add_argument("cell", nargs="?")
    parser.add_argument("--out")
    parser.add_argument("--gds")
    args = parser.parse_args(argv)
    try:
        if args.step == "cells":
            print(" ".join(built_cells()))
        elif args.step == "layout":
            layout(args.cell, args.out or ROOT / "build" / "gds" / f"{args.cell}.gds")
        else:
            gds = args.gds or ROOT / "build" / "gds" / f"{args.cell}.gds"
            abstract(args.cell, gds, args.out or ROOT / "build" / "lef" / f"{args.cell}.lef")
    except (library.LibraryError, stick.DrawError, spice.SpiceError, lef.LefError, RuleError,
            lclayout.LayoutError, tech("row").RowError) as error:
        print(f"{args.step}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

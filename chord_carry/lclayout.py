"""lclayout runs and the adoption of their layouts into the row."""

import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from chord_carry import ROOT, spice, tech
from chord_carry.rules import Rules

TECH_FILE = ROOT / "tech" / "sg13g2_lclayout.py"

# lclayout takes the channel type from the first letter of the model name
MODEL_NAMES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

# one minute of one core per cell, placement attempts included
ATTEMPTS = 3
ROUTE_ITERATIONS = 200
TIMEOUT = 60
HASH_SEED = "0"


class LayoutError(Exception):
    pass


def venv():
    return Path(os.environ.get("LCLAYOUT_VENV") or ROOT / ".venv-lclayout")


def write_netlist(schematic, path, name=None):
    """The schematic's subcircuit with the model names that lclayout reads."""
    subckt = spice.read(schematic, name)
    lines = [f"* {subckt.name} for lclayout, written from {Path(schematic).name}",
             f".subckt {subckt.name} {' '.join(subckt.ports)}"]
    for device in subckt.devices:
        lines.append(f"M{device.name} {device.drain} {device.gate} {device.source} {device.bulk} "
                     f"{MODEL_NAMES[device.model]} w={device.w}u l={device.l}u")
    lines += [f".ends {subckt.name}", ""]
    Path(path).write_text("\n".join(lines))
    return subckt


@dataclass
class Run:
    cell: str
    folder: Path
    placed: bool = False
    routed: bool = False
    lvs: bool = False
    error: str = ""
    seconds: float = 0.0

    @property
    def gds(self):
        return self.folder / f"{self.cell}.gds"

    @property
    def placement(self):
        return self.folder / f"{self.cell}.place.json"


def run(schematic, folder, name=None, attempts=ATTEMPTS, iterations=ROUTE_ITERATIONS,
        timeout=TIMEOUT, placement=None, placer=None):
    """One lclayout run in folder; a time-out is a failure. A stored placement is reused."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "netlist.spice"
    subckt = write_netlist(schematic, netlist, name)
    result = Run(subckt.name, folder)
    for stale in (result.gds, result.placement, folder / "lclayout.log"):
        stale.unlink(missing_ok=True)
    if placement is not None:
        shutil.copyfile(placement, result.placement)

    command = venv() / "bin" / "lclayout"
    if not command.exists():
        raise LayoutError(f"{command} is missing; create the lclayout venv first")
    arguments = [str(command), "--cell", subckt.name, "--netlist", str(netlist),
                 "--tech", str(TECH_FILE), "--output-dir", str(folder),
                 "--placement-file", str(result.placement),
                 "--place-max-candidates", str(attempts), "--route-max-iter", str(iterations),
                 "--log", str(folder / "lclayout.log")]
    if placer:
        arguments += ["--placer", placer]
    # the string hash seed is fixed, yet lclayout's hierarchical placer and its
    # router still vary from run to run
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1",
                       OPENBLAS_NUM_THREADS="1", PYTHONHASHSEED=HASH_SEED)
    start = time.monotonic()
    try:
        process = subprocess.run(arguments, capture_output=True, text=True, timeout=timeout,
                                 env=environment)
    except subprocess.TimeoutExpired:
        process = None
    result.seconds = time.monotonic() - start
    (folder / "lclayout.err").write_text(process.stderr if process else "")

    log = folder / "lclayout.log"
    text = log.read_text() if log.exists() else ""
    result.placed = "Cell placement:" in text or result.placement.exists()
    result.routed = "Routing successful." in text
    result.lvs = "LVS result: SUCCESS" in text
    if process is None:
        result.error = f"timed out after {timeout} s"
    elif process.returncode != 0 or not result.gds.exists():
        result.error = failure(text, process)
    return result


def failure(log, process):
    routing = re.findall(r"Failed to route: (.*)", log)
    found = re.findall(r"ERROR: (.*)", log)
    if found:
        message = found[-1].strip()
        if routing:
            message = (f"routing failed on {len(routing)} placement(s), {routing[-1].strip()}; "
                       f"{message}")
        return message
    lines = [line for line in process.stderr.splitlines() if line.strip()]
    return lines[-1].strip() if lines else f"lclayout exited with {process.returncode}"


# adoption into the row

def adopt(gds, signal_pins, output, rules=None):
    """lclayout's cell on the row template, written to output; returns the width in sites."""
    row = tech("row")
    rules = rules or Rules()
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    cell.flatten(True)
    name = cell.name

    def shapes(layer_name):
        return cell.shapes(row.layer(layout, layer_name))

    boundary = row.region(layout, cell, "prBoundary").bbox()
    if boundary.empty():
        raise row.RowError(f"{name}: lclayout wrote no abutment box")
    labels = {}
    for shape in shapes("Metal1.text").each():
        if shape.is_text():
            labels[shape.text.string] = shape.text.trans.disp.to_p()
    for net in signal_pins:
        if net not in labels:
            raise row.RowError(f"{name}: lclayout placed no pin {net}")

    # lclayout's own boundary, wells, implants, taps and pins
    for index in layout.layer_indexes():
        texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
        for shape in texts:
            cell.shapes(index).erase(shape)
    for layer_name in ("prBoundary", "NWell", "pSD", "Metal1.pin"):
        shapes(layer_name).clear()
    landed = (row.region(layout, cell, "Activ") + row.region(layout, cell, "GatPoly")).merged()
    taps = [shape for shape in shapes("Cont").each()
            if not (db.Region(shape.polygon) - landed).is_empty()]
    for shape in taps:
        shapes("Cont").erase(shape)

    count = row.sites(boundary.width() * row.DBU)
    row.Template(rules).draw(layout, cell, count)
    width = count * row.um(row.SITE)

    complete_metal(layout, cell, rules, width, {net: labels[net] for net in signal_pins})

    metal = row.region(layout, cell, "Metal1").merged()
    for net in signal_pins:
        point = labels[net]
        marker = db.Region(db.Box(point - db.Vector(1, 1), point + db.Vector(1, 1)))
        pin = metal.interacting(marker)
        if pin.is_empty():
            raise row.RowError(f"{name}: pin {net} label lies on no Metal1")
        shapes("Metal1.pin").insert(pin)
        shapes("Metal1.text").insert(db.Text(net, db.Trans(db.Vector(point))))

    row.check_margins(layout, cell, rules)
    row.check_landings(layout, cell, signal_pins, rules)
    check_taps(layout, cell, rules)
    check_grid(layout, cell, rules)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    return count


def on_grid(box, grid):
    """The box grown outwards to the drawing grid."""
    return db.Box(box.left // grid * grid, box.bottom // grid * grid,
                  -(-box.right // grid) * grid, -(-box.top // grid) * grid)


def check_grid(layout, cell, rules):
    """Every polygon vertex on the drawing grid of the kit's Offgrid checks."""
    grid = rules.dbu("grid")
    for index in layout.layer_indexes():
        marks = db.Region(cell.begin_shapes_rec(index)).grid_check(grid, grid)
        if not marks.is_empty():
            spot = marks.bbox().p1
            raise tech("row").RowError(
                f"{cell.name}: layer {layout.get_info(index)} leaves the {grid} nm grid "
                f"at ({spot.x}, {spot.y})")


def check_taps(layout, cell, rules):
    """GatPoly keeps Gat.d from the tap Activ, which check_margins leaves out with the rails."""
    row = tech("row")
    width = row.region(layout, cell, "prBoundary").bbox().right
    tap = row.um(row.TAP)
    bands = db.Region()
    for centre in (0, row.um(row.HEIGHT)):
        bands.insert(db.Box(0, centre - tap, width, centre + tap))
    taps = row.region(layout, cell, "Activ") & bands
    near = row.region(layout, cell, "GatPoly").overlapping(taps.sized(rules.dbu("Gat.d")))
    if not near.is_empty():
        raise row.RowError(f"{cell.name}: GatPoly {near.bbox()} is closer than Gat.d to a tap")


def complete_metal(layout, cell, rules, width, pins):
    """Metal1 end caps on contacts, pin landings and minimum areas, each kept M1.b from other nets."""
    row = tech("row")
    name = cell.name
    target = cell.shapes(row.layer(layout, "Metal1"))
    grid = rules.dbu("grid")
    space = rules.dbu("M1.b")
    cap = rules.dbu("M1.c1")
    low = row.um(row.EDGE_M1_WIDE)
    high = width - low

    def legal(box, own):
        if box.left < low or box.right > high:
            return False
        metal = row.region(layout, cell, "Metal1").merged()
        others = metal - metal.interacting(own)
        grown = (own + db.Region(box)).merged()
        return others.interacting(grown.sized(space - 1)).is_empty()

    def add(candidates, own, what):
        metal = row.region(layout, cell, "Metal1")
        candidates = [on_grid(box, grid) for box in candidates]
        for box in sorted(candidates, key=lambda box: (db.Region(box) - metal).area()):
            if legal(box, own):
                target.insert(box)
                return
        raise row.RowError(f"{name}: no room for {what} within M1.b")

    # end caps
    for contact in row.region(layout, cell, "Cont").each():
        box = contact.bbox()
        metal = row.region(layout, cell, "Metal1")
        across = box.enlarged(cap, 0)
        along = box.enlarged(0, cap)
        if (db.Region(across) - metal).is_empty() or (db.Region(along) - metal).is_empty():
            continue
        add([across, along], metal.merged().interacting(db.Region(box)),
            f"the Metal1 end cap of Cont {box}")

    # landings on the Metal2 tracks
    dx, dy = row.landing(rules)
    site = row.um(row.SITE)
    for net, point in pins.items():
        metal = row.region(layout, cell, "Metal1").merged()
        marker = db.Region(db.Box(point - db.Vector(1, 1), point + db.Vector(1, 1)))
        pin = metal.interacting(marker)
        if not pin.sized(1 - dx // 2, 1 - dy // 2, 2).interacting(
                db.Edges([db.Edge(x, pin.bbox().bottom, x, pin.bbox().top)
                          for x in range(0, width + 1, site)])).is_empty():
            continue
        outline = pin.bbox()
        candidates = []
        for track in range(site, width, site):
            for bottom in range(outline.bottom - dy, outline.top + 1, 10):
                pad = db.Box(track - dx // 2, bottom, track + dx // 2, bottom + dy)
                reach = db.Box(min(pad.left, outline.center().x), bottom,
                               max(pad.right, outline.center().x), bottom + dy)
                overlap = pin & db.Region(reach)
                if not overlap.is_empty() and overlap.bbox().height() >= rules.dbu("M1.a"):
                    candidates.append(reach)
        add(candidates, pin, f"a Via1 landing of pin {net}")

    # minimum areas
    least = round(rules["M1.d"] / row.DBU ** 2)
    for polygon in row.region(layout, cell, "Metal1").merged().each():
        if polygon.area() >= least:
            continue
        box = polygon.bbox()
        grow_y = -(-least // box.width()) - box.height()
        grow_x = -(-least // box.height()) - box.width()
        add([box.enlarged(0, (grow_y + 1) // 2), box.enlarged((grow_x + 1) // 2, 0),
             db.Box(box.left, box.bottom - grow_y, box.right, box.top),
             db.Box(box.left, box.bottom, box.right, box.top + grow_y),
             db.Box(box.left - grow_x, box.bottom, box.right, box.top),
             db.Box(box.left, box.bottom, box.right + grow_x, box.top)],
            db.Region(polygon), f"the Metal1 area of {box}")


def build(name, out, cells_dir=None):
    """A cell of method lclayout, rebuilt from its stored placement."""
    cells_dir = Path(cells_dir) if cells_dir else ROOT / "cells"
    schematic = cells_dir / f"{name}.spice"
    folder = ROOT / "build" / "lclayout" / name
    result = run(schematic, folder, name, placement=cells_dir / f"{name}.place.json")
    if result.error or not (result.routed and result.lvs):
        raise LayoutError(f"{name}: lclayout did not rebuild the stored placement: "
                          f"{result.error or 'no routing or LVS success in its log'}")
    pins = [port for port in spice.read(schematic, name).ports if port not in ("VDD", "VSS")]
    adopt(result.gds, pins, out)
    return out

"""Stick-diagram generator: draws a row cell from cells/CELL.draw.py in klayout.db.

A drawing lists gate columns left to right, each an NMOS and a PMOS device of
the schematic. Diffusion between neighbours is shared where they share a net,
and "break" between two columns ends both diffusions. A column marked "split"
cuts its poly between the two devices, so each takes its own gate net, and one
marked "flip" turns the devices that start a strip end for end. Fingers of one
strip may differ in width. A path point marked "pass" crosses its own diffusion
without a contact, and cN is the middle of gate column N, for Metal1 that
runs over a gate without contacting it.
Metal1 runs on rows ROW_PITCH apart, y = row_y(k); the nets, widths and
contacts come from the schematic and the paths of the drawing. A jumper joins
two points of a net's Metal1 through Via1 and a vertical piece of Metal2 on a
Metal2 track; a horizontal piece needs the mark "horizontal".
"""

import runpy
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from chord_carry import ROOT, spice, tech
from chord_carry.rules import DBU, Rules

row = tech("row")

RAILS = {"n": "VSS", "p": "VDD"}
ROWS = 8
GATE_ROW = 3


class DrawError(Exception):
    pass


um = row.um


def box_text(box):
    return f"({box.left * DBU:.3f}, {box.bottom * DBU:.3f}; {box.right * DBU:.3f}, {box.top * DBU:.3f})"


BREAK = "break"
SPLIT = "split"
FLIP = "flip"
PASS = "pass"
HORIZONTAL = "horizontal"

# poly bridges outside the Metal1 rows: above the PMOS or below the NMOS fingers
EDGE_BRIDGES = ("top", "bottom")


@dataclass
class Region:
    """A diffusion region between gate columns (or at a strip's end), in dbu."""
    index: int
    nets: dict = field(default_factory=dict)
    extra: int = 0
    left: int = 0
    right: int = 0
    centre_x: int = 0
    left_column: int = None
    right_column: int = None

    @property
    def end(self):
        return self.left_column is None or self.right_column is None


@dataclass
class Drawing:
    name: str
    columns: list
    paths: dict
    gates: dict
    pins: dict
    bridges: list = field(default_factory=list)
    space: dict = field(default_factory=dict)
    pads: dict = field(default_factory=dict)
    jumpers: dict = field(default_factory=dict)


def load_drawing(path):
    path = Path(path)
    if not path.exists():
        raise DrawError(f"drawing {path} is missing")
    values = runpy.run_path(str(path))
    for key in ("columns", "paths", "gates", "pins"):
        if key not in values:
            raise DrawError(f"{path.name} has no {key}")
    return Drawing(path.name.split(".")[0], values["columns"], values["paths"], values["gates"],
                   values["pins"], values.get("bridges", []), values.get("space", {}),
                   values.get("pads", {}), values.get("jumpers", {}))


class Generator:
    def __init__(self, drawing, schematic, rules=None):
        self.drawing = drawing
        self.schematic = schematic
        self.rules = rules or Rules()
        rules = self.rules
        self.wire = rules.dbu("M1.a")
        self.pitch = rules.dbu("M1.a") + rules.dbu("M1.b")
        self.cont = rules.dbu("Cnt.a")
        self.gate = rules.dbu("Gat.a")
        self.pad = self.cont + 2 * rules.dbu("Cnt.d")
        self.endcap = rules.dbu("M1.c1")
        # gate contacts on GATE_ROW clear the widest NMOS finger by Cnt.e
        self.gate_row = um(row.NMOS_Y[1]) + rules.dbu("Cnt.e") + self.cont // 2
        self.parse_columns()
        self.check_devices()

    def parse_columns(self):
        """Gate columns, the columns that follow a break, and the split columns."""
        self.columns, self.breaks, self.split, self.flip = [], [], set(), set()
        for entry in self.drawing.columns:
            if entry == BREAK:
                if not self.columns or (self.breaks and self.breaks[-1] == len(self.columns)):
                    raise DrawError(f"{self.drawing.name}: a break must stand between two columns")
                self.breaks.append(len(self.columns))
                continue
            for mark in entry[2:]:
                if mark not in (SPLIT, FLIP):
                    raise DrawError(f"{self.drawing.name}: column g{len(self.columns) + 1} is marked {mark!r}")
                (self.split if mark == SPLIT else self.flip).add(len(self.columns))
            self.columns.append(tuple(entry[:2]))
        if self.breaks and self.breaks[-1] == len(self.columns):
            raise DrawError(f"{self.drawing.name}: a break must stand between two columns")

    # rows and columns
    def row_y(self, index):
        if index == "rail":
            raise DrawError("a rail is not a row")
        if not 0 <= index < ROWS:
            raise DrawError(f"{self.drawing.name}: row {index} is outside 0 to {ROWS - 1}")
        return self.gate_row + (index - GATE_ROW) * self.pitch

    def check_devices(self):
        drawn = []
        for number, column in enumerate(self.columns, 1):
            if len(column) != 2:
                raise DrawError(f"{self.drawing.name}: column g{number} must name an NMOS and a PMOS")
            for name in column:
                if name is None:
                    continue
                try:
                    self.schematic.device(name)
                except spice.SpiceError:
                    raise DrawError(f"{self.drawing.name}: device {name} of column g{number} "
                                    f"is not in the schematic") from None
                drawn.append(name)
        if len(drawn) != len(set(drawn)):
            raise DrawError(f"{self.drawing.name}: a device is drawn twice")
        missing = [device.name for device in self.schematic.devices if device.name not in drawn]
        if missing:
            raise DrawError(f"{self.drawing.name}: schematic devices {', '.join(missing)} are not drawn")

    def device(self, column, kind):
        name = self.columns[column][0 if kind == "n" else 1]
        if name is None:
            return None
        device = self.schematic.device(name)
        if device.kind != kind:
            raise DrawError(f"{self.drawing.name}: {name} is not {kind}MOS but sits in the {kind}MOS row")
        return device

    def make_regions(self):
        """Regions d0..dN left to right; a break adds one, so each strip has two ends."""
        regions = [Region(0)]
        self.left_region, self.right_region = [], []
        for column in range(len(self.columns)):
            if column in self.breaks:
                regions.append(Region(len(regions)))
            regions[-1].right_column = column
            self.left_region.append(regions[-1].index)
            regions.append(Region(len(regions), left_column=column))
            self.right_region.append(regions[-1].index)
        return regions

    def diffusion(self):
        """Nets of the regions in both rows."""
        count = len(self.columns)
        regions = self.make_regions()
        for kind in "np":
            nets = {}
            for column in range(count):
                device = self.device(column, kind)
                if device is None:
                    continue
                ends = [device.drain, device.source]
                left = nets.get(self.left_region[column])
                if left is None:
                    # the end that the next device shares goes right
                    joined = column + 1 < count and column + 1 not in self.breaks
                    after = self.device(column + 1, kind) if joined else None
                    shared = [net for net in ends if after and net in (after.drain, after.source)]
                    left = ends[0] if not shared or shared[0] == ends[1] else ends[1]
                    if column in self.flip:
                        left = ends[1] if left == ends[0] else ends[0]
                if left not in ends:
                    raise DrawError(f"{self.drawing.name}: {device.name} shares no diffusion with its "
                                    f"left neighbour (net {left}); put a break between them")
                nets[self.left_region[column]] = left
                nets[self.right_region[column]] = ends[1] if left == ends[0] else ends[0]
            for index, net in nets.items():
                regions[index].nets[kind] = net
        return regions

    # geometry
    def side(self, y):
        return "n" if y < um(row.NWELL_BOTTOM) else "p"

    def finger(self, kind, width):
        if kind == "n":
            return um(row.NMOS_Y[0]), um(row.NMOS_Y[0]) + width
        return um(row.PMOS_Y[1]) - width, um(row.PMOS_Y[1])

    def build(self):
        rules = self.rules
        drawing = self.drawing
        self.regions = self.diffusion()
        count = len(self.columns)

        # widths per column
        self.spans = {}
        for column in range(count):
            for kind in "np":
                device = self.device(column, kind)
                if device is not None:
                    self.spans[(column, kind)] = self.finger(kind, um(device.w))

        # which regions take contacts, from the paths
        wanted = self.contacts_wanted()

        # x of gates and regions
        gate_gap = {True: 2 * rules.dbu("Cnt.f") + self.cont, False: rules.dbu("Gat.b")}
        end_width = rules.dbu("Cnt.c") + self.cont + rules.dbu("Cnt.f")
        break_extra = [0] * len(self.breaks)
        self.break_shift = [0] * len(self.breaks)
        for key, value in drawing.space.items():
            if key.startswith("b"):
                number = int(key[1:])
                if not 1 <= number <= len(self.breaks):
                    raise DrawError(f"{drawing.name}: space names {key}, which does not exist")
                # (extra, shift) moves a wire that climbs through the break off its middle
                extra, shift = value if isinstance(value, tuple) else (value, 0)
                break_extra[number - 1] = um(extra)
                self.break_shift[number - 1] = um(shift)
                continue
            index = int(key[1:])
            if index >= len(self.regions):
                raise DrawError(f"{drawing.name}: space names {key}, which does not exist")
            self.regions[index].extra = um(value)
        x = row.activ_margin(rules)
        self.gate_x = []
        breaks = iter(break_extra)
        for index, region in enumerate(self.regions):
            contacted = any(wanted.get((index, kind)) for kind in "np")
            width = end_width if region.end else gate_gap[contacted]
            width += region.extra
            region.left = x
            region.right = x + width
            # end contacts stay at the outer edge, so extra space goes next to the gate
            if region.left_column is None:
                region.centre_x = x + rules.dbu("Cnt.c") + self.cont // 2
            elif region.right_column is None:
                region.centre_x = x + width - rules.dbu("Cnt.c") - self.cont // 2
            else:
                region.centre_x = x + width // 2
            x += width
            if region.right_column is not None:
                self.gate_x.append(x + self.gate // 2)
                x += self.gate
            elif index < len(self.regions) - 1:
                x += rules.dbu("Act.b") + next(breaks)
        self.content = x + row.activ_margin(rules)
        self.sites = row.sites(self.content * DBU)

        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(drawing.name)
        self.shapes = {name: db.Region() for name in ("Activ", "GatPoly", "Cont", "Metal1")}
        self.net_metal = {}
        self.gate_contacts = {}
        self.gate_cont = db.Region()
        self.draw_diffusion(wanted)
        self.draw_gates()
        self.draw_paths()
        self.draw_jumpers()
        self.draw_pins()
        self.check()
        return self.finish()

    def path_points(self, net, path):
        """(ref, row, passing) of each point; a point marked "pass" takes no contact."""
        found = []
        for point in path:
            if len(point) == 3 and point[2] == PASS:
                found.append((point[0], point[1], True))
            elif len(point) == 2:
                found.append((point[0], point[1], False))
            else:
                raise DrawError(f"{self.drawing.name}: path of {net} has the point {point!r}")
        return found

    def contacts_wanted(self):
        """(region, side) -> rows where a path of the region's net puts a contact."""
        wanted = {}
        for net, paths in self.drawing.paths.items():
            for path in paths:
                path = self.path_points(net, path)
                for number, (ref, row_index, passing) in enumerate(path):
                    if row_index == "rail" or not ref.startswith("d"):
                        continue
                    index = int(ref[1:])
                    if index >= len(self.regions):
                        raise DrawError(f"{self.drawing.name}: path of {net} names {ref}, which does not exist")
                    y = self.row_y(row_index)
                    kind = self.side(y)
                    # a point over the region's own diffusion takes a contact, one beside it does not
                    if self.regions[index].nets.get(kind) == net and not passing:
                        bottom, top = self.region_span(index, kind)
                        if bottom <= y <= top:
                            wanted.setdefault((index, kind), set()).add(row_index)
                    # straps passing over their own diffusion take contacts on the way
                    if number + 1 < len(path) and path[number + 1][0] == ref:
                        other = path[number + 1][1]
                        if other == "rail":
                            continue
                        for between in range(min(row_index, other), max(row_index, other) + 1):
                            side = self.side(self.row_y(between))
                            if self.regions[index].nets.get(side) == net:
                                wanted.setdefault((index, side, "passing"), set()).add(between)
        return wanted

    def region_span(self, index, kind):
        region = self.regions[index]
        spans = [self.spans[(column, kind)] for column in (region.left_column, region.right_column)
                 if (column, kind) in self.spans]
        return min(span[0] for span in spans), max(span[1] for span in spans)

    def add_metal(self, net, box):
        self.net_metal.setdefault(net, db.Region()).insert(box)

    def contact_pad(self, net, x, y, orientation="horizontal"):
        half = self.cont // 2
        self.shapes["Cont"].insert(db.Box(x - half, y - half, x + half, y + half))
        if orientation == "horizontal":
            self.add_metal(net, db.Box(x - half - self.endcap, y - half, x + half + self.endcap, y + half))
        else:
            self.add_metal(net, db.Box(x - half, y - half - self.endcap, x + half, y + half + self.endcap))

    def width(self, column, kind):
        if column is None or (column, kind) not in self.spans:
            return None
        bottom, top = self.spans[(column, kind)]
        return top - bottom

    def draw_diffusion(self, wanted):
        rules = self.rules
        enclosure = rules.dbu("Cnt.c")
        step = rules.dbu("Gat.e")
        half = self.cont // 2
        gate = self.gate // 2
        count = len(self.columns)

        # a wider finger stops Gat.e short of a narrower neighbour's gate, so that
        # the narrower one keeps its own width next to its channel
        for kind in "np":
            for column in range(count):
                if (column, kind) not in self.spans:
                    continue
                bottom, top = self.spans[(column, kind)]
                width = top - bottom
                left_region = self.regions[self.left_region[column]]
                right_region = self.regions[self.right_region[column]]
                left, right = left_region.left, right_region.right
                neighbour = self.width(left_region.left_column, kind)
                if neighbour is not None and neighbour < width:
                    left = self.gate_x[left_region.left_column] + gate + step
                neighbour = self.width(right_region.right_column, kind)
                if neighbour is not None and neighbour < width:
                    right = self.gate_x[right_region.right_column] - gate - step
                self.shapes["Activ"].insert(db.Box(left, bottom, right, top))
        activ = self.shapes["Activ"].merged()

        for kind in "np":
            for index, region in enumerate(self.regions):
                if kind not in region.nets:
                    continue
                net = region.nets[kind]
                bottom, top = self.region_span(index, kind)
                rows = wanted.get((index, kind), set())
                passing = wanted.get((index, kind, "passing"), set())
                for row_index in sorted(rows | passing):
                    y = self.row_y(row_index)
                    orientation, shift = self.contact_place(index, row_index)
                    x = region.centre_x + shift
                    room = db.Region(db.Box(x - half - enclosure, y - half - enclosure,
                                            x + half + enclosure, y + half + enclosure))
                    if not (room - activ).is_empty():
                        if row_index in rows:
                            raise DrawError(
                                f"{self.drawing.name}: Cnt.c: contact of {net} at d{index} row {row_index} "
                                f"(y {y * DBU:.3f}) does not fit in the {kind}MOS diffusion "
                                f"y {bottom * DBU:.3f} to {top * DBU:.3f}")
                        continue
                    self.contact_pad(net, x, y, orientation)

    def contact_place(self, index, row_index):
        """Orientation of a diffusion contact's pad, and its shift off the region's middle."""
        value = self.drawing.pads.get(f"d{index}/{row_index}", "horizontal")
        orientation, shift = value if isinstance(value, tuple) else (value, 0)
        if orientation not in ("horizontal", "vertical"):
            raise DrawError(f"{self.drawing.name}: pad d{index}/{row_index} is {orientation!r}")
        return orientation, um(shift)

    def gate_net(self, column, side=None):
        """The gate net of a column, or of one side of a split column."""
        if column in self.split:
            if side is None:
                raise DrawError(f"{self.drawing.name}: column g{column + 1} is split; name its side")
            device = self.device(column, side)
            if device is None:
                raise DrawError(f"{self.drawing.name}: split column g{column + 1} has no {side}MOS")
            return device.gate
        nets = {device.gate for device in (self.device(column, "n"), self.device(column, "p")) if device}
        if len(nets) != 1:
            raise DrawError(f"{self.drawing.name}: column g{column + 1} joins gates of "
                            f"{', '.join(sorted(nets))}; mark it split")
        return nets.pop()

    def part(self, column, side):
        """The poly piece of a column that a contact or bridge on this side reaches."""
        return (column, side if column in self.split else None)

    def bridge_y(self, place):
        """Bottom and top of a bridge's poly."""
        rules = self.rules
        if place == "top":
            bottom = um(row.PMOS_Y[1]) + rules.dbu("Gat.d")
            top = um(row.HEIGHT - row.TAP) - rules.dbu("Gat.d")
        elif place == "bottom":
            bottom = um(row.TAP) + rules.dbu("Gat.d")
            top = um(row.NMOS_Y[0]) - rules.dbu("Gat.d")
        else:
            y = self.row_y(place)
            return y - self.pad // 2, y + self.pad // 2
        if top - bottom < self.gate:
            self.fail("Gat.a", f"no room for a {place} bridge")
        return bottom, top

    def bridge_side(self, place):
        if place == "top":
            return "p"
        if place == "bottom":
            return "n"
        return self.side(self.row_y(place))

    def draw_gates(self):
        rules = self.rules
        extension = rules.dbu("Gat.c")
        half = self.gate // 2
        count = len(self.columns)
        jog = (self.pad - self.gate) // 2

        # gate contacts, then bridges; a split column's stems reach what touches them
        reach = {}
        contacts = []
        for name, spec in self.drawing.gates.items():
            column = int(name[1:]) - 1
            if not 0 <= column < count:
                raise DrawError(f"{self.drawing.name}: gate {name} does not exist")
            row_index, place = spec[0], spec[1]
            orientation = spec[2] if len(spec) > 2 else "horizontal"
            y = self.row_y(row_index)
            side = self.side(y)
            net = self.gate_net(column, side if column in self.split else None)
            x = self.gate_x[column]
            if place == "left":
                x -= jog
            elif place == "right":
                x += jog
            elif isinstance(place, str) and place.startswith("d"):
                x = self.regions[int(place[1:])].centre_x
            elif place != "centre":
                raise DrawError(f"{self.drawing.name}: gate {name} has placement {place!r}")
            contacts.append((name, column, side, net, x, y, place, orientation))
            reach.setdefault(self.part(column, side), []).append((y - self.pad // 2, y + self.pad // 2))

        bridges = []
        for first, last, place in self.drawing.bridges:
            left, right = int(first[1:]) - 1, int(last[1:]) - 1
            if not 0 <= left < right < count:
                raise DrawError(f"{self.drawing.name}: bridge {first}-{last} does not join two columns")
            side = self.bridge_side(place)
            nets = {self.gate_net(column, side if column in self.split else None)
                    for column in range(left, right + 1)}
            if len(nets) != 1:
                raise DrawError(f"{self.drawing.name}: bridge {first}-{last} joins gates of several nets")
            bottom, top = self.bridge_y(place)
            bridges.append((left, right, side, bottom, top))
            for column in range(left, right + 1):
                reach.setdefault(self.part(column, side), []).append((bottom, top))

        for column in range(count):
            x = self.gate_x[column]
            spans = {kind: self.spans[(column, kind)] for kind in "np" if (column, kind) in self.spans}
            if column not in self.split:
                bottom = min(span[0] for span in spans.values()) - extension
                top = max(span[1] for span in spans.values()) + extension
                self.shapes["GatPoly"].insert(db.Box(x - half, bottom, x + half, top))
                continue
            ends = reach.get((column, "n"), []) + [(spans["n"][1] + extension,) * 2]
            self.shapes["GatPoly"].insert(db.Box(x - half, spans["n"][0] - extension, x + half,
                                                 max(end[1] for end in ends)))
            ends = reach.get((column, "p"), []) + [(spans["p"][0] - extension,) * 2]
            self.shapes["GatPoly"].insert(db.Box(x - half, min(end[0] for end in ends), x + half,
                                                 spans["p"][1] + extension))

        for left, right, _, bottom, top in bridges:
            self.shapes["GatPoly"].insert(db.Box(self.gate_x[left] - half, bottom,
                                                 self.gate_x[right] + half, top))

        for name, column, side, net, x, y, place, orientation in contacts:
            if place in ("left", "right", "centre"):
                self.shapes["GatPoly"].insert(db.Box(x - self.pad // 2, y - self.pad // 2,
                                                     x + self.pad // 2, y + self.pad // 2))
            self.contact_pad(net, x, y, orientation)
            self.gate_contacts[name] = (x, y)
            self.gate_cont.insert(db.Box(x - self.cont // 2, y - self.cont // 2,
                                         x + self.cont // 2, y + self.cont // 2))

        # every piece of poly reaches a contact, through bridges where needed
        group = {}

        def find(part):
            while group.setdefault(part, part) != part:
                part = group[part]
            return part

        for left, right, side, _, _ in bridges:
            for column in range(left, right):
                group[find(self.part(column, side))] = find(self.part(column + 1, side))
        contacted = {find(self.part(column, side)) for _, column, side, *_ in contacts}
        for column in range(count):
            for side in ("n", "p") if column in self.split else (None,):
                if find((column, side)) not in contacted:
                    where = f"g{column + 1}" + (f" ({side}MOS side)" if side else "")
                    raise DrawError(f"{self.drawing.name}: gate {where} "
                                    f"({self.gate_net(column, side)}) takes no contact")

    def point(self, net, ref, row_index):
        if ref.startswith("d"):
            x = self.regions[int(ref[1:])].centre_x
        elif ref.startswith("g"):
            if ref not in self.gate_contacts:
                raise DrawError(f"{self.drawing.name}: path of {net} names {ref}, which has no contact")
            x = self.gate_contacts[ref][0]
        elif ref.startswith("c"):
            number = int(ref[1:])
            if not 1 <= number <= len(self.columns):
                raise DrawError(f"{self.drawing.name}: path of {net} names {ref}, which does not exist")
            x = self.gate_x[number - 1]
        elif ref.startswith("t"):
            number = int(ref[1:])
            if not 0 <= number <= self.sites:
                raise DrawError(f"{self.drawing.name}: path of {net} names {ref}, which is outside the cell")
            x = number * um(row.SITE)
        elif ref.startswith("b"):
            number = int(ref[1:])
            if not 1 <= number <= len(self.breaks):
                raise DrawError(f"{self.drawing.name}: path of {net} names {ref}, which does not exist")
            column = self.breaks[number - 1]
            left = self.regions[self.right_region[column - 1]]
            right = self.regions[self.left_region[column]]
            x = (left.right + right.left) // 2 + self.break_shift[number - 1]
        else:
            raise DrawError(f"{self.drawing.name}: path of {net} names {ref!r}")
        if row_index == "rail":
            y = 0 if net == "VSS" else um(row.HEIGHT)
            if net not in RAILS.values():
                raise DrawError(f"{self.drawing.name}: only VDD and VSS reach a rail, not {net}")
        else:
            y = self.row_y(row_index)
        return x, y

    def draw_paths(self):
        half = self.wire // 2
        for net, paths in self.drawing.paths.items():
            for path in paths:
                points = [self.point(net, ref, row_index)
                          for ref, row_index, _ in self.path_points(net, path)]
                if len(points) == 1:
                    x, y = points[0]
                    self.add_metal(net, db.Box(x - half, y - half, x + half, y + half))
                for (x1, y1), (x2, y2) in zip(points, points[1:]):
                    if x1 != x2 and y1 != y2:
                        raise DrawError(f"{self.drawing.name}: path of {net} bends between "
                                        f"({x1 * DBU:.3f}, {y1 * DBU:.3f}) and ({x2 * DBU:.3f}, {y2 * DBU:.3f})")
                    self.add_metal(net, db.Box(min(x1, x2) - half, min(y1, y2) - half,
                                               max(x1, x2) + half, max(y1, y2) + half))

    def jumper_ends(self, net, entry):
        """Both ends of a jumper in dbu, and whether it is marked horizontal."""
        name = self.drawing.name
        if not isinstance(entry, (tuple, list)) or len(entry) not in (2, 3):
            raise DrawError(f"{name}: jumper of {net} is {entry!r}, not two path points")
        if len(entry) == 3 and entry[2] != HORIZONTAL:
            raise DrawError(f"{name}: jumper of {net} is marked {entry[2]!r}")
        ends = []
        for end in entry[:2]:
            # (ref, row) or (ref, row, offset in um), the offset moving the Via1 off the row
            if (not isinstance(end, (tuple, list)) or len(end) not in (2, 3) or not isinstance(end[0], str)
                    or isinstance(end[1], bool) or not isinstance(end[1], int)
                    or (len(end) == 3 and not isinstance(end[2], (int, float)))):
                raise DrawError(f"{name}: jumper of {net} has the end {end!r}")
            x, y = self.point(net, end[0], end[1])
            ends.append((x, y + (um(end[2]) if len(end) == 3 else 0)))
        return ends, len(entry) == 3

    def draw_jumpers(self):
        rules = self.rules
        name = self.drawing.name
        site = um(row.SITE)
        via = rules.dbu("V1.a")
        width = max(rules.dbu("M2.a"), via + 2 * rules.dbu("M2.c"))
        reach = via // 2 + rules.dbu("M2.c1")
        land_x, land_y = row.landing(rules)
        pin_tracks = {spec[0]: pin for pin, spec in self.drawing.pins.items()}
        self.metal2, self.vias, self.jumpers, self.metal2_notes = {}, {}, [], []
        if not isinstance(self.drawing.jumpers, dict):
            raise DrawError(f"{name}: jumpers must map nets to lists of jumpers")

        for net, entries in self.drawing.jumpers.items():
            if not isinstance(entries, (list, tuple)):
                raise DrawError(f"{name}: jumpers of {net} must be a list")
            for entry in entries:
                ends, horizontal = self.jumper_ends(net, entry)
                (x1, y1), (x2, y2) = ends
                for x, y in ends:
                    if x % site:
                        self.fail("track", f"jumper of {net} ends at x {x * DBU:.3f} um, "
                                           f"{(x % site) * DBU:.3f} um off the Metal2 tracks")
                    if x // site in pin_tracks:
                        self.fail("track", f"jumper of {net} lands on track {x // site} "
                                           f"(x {x * DBU:.3f} um), which holds pin {pin_tracks[x // site]}")
                if horizontal:
                    if y1 != y2 or x1 == x2:
                        self.fail("track", f"horizontal Metal2 of {net} does not run along one row")
                    left, right = min(x1, x2), max(x1, x2)
                    box = db.Box(left - reach, y1 - width // 2, right + reach, y1 + width // 2)
                    tracks = ", ".join(str(track) for track in range(left // site, right // site + 1))
                    self.metal2_notes.append(
                        f"horizontal Metal2 of {net} at y {y1 * DBU:.3f} um, {box.width() * DBU:.3f} um "
                        f"long, crosses tracks {tracks}")
                else:
                    if x1 != x2 or y1 == y2:
                        self.fail("track", f"jumper of {net} from ({x1 * DBU:.3f}, {y1 * DBU:.3f}) to "
                                           f"({x2 * DBU:.3f}, {y2 * DBU:.3f}) is not vertical")
                    box = db.Box(x1 - width // 2, min(y1, y2) - reach, x1 + width // 2, max(y1, y2) + reach)
                    self.metal2_notes.append(
                        f"Metal2 jumper of {net} on track {x1 // site} (x {x1 * DBU:.3f} um), "
                        f"y {box.bottom * DBU:.3f} to {box.top * DBU:.3f} um")
                self.metal2.setdefault(net, db.Region()).insert(box)
                for x, y in ends:
                    self.vias.setdefault(net, db.Region()).insert(
                        db.Box(x - via // 2, y - via // 2, x + via // 2, y + via // 2))
                    self.add_metal(net, db.Box(x - land_x // 2, y - land_y // 2, x + land_x // 2, y + land_y // 2))
                self.jumpers.append((net, ends))

    def draw_pins(self):
        width, height = row.landing(self.rules)
        self.labels = {}
        for net, spec in self.drawing.pins.items():
            track, row_index = spec[0], spec[1]
            offset = um(spec[2]) if len(spec) > 2 else 0
            x = track * um(row.SITE)
            y = self.row_y(row_index) + offset
            self.add_metal(net, db.Box(x - width // 2, y - height // 2, x + width // 2, y + height // 2))
            self.labels[net] = (x, y)
        ports = [port for port in self.schematic.ports if port not in RAILS.values()]
        for port in ports:
            if port not in self.labels:
                raise DrawError(f"{self.drawing.name}: port {port} has no pin")

    # rule checks on the drawn shapes
    def fail(self, rule, text):
        raise DrawError(f"{self.drawing.name}: {rule}: {text}")

    def check(self):
        rules = self.rules
        metal = {net: shapes.merged() for net, shapes in self.net_metal.items()}
        rails = {"VSS": db.Box(0, -um(row.RAIL), self.sites * um(row.SITE), um(row.RAIL)),
                 "VDD": db.Box(0, um(row.HEIGHT) - um(row.RAIL), self.sites * um(row.SITE),
                               um(row.HEIGHT) + um(row.RAIL))}
        for net, box in rails.items():
            metal.setdefault(net, db.Region()).insert(box)
            metal[net].merge()

        self.check_layer("Metal1", metal, "M1.a", "M1.b", "M1.d", opens=True)

        self.check_metal2()

        # contacts
        conts = self.shapes["Cont"]
        for pair in conts.space_check(rules.dbu("Cnt.b")).each():
            self.fail("Cnt.b", f"contacts closer than {rules['Cnt.b']} um at {box_text(pair.bbox())}")
        poly = self.shapes["GatPoly"].merged()
        activ = self.shapes["Activ"].merged()
        diffusion_conts = conts - self.gate_cont

        # poly on Activ only as a straight gate, contacts on Activ or GatPoly.
        # Gat.d measures gaps between shapes, so overlap must be caught here.
        columns = db.Region()
        for x in self.gate_x:
            columns.insert(db.Box(x - self.gate // 2, -um(row.RAIL), x + self.gate // 2,
                                  um(row.HEIGHT + row.RAIL)))
        for polygon in (poly - columns).interacting(activ).each():
            self.fail("Gat.f", f"poly {box_text(polygon.bbox())} touches Activ outside a gate column")
        for contact in (self.gate_cont - poly).each():
            self.fail("Cnt.g", f"gate contact {box_text(contact.bbox())} does not land on GatPoly")
        for contact in (diffusion_conts - activ).each():
            self.fail("Cnt.g", f"diffusion contact {box_text(contact.bbox())} does not land on Activ")

        for contact in diffusion_conts.interacting(poly).each():
            self.fail("Cnt.f", f"diffusion contact {box_text(contact.bbox())} lies on poly")
        for pair in diffusion_conts.separation_check(poly, rules.dbu("Cnt.f")).each():
            self.fail("Cnt.f", f"diffusion contact {box_text(pair.first.bbox())} is under "
                               f"{rules['Cnt.f']} um from poly")
        for pair in self.gate_cont.separation_check(activ, rules.dbu("Cnt.e")).each():
            self.fail("Cnt.e", f"gate contact {box_text(pair.first.bbox())} is under "
                               f"{rules['Cnt.e']} um from Activ")

        # poly
        for pair in poly.space_check(rules.dbu("Gat.b")).each():
            self.fail("Gat.b", f"poly closer than {rules['Gat.b']} um at {box_text(pair.bbox())}")
        for pair in poly.width_check(rules.dbu("Gat.a")).each():
            self.fail("Gat.a", f"poly narrower than {rules['Gat.a']} um at {box_text(pair.bbox())}")
        for pair in poly.separation_check(activ, rules.dbu("Gat.d")).each():
            self.fail("Gat.d", f"poly {box_text(pair.first.bbox())} is under {rules['Gat.d']} um from Activ")
        for polygon in poly.each():
            nets = set()
            for column, x in enumerate(self.gate_x):
                for kind in "np":
                    if (column, kind) not in self.spans:
                        continue
                    bottom, top = self.spans[(column, kind)]
                    if not (db.Region(polygon) & db.Region(db.Box(x - 1, bottom, x + 1, top))).is_empty():
                        nets.add(self.gate_net(column, kind if column in self.split else None))
            if len(nets) > 1:
                self.fail("short", f"poly {box_text(polygon.bbox())} joins gates of {', '.join(sorted(nets))}")

        # activ
        for pair in activ.space_check(rules.dbu("Act.b")).each():
            self.fail("Act.b", f"Activ closer than {rules['Act.b']} um at {box_text(pair.bbox())}")
        self.check_diffusion()

        # the kit's Offgrid checks
        grid = rules.dbu("grid")
        layers = {**self.shapes, **{f"Metal1 of {net}": shapes for net, shapes in self.net_metal.items()}}
        for name, shapes in layers.items():
            for mark in shapes.merged().grid_check(grid, grid).each():
                self.fail("grid", f"{name} leaves the {rules['grid']} um grid at {box_text(mark.bbox())}")
        self.metal = metal

    def joined(self, net, metal):
        """Metal1 pieces of a net, grouped by the jumpers that join them."""
        pieces = list(metal.each())
        group = list(range(len(pieces)))

        def find(index):
            while group[index] != index:
                index = group[index]
            return index

        for owner, ends in self.jumpers:
            if owner != net:
                continue
            found = [next(index for index, piece in enumerate(pieces) if piece.inside(db.Point(x, y)))
                     for x, y in ends]
            group[find(found[0])] = find(found[1])
        groups = {}
        for index, piece in enumerate(pieces):
            groups.setdefault(find(index), []).append(piece)
        return list(groups.values())

    def check_layer(self, layer, metal, width, space, area, opens=False):
        """Width, notch and area of each net's shapes on a metal layer, then shorts and spacing
        between nets; with opens, every net must be one piece once its jumpers join it."""
        rules = self.rules
        label = "" if layer == "Metal1" else f"{layer} of "
        nets = sorted(metal)
        for net in nets:
            for pair in metal[net].width_check(rules.dbu(width)).each():
                self.fail(width, f"{label}{net} is narrower than {rules[width]} um at {box_text(pair.bbox())}")
            for pair in metal[net].space_check(rules.dbu(space)).each():
                self.fail(space, f"{label}{net} has a notch under {rules[space]} um at {box_text(pair.bbox())}")
            for polygon in metal[net].each():
                if polygon.area() < rules[area] / DBU / DBU:
                    self.fail(area, f"{label}{net} piece {box_text(polygon.bbox())} is under {rules[area]} um2")
            if opens:
                groups = self.joined(net, metal[net])
                if len(groups) != 1:
                    pieces = "; ".join(", ".join(box_text(polygon.bbox()) for polygon in group)
                                       for group in groups)
                    self.fail("open", f"{layer} of {net} is in {len(groups)} pieces, with its jumpers: {pieces}")
        for first in range(len(nets)):
            for second in range(first + 1, len(nets)):
                a, b = metal[nets[first]], metal[nets[second]]
                if not (a & b).is_empty() or not a.interacting(b).is_empty():
                    self.fail("short", f"{layer} of {nets[first]} and {nets[second]} touch at "
                                       f"{box_text(a.interacting(b).bbox())}")
                for pair in a.separation_check(b, rules.dbu(space)).each():
                    self.fail(space, f"{layer} of {nets[first]} {box_text(pair.first.bbox())} is under "
                                     f"{rules[space]} um from {nets[second]} {box_text(pair.second.bbox())}")

    def check_metal2(self):
        rules = self.rules
        self.check_layer("Metal2", {net: shapes.merged() for net, shapes in self.metal2.items()},
                         "M2.a", "M2.b", "M2.d")
        vias = db.Region()
        for shapes in self.vias.values():
            vias += shapes
        for pair in vias.merged().space_check(rules.dbu("V1.b")).each():
            self.fail("V1.b", f"Via1 closer than {rules['V1.b']} um at {box_text(pair.bbox())}")

    def check_diffusion(self):
        rules = self.rules
        poly = self.shapes["GatPoly"].merged()
        activ = self.shapes["Activ"].merged()

        # drain and source extension, measured as the kit deck does
        for pair in poly.enclosed_check(activ, rules.dbu("Act.c"), False, db.Metrics.Projection).each():
            self.fail("Act.c", f"Activ extends under {rules['Act.c']} um past poly "
                               f"{box_text(pair.first.bbox())} to {box_text(pair.second.bbox())}")

        # regions that hold a diffusion contact
        contacted = set()
        for contact in (self.shapes["Cont"] - self.gate_cont).each():
            centre = contact.bbox().center()
            for index, region in enumerate(self.regions):
                if region.left < centre.x < region.right:
                    contacted.add((index, self.side(centre.y)))

        # a region without a contact is allowed only as a series node, whose net
        # lies in no other region, on no gate and at no port
        places = {}
        for index, region in enumerate(self.regions):
            for kind, net in region.nets.items():
                places.setdefault(net, []).append((index, kind))
        gates = {device.gate for device in self.schematic.devices}
        for index, region in enumerate(self.regions):
            for kind in "np":
                net = region.nets.get(kind)
                if net is None or (index, kind) in contacted:
                    continue
                if len(places[net]) == 1 and net not in gates and net not in self.schematic.ports:
                    continue
                self.fail("open", f"{net} at d{index} ({kind}MOS) holds no contact and is not a series node")

    def finish(self):
        layout, cell = self.layout, self.cell
        width = row.Template(self.rules).draw(layout, cell, self.sites)
        for name, shapes in self.shapes.items():
            cell.shapes(row.layer(layout, name)).insert(shapes.merged())
        for name, nets in (("Metal2", self.metal2), ("Via1", self.vias)):
            for shapes in nets.values():
                cell.shapes(row.layer(layout, name)).insert(shapes.merged())
        ports = [port for port in self.schematic.ports if port not in RAILS.values()]
        for net, shapes in self.net_metal.items():
            cell.shapes(row.layer(layout, "Metal1")).insert(shapes.merged())
            if net in ports:
                # a piece that the net reaches only through a jumper stays plain Metal1
                x, y = self.labels[net]
                pin = [piece for piece in shapes.merged().each() if piece.inside(db.Point(x, y))]
                cell.shapes(row.layer(layout, "Metal1.pin")).insert(db.Region(pin))
                cell.shapes(row.layer(layout, "Metal1.text")).insert(db.Text(net, db.Trans(db.Vector(x, y))))
        merged = db.Region(cell.shapes(row.layer(layout, "Metal1"))).merged()
        cell.shapes(row.layer(layout, "Metal1")).clear()
        cell.shapes(row.layer(layout, "Metal1")).insert(merged)
        try:
            row.check_margins(layout, cell, self.rules)
            row.check_landings(layout, cell, ports, self.rules)
        except row.RowError as error:
            raise DrawError(str(error)) from None
        return layout, cell, width


def generator(name, cells_dir=None, rules=None):
    cells_dir = Path(cells_dir) if cells_dir else ROOT / "cells"
    drawing = load_drawing(cells_dir / f"{name}.draw.py")
    schematic = spice.read(cells_dir / f"{name}.spice", name)
    return Generator(drawing, schematic, rules)


def draw(name, cells_dir=None, rules=None):
    return generator(name, cells_dir, rules).build()


def write(name, out, cells_dir=None, rules=None):
    drawn = generator(name, cells_dir, rules)
    layout, cell, _ = drawn.build()
    for note in drawn.metal2_notes:
        print(f"{name}: {note}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out

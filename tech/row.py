"""Row template of the chord_carry cells, in klayout.db.

The geometry at the cell edges repeats that of sg13g2_stdcell, so that any
pair of cells abuts in every flip.
"""

import klayout.db as db

from chord_carry.rules import DBU, LAYERS, Rules

HEIGHT = 3.78
SITE = 0.48
RAIL = 0.22
TAP = 0.15
PSD_OVER = 0.07
NWELL_BOTTOM = 1.75

# finger limits
NMOS_Y = (0.48, 1.44)
PMOS_Y = (2.06, 3.30)

# kit cells keep inner Metal1 0.105 um from their sides, so ours keeps
# M1.e (0.22) against a kit strap wider than 0.3 um beside it
EDGE_M1 = 0.115
EDGE_M1_WIDE = 0.13


class RowError(Exception):
    pass


def um(value):
    return round(value / DBU)


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def sites(width):
    """Whole sites that hold a content width in um."""
    count = -(-um(width) // um(SITE))
    return max(count, 1)


class Template:
    def __init__(self, rules=None):
        self.rules = rules or Rules()

    def draw(self, layout, cell, count):
        """Boundary, rails, taps, NWell and pSD of a cell count sites wide."""
        rules = self.rules
        width = um(count * SITE)
        height = um(HEIGHT)
        rail = um(RAIL)
        tap = um(TAP)
        cont = rules.dbu("Cnt.a")
        psd_over = um(PSD_OVER)

        def box(name, left, bottom, right, top):
            cell.shapes(layer(layout, name)).insert(db.Box(left, bottom, right, top))

        box("prBoundary", 0, 0, width, height)

        # rails
        for net, centre in (("VSS", 0), ("VDD", height)):
            box("Metal1", 0, centre - rail, width, centre + rail)
            box("Metal1.pin", 0, centre - rail, width, centre + rail)
            cell.shapes(layer(layout, "Metal1.text")).insert(
                db.Text(net, db.Trans(db.Vector(width // 2, centre))))

        # substrate and well taps, Cont on the site centres
        for centre in (0, height):
            box("Activ", 0, centre - tap, width, centre + tap)
            for index in range(count):
                x = um(SITE / 2) + index * um(SITE)
                box("Cont", x - cont // 2, centre - cont // 2, x + cont // 2, centre + cont // 2)
        box("pSD", -psd_over, -tap - rules.dbu("pSD.c1"), width + psd_over, tap + rules.dbu("pSD.c1"))

        # wells and implant
        well = rules.dbu("NW.e")
        box("NWell", -well, um(NWELL_BOTTOM), width + well, height + tap + well)
        box("pSD", -psd_over, um(PMOS_Y[0]) - rules.dbu("pSD.i"), width + psd_over,
            height - tap - rules.dbu("pSD.c1"))
        return width


def activ_margin(rules):
    """Least distance of inner Activ from a side: half of Act.b, and pSD.c inside the row's pSD."""
    return max(rules.dbu("Act.b") // 2, rules.dbu("pSD.c") - um(PSD_OVER))


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layer(layout, name)))


def inner(layout, cell):
    """Shapes off the rails and taps, by layer name."""
    width = cell.bbox().right
    rails = db.Region()
    for centre in (0, um(HEIGHT)):
        rails.insert(db.Box(-um(1), centre - um(RAIL), width + um(1), centre + um(RAIL)))
    return {name: region(layout, cell, name) - rails
            for name in ("Activ", "GatPoly", "Cont", "Metal1")}


def check_margins(layout, cell, rules=None):
    """Inner shapes keep their margins from the sides and the finger limits."""
    rules = rules or Rules()
    name = cell.name
    boundary = region(layout, cell, "prBoundary").bbox()
    if boundary.empty():
        raise RowError(f"{name}: no prBoundary")
    if boundary.height() != um(HEIGHT) or boundary.width() % um(SITE):
        raise RowError(f"{name}: boundary {boundary} is not whole sites of {HEIGHT} um")
    left, right = boundary.left, boundary.right
    shapes = inner(layout, cell)
    margins = {"Activ": activ_margin(rules), "GatPoly": rules.dbu("Gat.b") / 2,
               "Cont": rules.dbu("Cnt.b") / 2}
    for layer_name, margin in margins.items():
        for polygon in shapes[layer_name].each():
            box = polygon.bbox()
            if box.left - left < margin or right - box.right < margin:
                raise RowError(f"{name}: {layer_name} {box} is closer than {margin * DBU:.3f} um "
                               f"to a side (half of its spacing rule)")
    # Metal2 jumpers and their vias keep half their spacing from the sides
    for layer_name, rule in (("Metal2", "M2.b"), ("Via1", "V1.b")):
        margin = rules.dbu(rule) / 2
        for polygon in region(layout, cell, layer_name).each():
            box = polygon.bbox()
            if box.left - left < margin or right - box.right < margin:
                raise RowError(f"{name}: {layer_name} {box} is closer than {margin * DBU:.3f} um "
                               f"to a side (half of {rule})")

    half = rules.dbu("M1.e_w") // 2
    wide = shapes["Metal1"].sized(-half).sized(half)
    for polygon in shapes["Metal1"].each():
        box = polygon.bbox()
        if box.left - left < um(EDGE_M1) or right - box.right < um(EDGE_M1):
            raise RowError(f"{name}: Metal1 {box} is closer than {EDGE_M1} um to a side")
    for polygon in wide.each():
        box = polygon.bbox()
        if box.left - left < um(EDGE_M1_WIDE) or right - box.right < um(EDGE_M1_WIDE):
            raise RowError(f"{name}: wide Metal1 {box} is closer than {EDGE_M1_WIDE} um to a side")

    # finger limits
    well = region(layout, cell, "NWell")
    fingers = shapes["Activ"] & region(layout, cell, "GatPoly")
    for polygon in fingers.each():
        box = polygon.bbox()
        inside = not (db.Region(box) & well).is_empty()
        low, high = PMOS_Y if inside else NMOS_Y
        if box.bottom < um(low) or box.top > um(high):
            kind = "PMOS" if inside else "NMOS"
            raise RowError(f"{name}: {kind} finger {box} leaves y {low} to {high} um")


def landing(rules=None):
    """Least Metal1 around a Via1 landing: width in x and height in y, in dbu."""
    rules = rules or Rules()
    via = rules.dbu("V1.a")
    return via + 2 * rules.dbu("V1.c1"), via + 2 * rules.dbu("V1.c")


def pin_shapes(layout, cell):
    """Metal1 pin shapes by the label that lies on them."""
    pins = region(layout, cell, "Metal1.pin")
    found = {}
    for text in cell.begin_shapes_rec(layer(layout, "Metal1.text")):
        shape = text.shape()
        if not shape.is_text():
            continue
        point = text.trans() * shape.text.trans.disp.to_p()
        marker = db.Region(db.Box(point - db.Vector(1, 1), point + db.Vector(1, 1)))
        hit = pins.interacting(marker)
        if hit.is_empty():
            raise RowError(f"{cell.name}: label {shape.text.string} lies on no Metal1 pin shape")
        found.setdefault(shape.text.string, db.Region()).insert(hit)
    return {net: shapes.merged() for net, shapes in found.items()}


def check_landings(layout, cell, signal_pins, rules=None):
    """Each signal pin holds a Via1 landing centred on a Metal2 track."""
    dx, dy = landing(rules)
    pins = pin_shapes(layout, cell)
    metal = region(layout, cell, "Metal1")
    width = cell.bbox().right
    for net in signal_pins:
        if net not in pins:
            raise RowError(f"{cell.name}: pin {net} is missing")
        shapes = pins[net]
        if not (shapes - metal).is_empty():
            raise RowError(f"{cell.name}: pin {net} is not covered by Metal1")
        # shrink by 1 dbu less than half the landing, so an exact fit keeps a sliver
        room = shapes.sized(1 - dx // 2, 1 - dy // 2, 2)
        track = 0
        found = False
        while track <= width:
            line = db.Edges(db.Edge(track, -um(1), track, um(HEIGHT + 1)))
            if not room.interacting(line).is_empty():
                found = True
                break
            track += um(SITE)
        if not found:
            raise RowError(f"{cell.name}: pin {net} holds no Via1 landing "
                           f"({dx * DBU:.2f} x {dy * DBU:.2f} um) centred on a Metal2 track")

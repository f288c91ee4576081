"""Antenna areas of a cell's signal pins, measured on its GDS."""

from dataclasses import dataclass
from decimal import ROUND_HALF_UP, Decimal

import klayout.db as db

from chord_carry.lef import POWER, LefError, read_cell, shapes

STEP = Decimal("0.0001")


@dataclass
class Areas:
    gate: Decimal
    diffusion: Decimal


def measure(gds_path, cell_name, pins):
    """Gate and diffusion area (um2) on the net of every signal pin in pins."""
    layout, cell = read_cell(gds_path, cell_name)

    activ = shapes(layout, cell, "Activ")
    poly = shapes(layout, cell, "GatPoly").merged()
    diffusion = (activ - poly).merged()
    contacts = shapes(layout, cell, "Cont").merged()
    vias = shapes(layout, cell, "Via1")
    metal2 = shapes(layout, cell, "Metal2").merged()
    metal = (shapes(layout, cell, "Metal1") + shapes(layout, cell, "Metal1.pin")).merged()
    labels = shapes(layout, cell, "Metal1.text", db.Texts)

    def um2(region):
        area = Decimal(region.area()) * Decimal(str(layout.dbu)) ** 2
        return area.quantize(STEP, rounding=ROUND_HALF_UP)

    found = {}
    for name in pins:
        if name in POWER:
            continue

        seed = db.Region()
        for text in labels.each():
            if text.string != name:
                continue
            owners = db.Region([piece for piece in metal.each()
                                if piece.inside(text.position())])
            if owners.is_empty():
                raise LefError(f"{cell_name}: label {name} is not on Metal1")
            seed += owners
        if seed.is_empty():
            raise LefError(f"{cell_name}: pin {name} has no label on Metal1")

        # grow the net until no new piece joins, through a cell's Metal2 jumpers as well
        net_metal, net_poly, net_diffusion = seed, db.Region(), db.Region()
        size = -1
        while size != net_metal.count() + net_poly.count() + net_diffusion.count():
            size = net_metal.count() + net_poly.count() + net_diffusion.count()
            touched = contacts.overlapping(net_metal + net_poly + net_diffusion)
            jumped = vias.overlapping(metal2.overlapping(vias.overlapping(net_metal)))
            net_metal = metal.overlapping(touched) + metal.overlapping(jumped) + seed
            net_poly = poly.overlapping(touched)
            net_diffusion = diffusion.overlapping(touched)
            net_metal.merge()

        areas = Areas(um2(net_poly & activ), um2(net_diffusion))
        if not areas.gate and not areas.diffusion:
            raise LefError(f"{cell_name}: pin {name} reaches neither a gate nor a diffusion")
        found[name] = areas
    return found


def statements(areas):
    """LEF antenna statements by pin, in the kit's order and indentation."""
    lines = {}
    for name, pin in areas.items():
        lines[name] = []
        if pin.diffusion:
            lines[name].append(f"ANTENNADIFFAREA {number(pin.diffusion)} LAYER Metal1 ;")
        if pin.gate:
            lines[name] += ["ANTENNAMODEL OXIDE1 ;",
                            f"  ANTENNAGATEAREA {number(pin.gate)} LAYER Metal1 ;"]
    return lines


def number(value):
    return f"{value:f}".rstrip("0").rstrip(".")

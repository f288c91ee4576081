import functools

import klayout.db as db
import pytest

from chord_carry import tech
from chord_carry.rules import LAYERS, Rules, kit_root

row = tech("row")

WIDE_STRAP = 0.5
PROBE_WIDTH = 2 * row.SITE


um = row.um


@functools.cache
def rules():
    return Rules()


@functools.cache
def kit_cells():
    """Width and merged Metal1 of every cell in the kit's cell list."""
    library = kit_root() / "libs.ref" / "sg13g2_stdcell"
    names = (library / "doc" / "sg13g2_stdcell.celllist").read_text().split()
    layout = db.Layout()
    layout.read(str(library / "gds" / "sg13g2_stdcell.gds"))
    cells = {}
    for name in names:
        cell = layout.cell(name)
        assert cell is not None, f"{name} is in the cell list but not in the GDS"
        boundary = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["prBoundary"]))).bbox()
        assert boundary.left == 0 and boundary.bottom == 0 and boundary.top == um(row.HEIGHT), \
            f"{name}: prBoundary {boundary}"
        metal = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Metal1"]))).merged()
        cells[name] = (boundary.right, metal)
    return cells


def wide(metal):
    # as the kit deck derives it for M1.e
    half = um(rules()["M1.e_w"]) // 2
    return metal.sized(-half).sized(half)


def across(pairs, cut):
    """Edge pairs with one edge on each side of x = cut."""
    found = []
    for pair in pairs.each():
        spans = sorted((min(edge.p1.x, edge.p2.x), max(edge.p1.x, edge.p2.x))
                       for edge in (pair.first, pair.second))
        if spans[0][1] <= cut <= spans[1][0]:
            found.append(pair)
    return found


def violations(metal, cut):
    """M1.b and M1.e as the kit deck checks them, kept where they cross x = cut."""
    metal = metal.merged()
    space = metal.space_check(um(rules()["M1.b"]), False, db.Metrics.Euclidian)
    separation = metal.separation_check(wide(metal), um(rules()["M1.e"]), False,
                                        db.Metrics.Euclidian, None,
                                        um(rules()["M1.e_cr"]) + 1, None)
    return ([("M1.b", pair) for pair in across(space, cut)]
            + [("M1.e", pair) for pair in across(separation, cut)])


def rails(left, right):
    shapes = db.Region()
    for centre in (0, um(row.HEIGHT)):
        shapes.insert(db.Box(left, centre - um(row.RAIL), right, centre + um(row.RAIL)))
    return shapes


def probe(width, margin, side):
    """A two-site cell of ours with one strap from rail to rail, margin from one side."""
    cell_width = um(PROBE_WIDTH)
    left = margin if side == "left" else cell_width - margin - width
    strap = db.Region(db.Box(left, um(row.RAIL), left + width, um(row.HEIGHT - row.RAIL)))
    return (rails(0, cell_width) + strap).merged()


def abut(width, margin):
    """Violations of a probe beside every kit cell, in both orders and both x flips."""
    found = []
    ours_left = probe(width, margin, "right").moved(-um(PROBE_WIDTH), 0)
    for name, (cell_width, metal) in kit_cells().items():
        ours_right = probe(width, margin, "left").moved(cell_width, 0)
        for flip in ("R0", "MY"):
            kit = metal if flip == "R0" else metal.transformed(db.Trans(db.Trans.M90, cell_width, 0))
            for order, shapes, cut in (("ours|kit", ours_left + kit, 0),
                                       ("kit|ours", kit + ours_right, cell_width)):
                found += [(name, flip, order, rule, str(pair))
                          for rule, pair in violations(shapes, cut)]
    return found


def inner_metal(cell_width, metal):
    clip = db.Region(db.Box(-um(1), um(row.RAIL), cell_width + um(1), um(row.HEIGHT - row.RAIL)))
    everything = metal & clip
    broad = wide(metal) & clip
    return {"any": everything, "wide": broad, "narrow": everything - broad}


def survey():
    """Least distance from inner kit Metal1 to each side, in dbu, with the cells that hold it
    and the height of the piece there."""
    least = {}
    for name, (cell_width, metal) in kit_cells().items():
        for kind, shapes in inner_metal(cell_width, metal).items():
            if shapes.is_empty():
                continue
            box = shapes.bbox()
            pieces = [polygon.bbox() for polygon in shapes.each()]
            for side, distance, edge in (("left", box.left, box.left),
                                         ("right", cell_width - box.right, box.right)):
                height = max(piece.height() for piece in pieces
                             if edge in (piece.left, piece.right))
                value, holders = least.get((kind, side), (None, []))
                if value is None or distance < value:
                    least[(kind, side)] = (distance, [(name, height)])
                elif distance == value:
                    holders.append((name, height))
    return least


def test_kit_cells_read():
    assert kit_cells()


@pytest.mark.parametrize("kind", ["narrow", "wide"])
def test_margin_beside_every_kit_cell(kind):
    if kind == "narrow":
        width, margin = um(rules()["M1.a"]), um(row.EDGE_M1)
    else:
        width, margin = um(WIDE_STRAP), um(row.EDGE_M1_WIDE)
    found = abut(width, margin)
    assert not found, "\n".join(" ".join(item) for item in found[:20])


def test_margins_cover_least_kit_distance():
    # a bound that holds whatever the parallel run, so it also covers kit straps
    # that are wide only over a short stretch
    assert row.EDGE_M1 < 1 and row.EDGE_M1_WIDE < 1, "margins are taken in um"
    least = survey()
    closest = min(least[("any", side)][0] for side in ("left", "right"))
    closest_wide = min(least[("wide", side)][0] for side in ("left", "right"))
    assert um(row.EDGE_M1) + closest >= um(rules()["M1.b"])
    assert um(row.EDGE_M1) + closest_wide >= um(rules()["M1.e"])
    assert um(row.EDGE_M1_WIDE) + closest >= um(rules()["M1.e"])


# the checker itself, on hand-placed shapes across x = 0

def pair_of_lines(gap, run, left_width, right_width):
    left = db.Box(-(gap // 2) - left_width, 0, -(gap // 2), run)
    right = db.Box(gap - gap // 2, 0, gap - gap // 2 + right_width, run)
    return db.Region(left) + db.Region(right)


@pytest.mark.parametrize("rule, short, run, widths, hits", [
    ("M1.b", 0, 2.0, (0.16, 0.16), set()),
    ("M1.b", 0.005, 2.0, (0.16, 0.16), {"M1.b"}),
    ("M1.e", 0, 1.1, (0.16, 0.5), set()),
    ("M1.e", 0.005, 1.1, (0.16, 0.5), {"M1.e"}),
    ("M1.e", 0.005, 1.1, (0.5, 0.16), {"M1.e"}),
    ("M1.e", 0.005, 1.0, (0.16, 0.5), set()),
    ("M1.e", 0.005, 1.1, (0.16, 0.3), set()),
])
def test_checker_limits(rule, short, run, widths, hits):
    gap = um(rules()[rule] - short)
    shapes = pair_of_lines(gap, um(run), um(widths[0]), um(widths[1]))
    assert {name for name, _ in violations(shapes, 0)} == hits


def test_checker_ignores_pairs_on_one_side():
    shapes = db.Region(db.Box(100, 0, 260, 2000)) + db.Region(db.Box(300, 0, 460, 2000))
    assert violations(shapes, 0) == []
    assert [name for name, _ in violations(shapes, 280)] == ["M1.b"]


if __name__ == "__main__":
    for (kind, side), (distance, holders) in sorted(survey().items()):
        cells = ", ".join(f"{name} ({height / 1000:.3f} um high)" for name, height in sorted(holders))
        print(f"{kind:6} {side:5} {distance / 1000:.3f} um  {cells}")

import klayout.db as db
import pytest

from chord_carry import tech
from chord_carry.rules import Rules

row = tech("row")


def um(value):
    return round(value * 1000)


def template_cell(sites=4):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cc_probe_1")
    row.Template().draw(layout, cell, sites)
    return layout, cell


def boxes(layout, cell, name):
    return sorted((box.left, box.bottom, box.right, box.top)
                  for box in (polygon.bbox() for polygon in row.region(layout, cell, name).each()))


def test_template_geometry():
    layout, cell = template_cell(4)
    width = um(1.92)
    assert boxes(layout, cell, "prBoundary") == [(0, 0, width, um(3.78))]
    assert (0, um(-0.22), width, um(0.22)) in boxes(layout, cell, "Metal1")
    assert (0, um(3.56), width, um(4.00)) in boxes(layout, cell, "Metal1")
    assert boxes(layout, cell, "NWell") == [(um(-0.24), um(1.75), width + um(0.24), um(4.17))]
    assert boxes(layout, cell, "pSD") == [(um(-0.07), um(-0.18), width + um(0.07), um(0.18)),
                                          (um(-0.07), um(1.76), width + um(0.07), um(3.60))]
    assert boxes(layout, cell, "Activ") == [(0, um(-0.15), width, um(0.15)),
                                            (0, um(3.63), width, um(3.93))]
    centres = sorted({(box[0] + box[2]) // 2 for box in boxes(layout, cell, "Cont")})
    assert centres == [um(0.24), um(0.72), um(1.20), um(1.68)]
    labels = {text.string for text in db.Texts(cell.shapes(row.layer(layout, "Metal1.text"))).each()}
    assert labels == {"VDD", "VSS"}


@pytest.mark.parametrize("width, count", [(0.48, 1), (3.57, 8), (3.84, 8), (3.845, 9), (0.001, 1)])
def test_whole_sites(width, count):
    assert row.sites(width) == count


def pin_cell(pins):
    layout, cell = template_cell(4)
    for net, (left, bottom, right, top) in pins.items():
        box = db.Box(um(left), um(bottom), um(right), um(top))
        cell.shapes(row.layer(layout, "Metal1")).insert(box)
        cell.shapes(row.layer(layout, "Metal1.pin")).insert(box)
        cell.shapes(row.layer(layout, "Metal1.text")).insert(db.Text(net, db.Trans(box.center() - db.Point())))
    return layout, cell


def test_landing_centred_on_track_passes():
    layout, cell = pin_cell({"A": (0.96 - 0.145, 1.5, 0.96 + 0.145, 1.71)})
    row.check_landings(layout, cell, ["A"])


def test_landing_five_nm_off_fails():
    layout, cell = pin_cell({"A": (0.96 - 0.14, 1.5, 0.96 + 0.15, 1.71)})
    with pytest.raises(row.RowError, match="cc_probe_1: pin A holds no Via1 landing"):
        row.check_landings(layout, cell, ["A"])


def test_landing_too_low_fails():
    layout, cell = pin_cell({"A": (0.96 - 0.145, 1.5, 0.96 + 0.145, 1.705)})
    with pytest.raises(row.RowError, match="pin A holds no Via1 landing"):
        row.check_landings(layout, cell, ["A"])


def test_pin_without_landing_fails():
    layout, cell = pin_cell({"A": (0.88, 1.0, 1.04, 2.0)})
    with pytest.raises(row.RowError, match="pin A holds no Via1 landing"):
        row.check_landings(layout, cell, ["A"])


def test_missing_pin_fails():
    layout, cell = pin_cell({"A": (0.96 - 0.145, 1.5, 0.96 + 0.145, 1.71)})
    with pytest.raises(row.RowError, match="pin B is missing"):
        row.check_landings(layout, cell, ["A", "B"])


def test_landing_size_from_rules():
    rules = Rules()
    assert row.landing(rules) == (um(rules["V1.a"] + 2 * rules["V1.c1"]), um(rules["V1.a"] + 2 * rules["V1.c"]))


def metal_cell(left, width):
    layout, cell = template_cell(4)
    cell.shapes(row.layer(layout, "Metal1")).insert(db.Box(um(left), um(1.0), um(left + width), um(2.5)))
    return layout, cell


def test_narrow_metal_at_margin_passes():
    layout, cell = metal_cell(row.EDGE_M1, 0.16)
    row.check_margins(layout, cell)


def test_narrow_metal_past_margin_fails():
    layout, cell = metal_cell(row.EDGE_M1 - 0.005, 0.16)
    with pytest.raises(row.RowError, match="Metal1 .* closer than 0.115 um"):
        row.check_margins(layout, cell)


def test_wide_metal_past_margin_fails():
    layout, cell = metal_cell(row.EDGE_M1_WIDE - 0.005, 0.5)
    with pytest.raises(row.RowError, match="wide Metal1"):
        row.check_margins(layout, cell)


def test_wide_metal_at_margin_passes():
    layout, cell = metal_cell(row.EDGE_M1_WIDE, 0.5)
    row.check_margins(layout, cell)


def finger_cell(bottom, top):
    layout, cell = template_cell(4)
    cell.shapes(row.layer(layout, "Activ")).insert(db.Box(um(0.3), um(bottom), um(1.3), um(top)))
    cell.shapes(row.layer(layout, "GatPoly")).insert(db.Box(um(0.7), um(bottom - 0.18), um(0.83), um(top + 0.18)))
    return layout, cell


@pytest.mark.parametrize("bottom, top", [(0.48, 1.44), (2.06, 3.30)])
def test_widest_fingers_pass(bottom, top):
    layout, cell = finger_cell(bottom, top)
    row.check_margins(layout, cell)


@pytest.mark.parametrize("bottom, top, kind", [(0.475, 1.44, "NMOS"), (0.48, 1.445, "NMOS"),
                                               (2.055, 3.30, "PMOS"), (2.06, 3.305, "PMOS")])
def test_finger_past_limit_fails(bottom, top, kind):
    layout, cell = finger_cell(bottom, top)
    with pytest.raises(row.RowError, match=f"{kind} finger"):
        row.check_margins(layout, cell)

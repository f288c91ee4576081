import json
import shutil

import klayout.db as db
import pytest

from chord_carry import ROOT, library, rules, spice, stick

CELLS = ROOT / "cells"

# cc_maj3_1 at the kit inverter's widths, as it was before the sizing loop, so that the
# coordinates below do not follow the cell's sizing
UNSIZED = ROOT / "tests" / "cases" / "maj3_unsized"


def copy_cell(tmp_path, name="cc_maj3_1"):
    source = UNSIZED if name == "cc_maj3_1" else CELLS
    for suffix in (".spice", ".draw.py"):
        shutil.copy(source / f"{name}{suffix}", tmp_path / f"{name}{suffix}")
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path.name}"
    path.write_text(text.replace(old, new))


def test_majority_draws_in_eight_sites():
    layout, cell, width = stick.draw("cc_maj3_1")
    assert width == 8 * 480
    assert cell.name == "cc_maj3_1"


def test_device_missing_from_schematic_fails(tmp_path):
    folder = copy_cell(tmp_path)
    edit(folder / "cc_maj3_1.draw.py", '("XMN6", "XMP6")', '("XMN7", "XMP6")')
    with pytest.raises(stick.DrawError, match="device XMN7 of column g6 is not in the schematic"):
        stick.draw("cc_maj3_1", folder)


def test_schematic_device_left_out_fails(tmp_path):
    folder = copy_cell(tmp_path)
    edit(folder / "cc_maj3_1.draw.py", '("XMN6", "XMP6")', '("XMN6", None)')
    with pytest.raises(stick.DrawError, match="schematic devices XMP6 are not drawn"):
        stick.draw("cc_maj3_1", folder)


def test_metal_closer_than_space_rule_is_refused(tmp_path):
    # without the extra room the output strap comes within M1.b of the inverter's gate contact
    folder = copy_cell(tmp_path)
    edit(folder / "cc_maj3_1.draw.py", '"d6": 0.135', '"d6": 0.1')
    with pytest.raises(stick.DrawError, match=r"M1\.b: Metal1 of X .* is under 0.18 um from z"):
        stick.draw("cc_maj3_1", folder)


def narrow_nmos(folder, width):
    path = folder / "cc_maj3_1.spice"
    path.write_text(path.read_text().replace("sg13_lv_nmos w=0.74u", f"sg13_lv_nmos w={width}u"))


def test_narrowed_finger_is_refused(tmp_path):
    # the z wire on row 1 needs an NMOS finger of 0.65 um
    folder = copy_cell(tmp_path)
    narrow_nmos(folder, 0.64)
    with pytest.raises(stick.DrawError, match=r"Cnt\.c: contact of z at d3 row 1"):
        stick.draw("cc_maj3_1", folder)


def test_finger_just_wide_enough_draws(tmp_path):
    folder = copy_cell(tmp_path)
    narrow_nmos(folder, 0.65)
    stick.draw("cc_maj3_1", folder)


def test_port_without_pin_fails(tmp_path):
    folder = copy_cell(tmp_path)
    edit(folder / "cc_maj3_1.draw.py", '    "C": (4, 3, -0.03),\n', "")
    with pytest.raises(stick.DrawError, match="port C has no pin"):
        stick.draw("cc_maj3_1", folder)


def test_missing_drawing_fails(tmp_path):
    shutil.copy(CELLS / "cc_maj3_1.spice", tmp_path / "cc_maj3_1.spice")
    with pytest.raises(stick.DrawError, match="is missing"):
        stick.draw("cc_maj3_1", tmp_path)


def test_gate_without_contact_fails(tmp_path):
    folder = copy_cell(tmp_path)
    edit(folder / "cc_maj3_1.draw.py", '    "g4": (3, "left"),\n', "")
    with pytest.raises(stick.DrawError, match=r"gate g4 \(C\) takes no contact"):
        stick.draw("cc_maj3_1", folder)


def test_placement_and_drawing_both_fail_the_build(tmp_path):
    folder = copy_cell(tmp_path)
    (folder / "cc_maj3_1.place.json").write_text("{}")
    with pytest.raises(library.LibraryError, match="both cc_maj3_1.place.json and cc_maj3_1.draw.py"):
        library.method("cc_maj3_1", folder)


def test_method_needs_its_file(tmp_path):
    shutil.copy(CELLS / "cc_maj3_1.spice", tmp_path / "cc_maj3_1.spice")
    with pytest.raises(library.LibraryError, match="drawn in library.toml but cc_maj3_1.draw.py is missing"):
        library.method("cc_maj3_1", tmp_path)



def move_bridge(folder, row_index):
    edit(folder / "cc_maj3_1.draw.py", '("g1", "g2", 3)', f'("g1", "g2", {row_index})')


# the A bridge moved onto the NMOS Activ: its poly bends on Activ (Gat.f) and
# g1's contact on row 3 is left on no poly (Cnt.g); the kit deck reports both
def test_bridge_on_activ_is_refused(tmp_path):
    folder = copy_cell(tmp_path)
    move_bridge(folder, 2)
    with pytest.raises(stick.DrawError, match=r"Gat\.f: poly .* touches Activ outside a gate column"):
        stick.draw("cc_maj3_1", folder)


# row 2's bridge pad reaches y 1.17, the top of a 0.69 um NMOS finger; 10 nm
# lower the poly clears the Activ and only g1's contact left on row 3 is refused
@pytest.mark.parametrize("width, rule", [(0.69, r"Gat\.f: poly"), (0.68, r"Cnt\.g: gate contact")])
def test_bridge_touching_activ_is_refused(tmp_path, width, rule):
    folder = copy_cell(tmp_path)
    narrow_nmos(folder, width)
    move_bridge(folder, 2)
    with pytest.raises(stick.DrawError, match=rule):
        stick.draw("cc_maj3_1", folder)


def test_gate_contact_off_poly_is_refused(tmp_path):
    folder = copy_cell(tmp_path)
    move_bridge(folder, 4)
    with pytest.raises(stick.DrawError, match=r"Cnt\.g: gate contact \(0\.690, 1\.580; .* does not land on GatPoly"):
        stick.draw("cc_maj3_1", folder)


# breaks, split columns, flips and bridges off the rows, on cc_xorxnor_1

def test_dual_output_xor_draws_in_twelve_sites():
    layout, cell, width = stick.draw("cc_xorxnor_1")
    assert width == 12 * 480


def xorxnor_generator(folder=CELLS):
    drawing = stick.load_drawing(folder / "cc_xorxnor_1.draw.py")
    schematic = spice.read(folder / "cc_xorxnor_1.spice", "cc_xorxnor_1")
    return stick.Generator(drawing, schematic)


def test_break_adds_a_region_and_starts_a_strip():
    generator = xorxnor_generator()
    regions = generator.diffusion()
    assert len(regions) == 7 + 1 + 2
    assert [region.nets["n"] for region in regions] == [
        "VSS", "X", "B", "pn", "A", "VSS", "k", "p", "VSS", "Y"]
    assert [region.end for region in regions] == [
        True, True, True, False, True, True, False, False, False, True]


def test_flip_turns_a_strip_end_for_end(tmp_path):
    folder = copy_cell(tmp_path, "cc_xorxnor_1")
    edit(folder / "cc_xorxnor_1.draw.py", '("XMN6", "XMP6", "flip")', '("XMN6", "XMP6")')
    regions = xorxnor_generator(folder).diffusion()
    assert (regions[0].nets, regions[1].nets) == ({"n": "X", "p": "X"}, {"n": "VSS", "p": "VDD"})


def test_missing_break_is_refused(tmp_path):
    folder = copy_cell(tmp_path, "cc_xorxnor_1")
    edit(folder / "cc_xorxnor_1.draw.py", '    ("XMN2", "XMP2"),\n    "break",\n', '    ("XMN2", "XMP2"),\n')
    with pytest.raises(stick.DrawError, match="XMN5 shares no diffusion with its left neighbour "
                                              r"\(net A\); put a break between them"):
        stick.draw("cc_xorxnor_1", folder)


@pytest.mark.parametrize("old, new", [
    ('columns = [\n', 'columns = [\n    "break",\n'),
    ('    ("XMN7", "XMP7"),\n]', '    ("XMN7", "XMP7"),\n    "break",\n]'),
    ('    "break",\n    ("XMN1", "XMP1"),', '    "break",\n    "break",\n    ("XMN1", "XMP1"),'),
])
def test_break_outside_two_columns_is_refused(tmp_path, old, new):
    folder = copy_cell(tmp_path, "cc_xorxnor_1")
    edit(folder / "cc_xorxnor_1.draw.py", old, new)
    with pytest.raises(stick.DrawError, match="a break must stand between two columns"):
        stick.draw("cc_xorxnor_1", folder)


def test_unknown_column_mark_is_refused(tmp_path):
    folder = copy_cell(tmp_path, "cc_xorxnor_1")
    edit(folder / "cc_xorxnor_1.draw.py", '"split")', '"spilt")')
    with pytest.raises(stick.DrawError, match="column g6 is marked 'spilt'"):
        stick.draw("cc_xorxnor_1", folder)


def test_unmarked_split_column_is_refused(tmp_path):
    folder = copy_cell(tmp_path, "cc_xorxnor_1")
    edit(folder / "cc_xorxnor_1.draw.py", '("XMN3", "XMP3", "split")', '("XMN3", "XMP3")')
    with pytest.raises(stick.DrawError, match="column g6 joins gates of p, pn; mark it split"):
        stick.draw("cc_xorxnor_1", folder)


def test_split_side_without_contact_is_refused(tmp_path):
    folder = copy_cell(tmp_path, "cc_xorxnor_1")
    edit(folder / "cc_xorxnor_1.draw.py", ', ("g6", "g7", "top")', "")
    with pytest.raises(stick.DrawError, match=r"gate g6 \(pMOS side\) \(p\) takes no contact"):
        stick.draw("cc_xorxnor_1", folder)


def test_top_bridge_joins_the_split_side_of_its_net_only(tmp_path):
    folder = copy_cell(tmp_path, "cc_xorxnor_1")
    edit(folder / "cc_xorxnor_1.draw.py", '("g6", "g7", "top")', '("g5", "g6", "top")')
    with pytest.raises(stick.DrawError, match="bridge g5-g6 joins gates of several nets"):
        stick.draw("cc_xorxnor_1", folder)


# the widest PMOS finger brings the split column's pMOS stem down to 1.88 um,
# 0.07 um from the top of the nMOS side's contact pad on row 3 (1.81 um)
@pytest.mark.parametrize("width, refused", [(1.24, True), (1.12, False)])
def test_split_column_needs_room_between_its_stems(tmp_path, width, refused):
    folder = copy_cell(tmp_path, "cc_xorxnor_1")
    edit(folder / "cc_xorxnor_1.spice", "XMP3 pn p VDD VDD sg13_lv_pmos w=0.43u",
         f"XMP3 pn p VDD VDD sg13_lv_pmos w={width}u")
    if refused:
        with pytest.raises(stick.DrawError, match=r"Gat\.b: poly closer than 0\.18 um"):
            stick.draw("cc_xorxnor_1", folder)
    else:
        stick.draw("cc_xorxnor_1", folder)


# bridges off the rows keep Gat.d from the fingers and from the taps
def test_bridges_above_and_below_the_fingers():
    generator = xorxnor_generator()
    assert generator.bridge_y("top") == (3300 + 70, 3780 - 150 - 70)
    assert generator.bridge_y("bottom") == (150 + 70, 480 - 70)


@pytest.mark.parametrize("old, new, message", [
    ('("g1", 3), ("g1", 0)', '("b3", 3), ("g1", 0)', "path of pn names b3, which does not exist"),
    ('"b2": (0.22, 0.025)', '"b3": (0.22, 0.025)', "space names b3, which does not exist"),
    ('"d9": 0.17', '"d10": 0.17', "space names d10, which does not exist"),
])
def test_unknown_break_or_region_is_refused(tmp_path, old, new, message):
    folder = copy_cell(tmp_path, "cc_xorxnor_1")
    edit(folder / "cc_xorxnor_1.draw.py", old, new)
    with pytest.raises(stick.DrawError, match=message):
        stick.draw("cc_xorxnor_1", folder)


# the second break's extra room goes to pn's climb, 25 nm off the middle
def test_break_reference_follows_its_shift():
    generator = xorxnor_generator()
    generator.build()
    left = generator.regions[4]
    right = generator.regions[5]
    assert generator.point("pn", "b2", 0)[0] == (left.right + right.left) // 2 + 25


# fingers of unequal width in one strip: the feedback nMOS of cc_xorxnor_1 is 0.32 um
def test_narrow_finger_keeps_its_width_for_gat_e():
    generator = xorxnor_generator()
    generator.build()
    activ = generator.shapes["Activ"].merged()
    x = generator.gate_x[5]
    step = 65 + 90
    near = activ & db.Region(db.Box(x - step, 0, x + step, 1750))
    assert near.bbox().height() == 320
    # one nm further out the neighbours' full 0.74 um fingers begin
    wider = activ & db.Region(db.Box(x - step - 1, 0, x + step + 1, 1750))
    assert wider.bbox().height() == 740


def test_contact_beside_a_narrow_finger_is_refused(tmp_path):
    folder = copy_cell(tmp_path, "cc_xorxnor_1")
    edit(folder / "cc_xorxnor_1.draw.py", '("d7", 1, "pass"), ("d7", 0)', '("d7", 1)')
    with pytest.raises(stick.DrawError, match=r"Cnt\.c: contact of p at d7 row 1"):
        stick.draw("cc_xorxnor_1", folder)


# the contacts on row 0 beside the feedback nMOS need its Activ up to y 0.79 um
@pytest.mark.parametrize("width, fits", [(0.31, True), (0.30, False)])
def test_narrow_finger_just_holds_its_contacts(tmp_path, width, fits):
    folder = copy_cell(tmp_path, "cc_xorxnor_1")
    edit(folder / "cc_xorxnor_1.spice", "XMN3 p pn VSS VSS sg13_lv_nmos w=0.32u",
         f"XMN3 p pn VSS VSS sg13_lv_nmos w={width}u")
    if fits:
        stick.draw("cc_xorxnor_1", folder)
    else:
        with pytest.raises(stick.DrawError, match=r"Cnt\.c: contact of (p at d7|VSS at d8) row 0"):
            stick.draw("cc_xorxnor_1", folder)


def narrow_xmn5(folder, width):
    edit(folder / "cc_xorxnor_1.spice", "XMN5 k B VSS VSS sg13_lv_nmos w=0.74u",
         f"XMN5 k B VSS VSS sg13_lv_nmos w={width}u")


# XMN4's wider finger steps down Gat.e beside g4, which leaves Gat.b - Gat.e = 0.09 um
# of Activ past g5 in the uncontacted region k; the kit deck marks Act.c there once,
# for the smallest step (5 nm) as well
@pytest.mark.parametrize("width", [0.655, 0.735])
def test_step_down_into_an_uncontacted_region_is_refused(tmp_path, width):
    folder = copy_cell(tmp_path, "cc_xorxnor_1")
    narrow_xmn5(folder, width)
    with pytest.raises(stick.DrawError, match=r"Act\.c: Activ extends under 0\.23 um past poly "
                                              r"\(3\.940, 1\.\d+; 3\.940, 1\.220\) to \(3\.850"):
        stick.draw("cc_xorxnor_1", folder)


# no width of XMN5 brings the step to the limit, so k is widened instead: 0.14 um more
# leaves exactly 0.23 um past g5. The kit deck is clean at 0.14 and marks Act.c once at
# 0.135. The Y pin moves one track right, where the shifted Y strap lands.
@pytest.mark.parametrize("extra, refused", [(0.14, False), (0.135, True)])
def test_step_down_beside_a_widened_region(tmp_path, extra, refused):
    folder = copy_cell(tmp_path, "cc_xorxnor_1")
    narrow_xmn5(folder, 0.655)
    edit(folder / "cc_xorxnor_1.draw.py", "space = {", f'space = {{"d6": {extra}, ')
    edit(folder / "cc_xorxnor_1.draw.py", '"Y": (11, 0, -0.025)', '"Y": (12, 0, -0.025)')
    if refused:
        with pytest.raises(stick.DrawError, match=r"Act\.c: Activ extends under 0\.23 um past poly"):
            stick.draw("cc_xorxnor_1", folder)
    else:
        stick.draw("cc_xorxnor_1", folder)


# a path point moved onto the neighbouring region leaves its own region with no
# contact; the kit deck is clean on both and LVS finds one net too many
@pytest.mark.parametrize("name, old, new, message", [
    ("cc_maj3_1", '"mp": [[("d1", 7), ("d4", 7)]]', '"mp": [[("d1", 7), ("d3", 7)]]',
     r"open: mp at d4 \(pMOS\) holds no contact"),
    ("cc_xorxnor_1", '("g1", 0), ("d3", 0), ("b2", 0)', '("g1", 0), ("d4", 0), ("b2", 0)',
     r"open: pn at d3 \(nMOS\) holds no contact"),
])
def test_region_without_its_contact_is_refused(tmp_path, name, old, new, message):
    folder = copy_cell(tmp_path, name)
    edit(folder / f"{name}.draw.py", old, new)
    with pytest.raises(stick.DrawError, match=message):
        stick.draw(name, folder)


# k and kp each lie in d2 alone, on no gate and at no port, so d2 is drawn without
# a contact on either side
def test_series_node_takes_no_contact():
    drawing = stick.load_drawing(UNSIZED / "cc_maj3_1.draw.py")
    generator = stick.Generator(drawing, spice.read(UNSIZED / "cc_maj3_1.spice", "cc_maj3_1"))
    generator.build()
    region = generator.regions[2]
    assert region.nets == {"n": "k", "p": "kp"}
    contacts = generator.shapes["Cont"] - generator.gate_cont
    assert (contacts & db.Region(db.Box(region.left, 0, region.right, 3780))).is_empty()


# with kp named k the two series nodes are one net in two regions, which must be joined
def test_series_nodes_of_one_net_are_refused(tmp_path):
    folder = copy_cell(tmp_path)
    path = folder / "cc_maj3_1.spice"
    path.write_text(path.read_text().replace(" kp ", " k "))
    with pytest.raises(stick.DrawError, match=r"open: k at d2 \(nMOS\) holds no contact"):
        stick.draw("cc_maj3_1", folder)


def test_garbled_path_point_is_refused(tmp_path):
    folder = copy_cell(tmp_path, "cc_xorxnor_1")
    edit(folder / "cc_xorxnor_1.draw.py", '("d7", 1, "pass")', '("d7", 1, "over")')
    with pytest.raises(stick.DrawError, match="path of p has the point"):
        stick.draw("cc_xorxnor_1", folder)


# pn's contact beside the 0.43 um feedback pMOS sits in the wide part of its region,
# 25 nm toward the wide finger's gate
def test_contact_shift_moves_the_contact():
    generator = xorxnor_generator()
    generator.build()
    region = generator.regions[7]
    y = generator.row_y(5)
    centres = [contact.bbox().center().x for contact in generator.shapes["Cont"].each()
               if contact.bbox().center().y == y and abs(contact.bbox().center().x - region.centre_x) < 100]
    assert centres == [region.centre_x - 25]


# 25 nm is the whole room: 5 nm less and the contact leaves the wide part (Cnt.c),
# 5 nm more and it comes within 0.11 um of A's gate (Cnt.f)
@pytest.mark.parametrize("shift, message", [
    ("-0.02", r"Cnt\.c: contact of pn at d7 row 5"),
    ("-0.03", r"Cnt\.f: diffusion contact .* is under 0\.11 um from poly"),
    ("-0.2", r"Cnt\.f: diffusion contact .* lies on poly"),
])
def test_contact_shift_just_past_its_room(tmp_path, shift, message):
    folder = copy_cell(tmp_path, "cc_xorxnor_1")
    edit(folder / "cc_xorxnor_1.draw.py", '("horizontal", -0.025)', f'("horizontal", {shift})')
    with pytest.raises(stick.DrawError, match=message):
        stick.draw("cc_xorxnor_1", folder)


def test_unknown_pad_orientation_is_refused(tmp_path):
    folder = copy_cell(tmp_path, "cc_xorxnor_1")
    edit(folder / "cc_xorxnor_1.draw.py", '("horizontal", -0.025)', '("sideways", -0.025)')
    with pytest.raises(stick.DrawError, match="pad d7/5 is 'sideways'"):
        stick.draw("cc_xorxnor_1", folder)


def test_cells_stay_on_the_drawing_grid():
    for name in ("cc_maj3_1", "cc_xorxnor_1", "cc_ha_1", "cc_xor3_1"):
        layout, cell, _ = stick.draw(name)
        for index in layout.layer_indexes():
            marks = db.Region(cell.begin_shapes_rec(index)).grid_check(5, 5)
            assert marks.is_empty(), f"{name} {layout.get_info(index)}"


# an odd number of 5 nm steps in an inner region puts its middle, and the contacts
# there, half a step off the grid
@pytest.mark.parametrize("extra, refused", [("0.01", False), ("0.005", True)])
def test_space_off_the_grid_is_refused(tmp_path, extra, refused):
    folder = copy_cell(tmp_path)
    edit(folder / "cc_maj3_1.draw.py", 'space = {"d2": 0.2,', f'space = {{"d3": {extra}, "d2": 0.2,')
    if refused:
        with pytest.raises(stick.DrawError, match=r"grid: .* leaves the 0\.005 um grid"):
            stick.draw("cc_maj3_1", folder)
    else:
        stick.draw("cc_maj3_1", folder)


def test_column_reference_is_the_middle_of_its_gate():
    generator = xorxnor_generator()
    generator.build()
    x, _ = generator.point("A", "c5", 4)
    assert x == generator.gate_x[4]
    # g5 takes its contact to the right of its gate
    assert generator.point("A", "g5", 3)[0] == generator.gate_x[4] + (generator.pad - generator.gate) // 2


@pytest.mark.parametrize("ref", ["c0", "c8"])
def test_unknown_column_reference_is_refused(ref):
    generator = xorxnor_generator()
    generator.build()
    with pytest.raises(stick.DrawError, match=f"names {ref}, which does not exist"):
        generator.point("A", ref, 4)


# Metal2 jumpers, on a buffer whose inner node n climbs from row 0 to row 5 on track 1

JUMPER = ROOT / "tests" / "cases" / "jumper"


def copy_jumper(tmp_path):
    for suffix in (".spice", ".draw.py"):
        shutil.copy(JUMPER / f"cc_jumper_1{suffix}", tmp_path / f"cc_jumper_1{suffix}")
    return tmp_path


def jumper_generator(folder=JUMPER, rules=None):
    drawn = stick.generator("cc_jumper_1", folder, rules)
    drawn.build()
    return drawn


def test_jumper_draws_metal2_and_two_vias():
    drawn = jumper_generator()
    metal2 = drawn.metal2["n"].merged()
    assert metal2.count() == 1
    box = metal2.bbox()
    assert box.center().x == 480
    assert box.width() == 200
    # Via1 at rows 0 and 5, with the endcap enclosure beyond both
    assert (box.bottom, box.top) == (drawn.row_y(0) - 95 - 50, drawn.row_y(5) + 95 + 50)
    assert drawn.vias["n"].merged().count() == 2
    assert drawn.metal2_notes == ["Metal2 jumper of n on track 1 (x 0.480 um), y 0.495 to 2.485 um"]


def test_jumper_shapes_reach_the_layout():
    layout, cell, _ = stick.draw("cc_jumper_1", JUMPER)
    for name, count in (("Metal2", 1), ("Via1", 2)):
        shapes = db.Region(cell.begin_shapes_rec(layout.find_layer(*rules.LAYERS[name])))
        assert shapes.merged().count() == count


# without the jumper's landing the row 0 piece is under M1.d, so it runs on to column 1
def test_net_without_its_jumper_is_open(tmp_path):
    folder = copy_jumper(tmp_path)
    edit(folder / "cc_jumper_1.draw.py", 'jumpers = {"n": [(("t1", 0), ("t1", 5))]}', "")
    edit(folder / "cc_jumper_1.draw.py", '[("d0", 0), ("t1", 0)]', '[("d0", 0), ("c1", 0)]')
    with pytest.raises(stick.DrawError, match=r"open: Metal1 of n is in 2 pieces"):
        stick.draw("cc_jumper_1", folder)


# the jumper over gate column 1, moved onto track 2 by the room in d0 (A's pin goes to track 1)
def jumper_over_gate(folder, room):
    path = folder / "cc_jumper_1.draw.py"
    edit(path, '"n": [[("d0", 0), ("t1", 0)], [("d0", 5), ("g2", 5), ("g2", 3)]]',
         '"n": [[("d0", 0), ("c1", 0)], [("d0", 5), ("g2", 5), ("g2", 3)]]')
    edit(path, '"A": [[("g1", 3), ("t2", 3)]]', '"A": [[("g1", 3), ("t1", 3)]]')
    edit(path, '(("t1", 0), ("t1", 5))', '(("c1", 0), ("c1", 5))')
    edit(path, '"d0": 0.2, "d1": 0.1, "d2": 0.34', f'"d0": {room}, "d1": 0.1, "d2": 0.095')
    edit(path, '"A": (2, 3),', '"A": (1, 3),')


# on the track the jumper is drawn, and its landing then comes within M1.b of VSS's pad,
# which the variant does not make room for
def test_jumper_just_on_its_track_passes_the_track_check(tmp_path):
    folder = copy_jumper(tmp_path)
    jumper_over_gate(folder, 0.445)
    drawn = stick.generator("cc_jumper_1", folder)
    with pytest.raises(stick.DrawError, match=r"M1\.b: Metal1 of VSS"):
        drawn.build()
    assert drawn.metal2["n"].bbox().center().x == 960


def test_jumper_just_off_its_track_is_refused(tmp_path):
    folder = copy_jumper(tmp_path)
    jumper_over_gate(folder, 0.45)
    with pytest.raises(stick.DrawError, match=r"track: jumper of n ends at x 0\.965 um, 0\.005 um off the Metal2 tracks"):
        stick.draw("cc_jumper_1", folder)


def test_jumper_on_a_pin_track_is_refused(tmp_path):
    folder = copy_jumper(tmp_path)
    edit(folder / "cc_jumper_1.draw.py", '(("t1", 0), ("t1", 5))', '(("t2", 0), ("t2", 5))')
    with pytest.raises(stick.DrawError, match=r"track: jumper of n lands on track 2 \(x 0\.960 um\), which holds pin A"):
        stick.draw("cc_jumper_1", folder)


@pytest.mark.parametrize("entry, message", [
    ('(("t1", 0), ("t3", 5))', "is not vertical"),
    ('(("t1", 0), ("t1", 0))', "is not vertical"),
    ('(("t1", 0), ("t1", 5), "diagonal")', "is marked 'diagonal'"),
    ('(("t1", 0),)', r"is \(\('t1', 0\),\), not two path points"),
    ('(("t1", 0), ("t1",))', r"has the end \('t1',\)"),
    ('(("t1", 0), ("t1", "top"))', r"has the end \('t1', 'top'\)"),
    ('(("t1", 0), ("t9", 5))', "names t9, which is outside the cell"),
    ('(("t1", 0), ("t1", 5), "horizontal")', "horizontal Metal2 of n does not run along one row"),
])
def test_garbled_jumper_is_refused(tmp_path, entry, message):
    folder = copy_jumper(tmp_path)
    edit(folder / "cc_jumper_1.draw.py", '(("t1", 0), ("t1", 5))', entry)
    with pytest.raises(stick.DrawError, match=message):
        stick.draw("cc_jumper_1", folder)


@pytest.mark.parametrize("text", ['jumpers = [(("t1", 0), ("t1", 5))]', 'jumpers = {"n": (("t1", 0), ("t1", 5))}'])
def test_jumper_table_of_the_wrong_shape_is_refused(tmp_path, text):
    folder = copy_jumper(tmp_path)
    edit(folder / "cc_jumper_1.draw.py", 'jumpers = {"n": [(("t1", 0), ("t1", 5))]}', text)
    with pytest.raises(stick.DrawError, match="jumper"):
        stick.draw("cc_jumper_1", folder)


# a horizontal piece needs the mark, and the build names its length and the tracks it crosses
def test_horizontal_piece_is_reported():
    drawn = jumper_generator()
    drawn.drawing.jumpers = {"n": [(("t1", 0), ("t3", 0), "horizontal")]}
    drawn.draw_jumpers()
    assert drawn.metal2_notes == ["horizontal Metal2 of n at y 0.640 um, 1.250 um long, crosses tracks 1, 2, 3"]
    assert drawn.metal2["n"].bbox().height() == 200


def rules_with(tmp_path, **values):
    """The kit's rule values with some of them changed, keyed as in the kit's table (Mn_b)."""
    source = rules.rule_file()
    data = json.loads(source.read_text())
    data["drc_rules"].update(values)
    path = tmp_path / "rules.json"
    path.write_text(json.dumps(data))
    return rules.Rules(path)


# the jumper is 0.2 um wide and spans rows 0 to 5 with its end caps: 0.2 x 1.99 um = 0.398 um2
@pytest.mark.parametrize("area, refused", [(0.398, False), (0.3985, True)])
def test_jumper_area_just_met_and_just_broken(tmp_path, area, refused):
    changed = rules_with(tmp_path, Mn_d=area)
    if refused:
        with pytest.raises(stick.DrawError, match=r"M2\.d: Metal2 of n .* is under 0\.3985 um2"):
            stick.draw("cc_jumper_1", JUMPER, changed)
    else:
        stick.draw("cc_jumper_1", JUMPER, changed)


# track 1's jumper keeps 0.38 um from the left side, which half of M2.b must not exceed
@pytest.mark.parametrize("space, refused", [(0.76, False), (0.77, True)])
def test_jumper_margin_to_the_side(tmp_path, space, refused):
    changed = rules_with(tmp_path, Mn_b=space)
    if refused:
        with pytest.raises(stick.DrawError, match=r"Metal2 .* is closer than 0\.385 um to a side \(half of M2\.b\)"):
            stick.draw("cc_jumper_1", JUMPER, changed)
    else:
        stick.draw("cc_jumper_1", JUMPER, changed)


def two_pieces(drawn, gap, layer):
    first = db.Box(0, 0, 200, 1000) if layer == "Metal2" else db.Box(0, 0, 190, 190)
    second = first.moved(first.width() + gap, 0)
    if layer == "Metal2":
        drawn.metal2 = {"a": db.Region(first), "b": db.Region(second)}
        drawn.vias = {}
    else:
        drawn.metal2 = {}
        drawn.vias = {"a": db.Region(first), "b": db.Region(second)}
    drawn.check_metal2()


@pytest.mark.parametrize("layer, rule, limit", [("Metal2", r"M2\.b", 210), ("Via1", r"V1\.b", 220)])
def test_metal2_and_via_spacing_just_met_and_just_broken(layer, rule, limit):
    drawn = jumper_generator()
    two_pieces(drawn, limit, layer)
    with pytest.raises(stick.DrawError, match=rule):
        two_pieces(drawn, limit - 5, layer)


def test_metal2_width_just_met_and_just_broken():
    drawn = jumper_generator()
    drawn.vias = {}
    drawn.metal2 = {"a": db.Region(db.Box(0, 0, 200, 1000))}
    drawn.check_metal2()
    drawn.metal2 = {"a": db.Region(db.Box(0, 0, 195, 1000))}
    with pytest.raises(stick.DrawError, match=r"M2\.a: Metal2 of a is narrower than 0\.2 um"):
        drawn.check_metal2()


def test_metal2_of_two_nets_touching_is_a_short():
    drawn = jumper_generator()
    drawn.vias = {}
    drawn.metal2 = {"a": db.Region(db.Box(0, 0, 200, 1000)), "b": db.Region(db.Box(200, 0, 400, 1000))}
    with pytest.raises(stick.DrawError, match="short: Metal2 of a and b touch"):
        drawn.check_metal2()


# A passes on row 1 above the landing on row 0, whose 0.21 um height leaves 0.155 um, so
# the Via1 must move down off the row; 25 nm is just enough
@pytest.mark.parametrize("offset, refused", [(0.025, False), (0.02, True)])
def test_landing_beside_the_next_row(tmp_path, offset, refused):
    folder = copy_jumper(tmp_path)
    path = folder / "cc_jumper_1.draw.py"
    edit(path, '"A": [[("g1", 3), ("t2", 3)]]', '"A": [[("g1", 3), ("t2", 3)], [("t2", 3), ("t2", 1), ("d0", 1)]]')
    edit(path, '(("t1", 0), ("t1", 5))', f'(("t1", 0, -{offset}), ("t1", 5))')
    if refused:
        with pytest.raises(stick.DrawError, match=r"M1\.b: Metal1 of A .* is under 0\.18 um from n"):
            stick.draw("cc_jumper_1", folder)
    else:
        stick.draw("cc_jumper_1", folder)


# cc_xor3_1 carries p, pn, sn and C across its Metal1 on five jumpers, none on a pin's track
def test_three_input_xor_draws_in_fifteen_sites_with_five_jumpers():
    drawn = stick.generator("cc_xor3_1")
    layout, cell, width = drawn.build()
    assert width == 15 * 480
    tracks = sorted(shapes.bbox().center().x // 480 for shapes in
                    (piece for net in drawn.metal2.values() for piece in net.each()))
    assert tracks == [4, 5, 11, 12, 13]
    assert not set(tracks) & {spec[0] for spec in drawn.drawing.pins.values()}
    assert sorted(drawn.metal2) == ["C", "p", "pn", "sn"]


# the first cc_fa_1 attempt with jumpers (datasheet, cc_fa_1): its pn jumper lies off the tracks
def test_adder_attempt_is_refused_off_the_tracks():
    drawing = stick.load_drawing(ROOT / "tests" / "cases" / "fa1_attempt" / "cc_fa_1.draw.py")
    schematic = spice.read(CELLS / "cc_fa_1.spice", "cc_fa_1")
    with pytest.raises(stick.DrawError, match=r"track: jumper of pn ends at x 7\.590 um, 0\.390 um off"):
        stick.Generator(drawing, schematic).build()

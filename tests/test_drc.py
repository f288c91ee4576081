import klayout.db as db
import pytest

from chord_carry import ROOT, drc, stick

CASES = ROOT / "tests" / "cases" / "drc"

# the widest fingers of the row template (R3), a three-high stack with a
# contact on every gate (L1) and a Metal2 jumper, side by side in one row
PROBES = [("cc_widest_1", CASES), ("cc_stack3_1", CASES), ("cc_jumper_1", ROOT / "tests" / "cases" / "jumper")]


@pytest.fixture(scope="module")
def drc_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drc")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cc_probe_row")
    x = 0
    for name, cases in PROBES:
        drawn, cell, width = stick.draw(name, cases)
        target = layout.create_cell(name)
        target.copy_tree(cell)
        top.insert(db.CellInstArray(target.cell_index(), db.Trans(db.Vector(x, 0))))
        x += width
    gds = folder / "probe.gds"
    layout.write(str(gds))
    return folder / "out", drc.run(gds, "cc_probe_row", folder / "out")


def test_kit_deck_ran(drc_run):
    folder, _ = drc_run
    assert "Total DRC Run time" in (folder / "drc.log").read_text()


def test_widest_fingers_contacted_stack_and_jumper_are_clean(drc_run):
    _, violations = drc_run
    assert violations == {}, f"kit DRC found {violations}"

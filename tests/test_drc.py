import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

from chord_carry import ROOT, stick
from chord_carry.rules import kit_root

CASES = ROOT / "tests" / "cases" / "drc"

# the widest fingers of the row template (R3) and a three-high stack with a
# contact on every gate (L1), side by side in one row
PROBES = ["cc_widest_1", "cc_stack3_1"]


@pytest.fixture(scope="module")
def drc_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drc")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cc_probe_row")
    x = 0
    for name in PROBES:
        drawn, cell, width = stick.draw(name, CASES)
        target = layout.create_cell(name)
        target.copy_tree(cell)
        top.insert(db.CellInstArray(target.cell_index(), db.Trans(db.Vector(x, 0))))
        x += width
    gds = folder / "probe.gds"
    layout.write(str(gds))

    script = kit_root() / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    python = os.environ.get("PYTHON_EXE") or sys.executable
    process = subprocess.run([python, str(script), f"--path={gds}", f"--run_dir={folder / 'out'}",
                              "--topcell=cc_probe_row", "--no_density", "--mp=1"],
                             capture_output=True, text=True, timeout=600,
                             env=dict(os.environ, PDK="ihp-sg13g2"))
    return process.stdout + process.stderr


def test_kit_deck_ran(drc_run):
    assert "Total DRC Run time" in drc_run, drc_run[-2000:]


def test_widest_fingers_and_contacted_stack_are_clean(drc_run):
    violated = re.findall(r"Violated rules are : (.*)", drc_run)
    assert "No DRC violations detected" in drc_run, f"kit DRC found {violated or drc_run[-2000:]}"

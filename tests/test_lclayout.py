import json
import os
import shutil
import subprocess

import pytest

from chord_carry import ROOT, lclayout, trial
from chord_carry.rules import Rules
from chord_carry.spice import SpiceError

CASES = ROOT / "tests" / "cases"
INVERTER = CASES / "inv_trial.spice"
MAJORITY = ROOT / "cells" / "cc_maj3_1.spice"


def load_tech(**environment):
    """Load the technology file the way lclayout does, in lclayout's venv."""
    python = lclayout.venv() / "bin" / "python"
    assert python.exists(), f"{python} is missing; create the lclayout venv or set LCLAYOUT_VENV"
    script = ("import json, sys\n"
              "from lclayout.tech_util import load_tech_file\n"
              "tech = load_tech_file(sys.argv[1])\n"
              "print(json.dumps({'m1_space': tech.min_spacing[('metal1', 'metal1')],\n"
              "                  'power_layer': tech.power_layer,\n"
              "                  'offset': tech.transistor_offset_y}))\n")
    return subprocess.run([str(python), "-c", script, str(lclayout.TECH_FILE)],
                          capture_output=True, text=True, env=dict(os.environ, **environment),
                          timeout=60)


# technology file

def test_tech_file_reads_the_kit_rules():
    process = load_tech()
    assert process.returncode == 0, process.stderr
    values = json.loads(process.stdout)
    assert values["m1_space"] == Rules().dbu("M1.b")
    assert values["power_layer"] == ["metal1"]
    assert values["offset"] == 480


def test_tech_file_names_a_missing_rule(tmp_path):
    data = json.loads(Rules().path.read_text())
    del data["drc_rules"]["M1_b"]
    copy = tmp_path / "rules.json"
    copy.write_text(json.dumps(data))
    process = load_tech(CHORD_CARRY_RULES=str(copy))
    assert process.returncode != 0
    assert "rule M1.b is missing" in process.stderr


def test_tech_file_refuses_another_kit():
    process = load_tech(CHORD_CARRY_KIT="nokit")
    assert process.returncode != 0
    assert "unknown kit 'nokit'" in process.stderr


# netlist for lclayout

@pytest.mark.parametrize("schematic", [INVERTER, MAJORITY])
def test_netlist_renames_models_and_leaves_schematic(tmp_path, schematic):
    before = schematic.read_bytes()
    subckt = lclayout.write_netlist(schematic, tmp_path / "netlist.spice")
    assert schematic.read_bytes() == before

    devices = [line.split() for line in (tmp_path / "netlist.spice").read_text().splitlines()
               if line.startswith("M")]
    assert len(devices) == len(subckt.devices)
    for words, device in zip(devices, subckt.devices):
        assert words[0] == f"M{device.name}"
        assert words[5] == {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[device.model]
    assert "sg13_lv" not in (tmp_path / "netlist.spice").read_text()


def test_netlist_of_garbled_schematic_fails(tmp_path):
    with pytest.raises(SpiceError, match="needs four nodes"):
        lclayout.write_netlist(CASES / "garbled_trial.spice", tmp_path / "netlist.spice")
    assert not (tmp_path / "netlist.spice").exists()


def test_netlist_of_missing_schematic_fails(tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        lclayout.write_netlist(tmp_path / "none.spice", tmp_path / "netlist.spice")


# placement copy

def finished(tmp_path, **state):
    folder = tmp_path / "build" / "cc_maj3_1"
    folder.mkdir(parents=True)
    result = lclayout.Run("cc_maj3_1", folder, placed=True, **state)
    result.placement.write_text("{}")
    return result


@pytest.mark.parametrize("state", [
    dict(routed=False, error="routing failed"),
    dict(routed=True, lvs=False, error="LVS failed"),
    dict(routed=True, lvs=True, legal=False, error="cc_maj3_1: pin X holds no Via1 landing"),
])
def test_failed_cell_leaves_nothing_in_cells(tmp_path, state):
    cells = tmp_path / "cells"
    cells.mkdir()
    assert trial.keep(finished(tmp_path, **state), cells) is None
    assert list(cells.iterdir()) == []


def test_legal_cell_is_copied(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    copied = trial.keep(finished(tmp_path, routed=True, lvs=True, legal=True), cells)
    assert copied == cells / "cc_maj3_1.place.json"
    assert copied.read_text() == "{}"


def test_drawn_cell_gets_no_placement(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "cc_maj3_1.draw.py").write_text("")
    result = finished(tmp_path, routed=True, lvs=True, legal=True)
    assert trial.keep(result, cells) is None
    assert sorted(path.name for path in cells.iterdir()) == ["cc_maj3_1.draw.py"]
    assert "draw.py exists" in result.note


def test_trial_copies_only_the_cell_that_routes(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    shutil.copyfile(CASES / "trial_library.toml", cells / "library.toml")
    shutil.copyfile(INVERTER, cells / "inv_trial.spice")
    shutil.copyfile(MAJORITY, cells / "cc_maj3_1.spice")
    build = tmp_path / "build"

    assert trial.main(["--cells-dir", str(cells), "--build", str(build),
                       "--iterations", "5", "--timeout", "30"]) == 0

    assert (cells / "inv_trial.place.json").exists()
    assert not (cells / "cc_maj3_1.place.json").exists()
    assert (build / "cc_maj3_1" / "cc_maj3_1.place.json").exists()
    rows = {line.split("|")[1].strip(): line for line in
            (build / "report.md").read_text().splitlines() if line.startswith("| ")}
    assert "legal, 3 sites" in rows["inv_trial"]
    assert "reached maximum iterations (5)" in rows["cc_maj3_1"]


def test_timeout_is_a_failure(tmp_path):
    result = lclayout.run(MAJORITY, tmp_path / "cc_maj3_1", timeout=0.5)
    assert result.error == "timed out after 0.5 s"
    assert not result.routed

import json
import os
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from chord_carry import ROOT, drc, lclayout, tech, trial
from chord_carry.rules import Rules, kit_root
from chord_carry.spice import SpiceError

row = tech("row")

CASES = ROOT / "tests" / "cases"
REPORTS = CASES / "drc_reports"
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
              "                  'pairs': sorted(map(sorted, tech.min_spacing)),\n"
              "                  'rows': tech.grid_ys, 'rail': tech.power_rail_width,\n"
              "                  'height': tech.unit_cell_height,\n"
              "                  'wire': tech.wire_width['metal1'],\n"
              "                  'power_layer': tech.power_layer,\n"
              "                  'offset': tech.transistor_offset_y}))\n")
    return subprocess.run([str(python), "-c", script, str(lclayout.TECH_FILE)],
                          capture_output=True, text=True, env=dict(os.environ, **environment),
                          timeout=60)


# technology file

@pytest.fixture(scope="module")
def tech_values():
    process = load_tech()
    assert process.returncode == 0, process.stderr
    return json.loads(process.stdout)


def test_tech_file_reads_the_kit_rules(tech_values):
    assert tech_values["m1_space"] == Rules().dbu("M1.b")
    assert tech_values["power_layer"] == ["metal1"]
    assert tech_values["offset"] == 480


def test_metal1_may_cross_gates(tech_values):
    assert ["metal1", "poly"] not in tech_values["pairs"]


def test_metal1_rows_keep_m1_b_from_the_rails(tech_values):
    rules = Rules()
    rows = tech_values["rows"]
    assert rows == [0, 840, 1260, 1680, 2100, 2520, 2940, 3780]
    least = tech_values["rail"] // 2 + rules.dbu("M1.b") + tech_values["wire"] // 2
    assert least == 480
    for y in rows[1:-1]:
        assert min(y, tech_values["height"] - y) >= least
    for low, high in zip(rows, rows[1:]):
        assert high - low >= rules.dbu("M1.a") + rules.dbu("M1.b")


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


# drawing grid of the adoption step

def probe_row(sites=11):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cc_probe_1")
    row.Template().draw(layout, cell, sites)
    return layout, cell


def test_grid_is_the_kit_decks():
    deck = (kit_root() / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "geometry"
            / "3_1_offgrid.drc").read_text()
    assert f"GRID = {Rules().dbu('grid')}.nm" in deck


@pytest.mark.parametrize("box, expected", [
    (db.Box(2596, 1197, 3025, 1763), db.Box(2595, 1195, 3025, 1765)),
    (db.Box(-7, -3, 4, 9), db.Box(-10, -5, 5, 10)),
    (db.Box(5, 10, 15, 20), db.Box(5, 10, 15, 20)),
])
def test_boxes_grow_outwards_to_the_grid(box, expected):
    assert lclayout.on_grid(box, 5) == expected


def test_area_growth_between_grid_points_lands_on_grid():
    rules = Rules()
    grid = rules.dbu("grid")
    least = round(rules["M1.d"] / row.DBU ** 2)
    piece = db.Box(2000, 1550, 2160, 1760)
    # exact growth in x and y, neither a multiple of the grid
    assert (-(-least // piece.height()) - piece.width()) % grid
    assert (-(-least // piece.width()) - piece.height()) % grid

    layout, cell = probe_row()
    cell.shapes(row.layer(layout, "Metal1")).insert(piece)
    lclayout.complete_metal(layout, cell, rules, cell.bbox().right, {})

    metal = row.region(layout, cell, "Metal1").merged()
    grown = metal.interacting(db.Region(piece))
    assert grown.area() >= least
    assert metal.grid_check(grid, grid).is_empty(), list(metal.grid_check(grid, grid).each())


def test_end_cap_lands_on_grid():
    rules = Rules()
    layout, cell = probe_row()
    contact = db.Box(2000, 1600, 2160, 1760)
    cell.shapes(row.layer(layout, "Cont")).insert(contact)
    cell.shapes(row.layer(layout, "Metal1")).insert(contact)
    lclayout.complete_metal(layout, cell, rules, cell.bbox().right, {})
    metal = row.region(layout, cell, "Metal1").merged()
    cap = rules.dbu("M1.c1")
    assert any((db.Region(box) - metal).is_empty()
               for box in (contact.enlarged(cap, 0), contact.enlarged(0, cap)))
    assert metal.grid_check(5, 5).is_empty()


def test_off_grid_shape_fails_adoption():
    layout, cell = probe_row()
    lclayout.check_grid(layout, cell, Rules())
    cell.shapes(row.layer(layout, "GatPoly")).insert(db.Box(2001, 300, 2131, 3480))
    with pytest.raises(row.RowError, match=r"5 nm grid at \(2001, 300\)"):
        lclayout.check_grid(layout, cell, Rules())


@pytest.mark.parametrize("gap, passes", [(70, True), (69, False)])
def test_gate_poly_keeps_gat_d_from_the_taps(gap, passes):
    rules = Rules()
    assert rules.dbu("Gat.d") == 70
    layout, cell = probe_row()
    tap = row.um(row.TAP)
    cell.shapes(row.layer(layout, "GatPoly")).insert(db.Box(2000, tap + gap, 2130, 1400))
    if passes:
        lclayout.check_taps(layout, cell, rules)
    else:
        with pytest.raises(row.RowError, match="closer than Gat.d to a tap"):
            lclayout.check_taps(layout, cell, rules)


# kit DRC reports

CLEAN_LOG = ("| INFO    | ✅ --- KLayout DRC Check Passed: No DRC violations detected in the "
             "layout. --- ✅\n| INFO    | Total DRC Run time: 18.54 seconds\n")
VIOLATING_LOG = ("| ERROR   | Violated rules are : {'metal1_drw_Offgrid', 'M1.b'}\n\n"
                 "| INFO    | Total DRC Run time: 17.91 seconds\n")


def test_clean_report_reads_empty():
    assert drc.read(REPORTS / "clean.lyrdb", CLEAN_LOG, 0) == {}


def test_violating_report_counts_markers():
    found = drc.read(REPORTS / "violating.lyrdb", VIOLATING_LOG, 1)
    assert found == {"metal1_drw_Offgrid": 2, "M1.b": 1}


@pytest.mark.parametrize("report, log, code, message", [
    ("clean.lyrdb", VIOLATING_LOG, 1, "names"),
    ("violating.lyrdb", CLEAN_LOG, 0, "says clean"),
    ("clean.lyrdb", CLEAN_LOG, 1, "returned 1"),
    ("clean.lyrdb", CLEAN_LOG.splitlines()[0], 0, "ends before its run time"),
    ("clean.lyrdb", "| INFO    | Total DRC Run time: 1 seconds\n", 0, "no single verdict"),
], ids=["clean report", "violating report", "clean with exit 1", "cut log", "no verdict"])
def test_report_and_log_must_agree(report, log, code, message):
    with pytest.raises(drc.DrcError, match=message):
        drc.read(REPORTS / report, log, code)


def test_garbled_report_fails():
    with pytest.raises(drc.DrcError, match="not readable"):
        drc.read(REPORTS / "garbled.lyrdb", VIOLATING_LOG, 1)


def test_missing_report_fails(tmp_path):
    with pytest.raises(drc.DrcError, match="missing"):
        drc.read(tmp_path / "none.lyrdb", CLEAN_LOG, 0)
    with pytest.raises(drc.DrcError, match="wrote no report"):
        drc.report(tmp_path)


# trial

def attempt(placer="meta", sites=11, area=19.9584, violations=None, problem="", routed=True):
    run = lclayout.Run("cc_maj3_1", Path("build"), placed=True, routed=routed, lvs=routed,
                       seconds=4.25)
    finished = routed and not problem
    return trial.Attempt("cc_maj3_1", placer, run, candidates=1, iterations=8,
                         sites=sites if finished else 0, area=area if finished else None,
                         drc=(violations or {}) if finished else None, problem=problem)


def test_area_rows_skip_stretch_and_take_the_least(tmp_path):
    assert trial.area_limits(CASES / "trial_limits_under.toml") == {"inv_trial": 5.4431}
    rows = ('[[spec]]\nfigure = "cc_maj3_1.area_um2"\nmax = {}\n'
            '[[spec]]\nfigure = "cc_maj3_1.area_um2"\nmax = {}\n')
    for first, second in ((18.6, 20.0), (20.0, 18.6)):
        path = tmp_path / "limits.toml"
        path.write_text(rows.format(first, second))
        assert trial.area_limits(path) == {"cc_maj3_1": 18.6}


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    ('[[spec]\nfigure = "x"', "limits file"),
    ('[[spec]]\nfigure = "cc_maj3_1.area_um2"\n', "no numeric max"),
    ('[[spec]]\nfigure = "cc_maj3_1.delay_ps"\nmax = 1\n', "no area row"),
], ids=["missing", "garbled", "no max", "no area row"])
def test_bad_limits_file_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(trial.TrialError, match=message):
        trial.area_limits(path)


def test_verdict_takes_the_narrowest_legal_cell():
    narrow = attempt("smt", sites=10, area=18.144)
    wide = attempt("meta", sites=11, area=19.9584)
    for attempts in ([narrow, wide], [wide, narrow]):
        method, best, reason = trial.verdict(attempts, 20.0)
        assert (method, best) == ("lclayout", narrow)
        assert reason.startswith("smt placer, 10 sites")


@pytest.mark.parametrize("limit, method", [(19.9584, "lclayout"), (19.9583, "drawn"),
                                           (None, "drawn")])
def test_verdict_holds_the_area_row(limit, method):
    assert trial.verdict([attempt()], limit)[0] == method


def test_verdict_refuses_dirty_or_failed_cells():
    attempts = [attempt("meta", violations={"M1.b": 1}),
                attempt("smt", problem="row template: pin X holds no Via1 landing"),
                attempt("flat", routed=False, problem="routing failed")]
    method, best, reason = trial.verdict(attempts, 30.0)
    assert (method, best) == ("drawn", None)
    assert "no routed cell is legal" in reason


def test_report_rows(tmp_path):
    options = SimpleNamespace(arguments=["cc_maj3_1"], attempts=3, iterations=200, timeout=60.0,
                              limits=Path("limits.toml"), build=tmp_path)
    attempts = [attempt("meta"),
                attempt("smt", violations={"metal1_drw_Offgrid": 2, "M1.b": 1}),
                attempt("flat", routed=False, problem="routing failed | out of candidates"),
                trial.Attempt("cc_maj3_1", "hierarchical", drc=None,
                              problem="kit DRC: kit DRC wrote no report in drc")]
    trial.report(attempts, ["cc_fa_1"], {"cc_maj3_1": 18.6}, options, tmp_path / "report.md")
    text = (tmp_path / "report.md").read_text()
    rows = [[cell.strip() for cell in line.strip("|").split("|")]
            for line in text.splitlines() if line.startswith("| cc_maj3_1 |")]
    assert rows[0][1:9] == ["meta", "1 of 3", "8 of 200", "legal, over the area row", "11",
                            "19.9584 > 18.6", "clean", "4.2"]
    assert rows[1][4] == "kit DRC violations"
    assert rows[1][7] == "M1.b (1), metal1_drw_Offgrid (2)"
    assert rows[2][4] == "routing failed / out of candidates"
    assert rows[2][7] == "not run"
    assert rows[3][7] == "failed"
    assert rows[4][1:] == ["drawn", "the narrowest legal lclayout cell (meta, 11 sites, "
                           "19.9584 um2) misses the 18.6 um2 area row"]
    assert "Not run, no schematic yet: cc_fa_1." in text


@pytest.mark.parametrize("limits, method", [("trial_limits_under.toml", "drawn"),
                                            ("trial_limits_at.toml", "lclayout")])
def test_trial_leaves_cells_untouched(tmp_path, limits, method):
    cells = tmp_path / "cells"
    cells.mkdir()
    shutil.copyfile(CASES / "trial_library.toml", cells / "library.toml")
    shutil.copyfile(INVERTER, cells / "inv_trial.spice")
    before = {path.name: path.read_bytes() for path in cells.iterdir()}
    build = tmp_path / "build"

    assert trial.main(["--cells-dir", str(cells), "--build", str(build), "--placers", "meta",
                       "--limits", str(CASES / limits)]) == 0

    assert {path.name: path.read_bytes() for path in cells.iterdir()} == before
    assert sorted(path.name for path in tmp_path.iterdir()) == ["build", "cells"]
    assert (build / "inv_trial" / "meta" / "inv_trial.place.json").exists()
    text = (build / "report.md").read_text()
    row_text = next(line for line in text.splitlines() if line.startswith("| inv_trial | meta"))
    assert "| 3 | 5.4432 " in row_text and "| clean |" in row_text
    assert f"| inv_trial | {method} |" in text
    assert "Not run, no schematic yet: cc_maj3_1." in text


def test_trial_refuses_a_missing_limits_file(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    shutil.copyfile(CASES / "trial_library.toml", cells / "library.toml")
    assert trial.main(["--cells-dir", str(cells), "--build", str(tmp_path / "build"),
                       "--limits", str(tmp_path / "none.toml")]) == 1
    assert not (tmp_path / "build").exists()

def test_timeout_is_a_failure(tmp_path):
    result = lclayout.run(MAJORITY, tmp_path / "cc_maj3_1", timeout=0.5)
    assert result.error == "timed out after 0.5 s"
    assert not result.routed


def test_trial_refuses_a_build_folder_in_cells(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    shutil.copyfile(CASES / "trial_library.toml", cells / "library.toml")
    assert trial.main(["--cells-dir", str(cells), "--build", str(cells / "trial")]) == 1
    assert sorted(path.name for path in cells.iterdir()) == ["library.toml"]

import os
import re
import subprocess

import pytest

from chord_carry import ROOT, block, drc, shuttle

CASES = ROOT / "tests" / "cases" / "block"


def test_liberty_areas_by_cell():
    areas = block.liberty_areas([CASES / "small.lib"])
    assert areas == {"sg13g2_inv_1": 5.4432, "cc_maj3_1": 14.5152}


def test_liberty_cell_without_area_fails():
    with pytest.raises(block.BlockError, match="has no area"):
        block.liberty_areas([CASES / "no_area.lib"])


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(block.BlockError, match="missing"):
        block.liberty_areas([tmp_path / "none.lib"])


def test_instances_of_the_top_module_only():
    counts = block.instances(CASES / "small.v")
    assert counts == {"sg13g2_inv_1": 2, "cc_maj3_1": 1}


def test_netlist_without_top_fails(tmp_path):
    netlist = tmp_path / "other.v"
    netlist.write_text("module other (a);\n  input a;\nendmodule\n")
    with pytest.raises(block.BlockError, match="no module cc_mul8"):
        block.instances(netlist)


def test_cell_area_by_hand():
    counts = block.instances(CASES / "small.v")
    areas = block.liberty_areas([CASES / "small.lib"])
    assert block.cell_area(counts, areas) == pytest.approx(2 * 5.4432 + 14.5152)


def test_master_without_liberty_area_fails():
    with pytest.raises(block.BlockError, match="sg13g2_buf_1"):
        block.cell_area({"sg13g2_buf_1": 1}, {"sg13g2_inv_1": 5.4432})


def test_design_area_from_the_report():
    assert block.design_area(CASES / "report.log") == (25.0, 1.0)


def test_report_with_two_areas_fails(tmp_path):
    log = tmp_path / "6_report.log"
    log.write_text((CASES / "report.log").read_text() * 2)
    with pytest.raises(block.BlockError, match="2 design areas"):
        block.design_area(log)


def test_report_without_area_fails(tmp_path):
    log = tmp_path / "6_report.log"
    log.write_text("finish report_design_area\n")
    with pytest.raises(block.BlockError, match="0 design areas"):
        block.design_area(log)


def test_area_at_the_tolerance_passes():
    assert block.check_area(100.5, 100.0) == pytest.approx(0.005)


@pytest.mark.parametrize("total, reported", [(100.51, 100.0), (99.49, 100.0)])
def test_area_just_past_the_tolerance_fails(total, reported):
    with pytest.raises(block.BlockError, match="apart"):
        block.check_area(total, reported)


def test_case_netlist_against_its_report_fails():
    counts = block.instances(CASES / "small.v")
    total = block.cell_area(counts, block.liberty_areas([CASES / "small.lib"]))
    with pytest.raises(block.BlockError, match="25.4 um2"):
        block.check_area(total, block.design_area(CASES / "report.log")[0])


def route_log(tmp_path, text):
    log = tmp_path / "5_2_route.log"
    log.write_text(text)
    return log


def with_violations(counts):
    lines = (CASES / "route.log").read_text().splitlines()
    found = [number for number, line in enumerate(lines) if line.startswith("[INFO DRT-0199]")]
    assert len(found) == len(counts)
    for number, count in zip(found, counts):
        lines[number] = f"[INFO DRT-0199]   Number of violations = {count}."
    return "\n".join(lines) + "\n"


def test_route_figures():
    assert block.route_figures(CASES / "route.log") == {
        "wire_length_um": 6808, "vias": 1909, "violations_before_repair": 62}


@pytest.mark.parametrize("counts", [(62, 26, 11, 0), (7, 26, 11, 40)])
def test_violations_of_the_0th_iteration(tmp_path, counts):
    found = block.route_figures(route_log(tmp_path, with_violations(counts)))
    assert found["violations_before_repair"] == counts[0]


@pytest.mark.parametrize("line, garbled", [
    ("Total wire length = 6808 um.", "Total wire length = 68O8 um."),
    ("Total wire length = 6808 um.", "Total wire length = 6808.5 um."),
    ("Total number of vias = 1909.", "Total number of vias = 1,909."),
    ("[INFO DRT-0199]   Number of violations = 62.", "[INFO DRT-0199]   Number of violations = -62."),
])
def test_garbled_route_figure_fails(tmp_path, line, garbled):
    head, tail = (CASES / "route.log").read_text().rsplit(line, 1)
    with pytest.raises(block.BlockError, match="not a whole number"):
        block.route_figures(route_log(tmp_path, head + garbled + tail))


@pytest.mark.parametrize("line", [
    "[INFO DRT-0198] Complete detail routing.",
    "[INFO DRT-0195] Start 0th optimization iteration.",
    "[INFO DRT-0199]   Number of violations = 62.",
    "Total wire length = 6808 um.",
    "Total number of vias = 1909.",
])
def test_route_log_without_a_line_fails(tmp_path, line):
    lines = (CASES / "route.log").read_text().splitlines()
    last = max(number for number, text in enumerate(lines) if text == line)
    del lines[last]
    with pytest.raises(block.BlockError, match=r"gives 0 lines|has 0 lines"):
        block.route_figures(route_log(tmp_path, "\n".join(lines) + "\n"))


def test_route_log_with_two_routes_fails(tmp_path):
    text = (CASES / "route.log").read_text()
    with pytest.raises(block.BlockError, match="2 lines"):
        block.route_figures(route_log(tmp_path, text * 2))


def test_missing_route_log_fails(tmp_path):
    with pytest.raises(block.BlockError, match="missing"):
        block.route_figures(tmp_path / "5_2_route.log")


READ_BACK = """
import os

import odb
from openroad import Design, Tech

# the database goes with the Tech, so the Tech must stay referenced
tech = Tech()
design = Design(tech)
design.readDb(os.environ["ROUTED_ODB"])
block = design.getBlock()
decoder = odb.dbWireDecoder
nets = length = vias = 0
for net in block.getNets():
    if net.isSpecial() or net.getWire() is None:
        continue
    nets += 1
    wire = decoder()
    wire.begin(net.getWire())
    last = None
    while (op := wire.next()) != decoder.END_DECODE:
        if op in (decoder.JUNCTION, decoder.SHORT, decoder.VWIRE):
            raise SystemExit(f"{net.getName()} has a branch that is not read back")
        if op == decoder.PATH:
            last = None
        elif op in (decoder.POINT, decoder.POINT_EXT):
            point = wire.getPoint()[:2] if op == decoder.POINT else wire.getPoint_ext()[:2]
            if last is not None:
                length += abs(point[0] - last[0]) + abs(point[1] - last[1])
            last = point
        elif op in (decoder.VIA, decoder.TECH_VIA):
            vias += 1
print(f"read back {nets} nets, {length} dbu at {block.getDbUnitsPerMicron()} per um, {vias} vias")
"""


def test_route_log_against_the_routed_database(tmp_path):
    route = block.route_figures(block.LOGS / "5_2_route.log")
    database = block.RESULTS / "6_final.odb"
    assert database.exists(), f"{database} is missing"
    script = tmp_path / "read_back.py"
    script.write_text(READ_BACK)
    process = subprocess.run(["openroad", "-threads", "1", "-python", "-no_splash", "-exit", str(script)],
                             capture_output=True, text=True, timeout=600,
                             env=dict(os.environ, ROUTED_ODB=str(database)))
    found = re.findall(r"^read back (\d+) nets, (\d+) dbu at (\d+) per um, (\d+) vias$", process.stdout, re.M)
    assert process.returncode == 0 and len(found) == 1, process.stdout + process.stderr
    nets, length, per_um, vias = map(int, found[0])
    assert nets > 0
    assert vias == route["vias"]

    # path centre lines, patches left out, which the router prints cut to whole um
    assert length // per_um == route["wire_length_um"]


def test_sta_figures():
    figures = block.read_sta((CASES / "sta_typ.log").read_text())
    assert figures["setup_slack_ns"] == pytest.approx(3.6028)
    assert figures["hold_slack_ns"] == pytest.approx(0.2647)
    assert figures["tns_ns"] == 0.0
    assert figures["startpoint"] == "regs[1].inb"
    assert figures["endpoint"] == "o3"
    assert figures["arrival_ns"] == pytest.approx(0.6069)
    assert figures["required_ns"] == pytest.approx(5.0467)


def test_sta_without_worst_slack_fails():
    text = (CASES / "sta_typ.log").read_text().replace("worst slack max", "slack max")
    with pytest.raises(block.BlockError, match="setup_slack_ns"):
        block.read_sta(text)


def test_sta_error_fails():
    text = "Error: sta.tcl, 7 cc_mul8 is not linked.\n" + (CASES / "sta_typ.log").read_text()
    with pytest.raises(block.BlockError, match="error"):
        block.read_sta(text)


def test_sta_without_path_fails():
    text = "\n".join(line for line in (CASES / "sta_typ.log").read_text().splitlines()
                     if "data arrival time" not in line)
    with pytest.raises(block.BlockError, match="arrival_ns"):
        block.read_sta(text)


def write_report(path, categories, items):
    names = "".join(f"<category><name>'{name}'</name></category>" for name in categories)
    markers = "".join(f"<item><category>'{name}'</category></item>" for name in items)
    path.write_text(f"<report-database><categories>{names}</categories>"
                    f"<items>{markers}</items></report-database>")
    return path


def test_report_categories(tmp_path):
    report = write_report(tmp_path / "full.lyrdb", ["Ant.i", "TM2.c", "pSD.n"], ["TM2.c"])
    assert drc.categories(report) == {"Ant.i", "TM2.c", "pSD.n"}
    assert drc.counts(report) == {"TM2.c": 1}


def test_report_without_categories_fails(tmp_path):
    report = tmp_path / "full.lyrdb"
    report.write_text("<report-database><items/></report-database>")
    with pytest.raises(drc.DrcError, match="categories"):
        drc.categories(report)


def test_shuttle_report_of_every_deck_passes(tmp_path):
    shuttle.check_decks(write_report(tmp_path / "full.lyrdb", ["M1.b", "Ant.i", "TM2.c", "pSD.n"], []))


def test_shuttle_report_without_antenna_fails(tmp_path):
    report = write_report(tmp_path / "full.lyrdb", ["M1.b", "TM2.c", "pSD.n"], [])
    with pytest.raises(shuttle.ShuttleError, match="antenna"):
        shuttle.check_decks(report)


def test_shuttle_without_routed_layout_fails(tmp_path):
    with pytest.raises(shuttle.ShuttleError, match="missing"):
        shuttle.run(tmp_path / "none.gds", tmp_path / "out")


def density_folder(tmp_path, text):
    (tmp_path / "tile_cc_mul8_density.log").write_text(text)
    return tmp_path


def test_densities_from_the_deck_log(tmp_path):
    found = shuttle.densities(density_folder(tmp_path, (CASES / "density.log").read_text()))
    assert found["Metal1"] == 42.64
    assert found["Activ"] == 47.88
    assert set(found) == set(shuttle.DENSITY_LAYERS)


def test_density_log_without_a_layer_fails(tmp_path):
    text = "\n".join(line for line in (CASES / "density.log").read_text().splitlines()
                     if "Metal3 " not in line)
    with pytest.raises(shuttle.ShuttleError, match="0 densities of Metal3"):
        shuttle.densities(density_folder(tmp_path, text))


def test_unfinished_density_log_fails(tmp_path):
    text = (CASES / "density.log").read_text().replace("completed", "stopped")
    with pytest.raises(shuttle.ShuttleError, match="did not finish"):
        shuttle.densities(density_folder(tmp_path, text))


def test_missing_density_log_fails(tmp_path):
    with pytest.raises(shuttle.ShuttleError, match="0 density logs"):
        shuttle.densities(tmp_path)


def test_pending_settles_all_four_ways(tmp_path):
    from chord_carry import pending

    listed = tmp_path / "pending"
    listed.write_text("# open items\nlibrary:drc:shuttle   measured below\nlibrary:miss:*   each miss\n")
    empty = tmp_path / "empty"
    empty.write_text("library:miss:*   each miss\n")
    assert pending.settle("library:drc:shuttle", None, empty) is None
    assert pending.settle("library:drc:shuttle", "M1.j (1)", listed) == "open library:drc:shuttle: M1.j (1)"
    with pytest.raises(pending.PendingError, match="has no row"):
        pending.settle("library:drc:shuttle", "M1.j (1)", empty)
    with pytest.raises(pending.PendingError, match="must go"):
        pending.settle("library:drc:shuttle", None, listed)
    with pytest.raises(pending.PendingError, match="missing"):
        pending.settle("library:drc:shuttle", None, tmp_path / "none")


@pytest.mark.parametrize("offset", [0.11, -0.11])
def test_deck_density_just_past_the_agreement_fails(offset):
    own = {name: 40.0 for name in shuttle.DENSITY_LAYERS}
    deck = dict(own, Metal2=40.0 + offset)
    with pytest.raises(shuttle.ShuttleError, match="Metal2"):
        shuttle.compare_densities(deck, own)


def test_deck_density_within_the_agreement_passes():
    own = {name: 40.0 for name in shuttle.DENSITY_LAYERS}
    shuttle.compare_densities(dict(own, Metal1=40.09), own)


def test_tile_keeps_fill_wholly_inside_the_die(tmp_path):
    import klayout.db as db

    def layout_with(extra):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("cc_mul8")
        top.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, 10000, 10000))
        top.shapes(layout.layer(189, 0)).insert(db.Box(0, 0, 10000, 10000))
        top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 2000, 10000))
        extra(layout, top)
        return layout

    original = tmp_path / "original.gds"
    layout_with(lambda layout, top: None).write(str(original))

    def filled(layout, top):
        fill = layout.create_cell("Met1_S_FILL_CELL")
        fill.shapes(layout.layer(8, 22)).insert(db.Box(0, 0, 1000, 1000))
        ring = layout.create_cell("sealring_variant")
        ring.shapes(layout.layer(39, 0)).insert(db.Box(-5000, -5000, -4000, 15000))
        top.insert(db.CellInstArray(ring.cell_index(), db.Trans()))
        # three in the die, one across its right edge, one outside
        for x in (3000, 5000, 7000, 9500, 12000):
            top.insert(db.CellInstArray(fill.cell_index(), db.Trans(db.Vector(x, 4000))))

    source = tmp_path / "filled.gds"
    layout_with(filled).write(str(source))
    tile = tmp_path / "tile.gds"
    assert shuttle.keep_die(source, original, tile, "cc_mul8") == {"8/22": 3}
    found = shuttle.die_densities(tile, "cc_mul8")
    assert found["Metal1"] == pytest.approx(100 * (2 * 10 + 3 * 1) / 100)
    layout = db.Layout()
    layout.read(str(tile))
    assert layout.cell("cc_mul8").bbox() == db.Box(0, 0, 10000, 10000)

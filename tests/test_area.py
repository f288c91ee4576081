import klayout.db as db
import pytest

from chord_carry import ROOT, library, pending, tech, trial

row = tech("row")


def area_limits():
    return trial.area_limits(ROOT / "signoff" / "chord_carry.limits.toml")


def boundary_area(path, name):
    try:
        return trial.boundary_area(path, name)
    except trial.TrialError as error:
        pytest.fail(str(error))


def laid_out():
    return [name for name, entry in library.load()["cell"].items() if entry["method"] != "none"]


# signoff measures a row cell by the bounding box of every layer (a pending 'tool:' row),
# so the boundary area is held to the specification's limit here; a cell over its
# limit is open while signoff/pending lists library:miss:area_CELL
@pytest.mark.parametrize("name", laid_out())
def test_laid_out_cell_meets_its_area_limit(name):
    limit = area_limits()[name]
    area = boundary_area(ROOT / "build" / "gds" / f"{name}.gds", name)
    failure = None if area <= limit else f"{name}: {area:.2f} um2 over {limit} um2"
    try:
        pending.settle(f"library:miss:area_{name}", failure)
    except pending.PendingError as error:
        pytest.fail(str(error))


def test_boundary_area_of_eight_sites(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cc_probe_1")
    row.Template().draw(layout, cell, 8)
    path = tmp_path / "probe.gds"
    layout.write(str(path))
    assert boundary_area(path, "cc_probe_1") == pytest.approx(3.84 * 3.78, abs=1e-6)


@pytest.mark.parametrize("sites, passes", [(10, True), (11, False)])
def test_majority_limit_by_sites(tmp_path, sites, passes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cc_probe_1")
    row.Template().draw(layout, cell, sites)
    path = tmp_path / "probe.gds"
    layout.write(str(path))
    assert (boundary_area(path, "cc_probe_1") <= area_limits()["cc_maj3_1"]) is passes


def test_missing_layout_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="is missing"):
        boundary_area(tmp_path / "cc_maj3_1.gds", "cc_maj3_1")


def test_layout_without_the_cell_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    row.Template().draw(layout, layout.create_cell("cc_probe_1"), 8)
    path = tmp_path / "probe.gds"
    layout.write(str(path))
    with pytest.raises(pytest.fail.Exception, match="holds no cell cc_maj3_1"):
        boundary_area(path, "cc_maj3_1")

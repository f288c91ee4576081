import pytest

from chord_carry import sideload
from chord_carry.arcs import corners
from chord_carry.sideload import SideLoadError

TYPICAL = next(corner for corner in corners() if corner.process == "tt")


@pytest.mark.parametrize("found, table, over", [
    (105.1e-12, 100e-12, True), (104.9e-12, 100e-12, False),
    (94.9e-12, 100e-12, True), (95.1e-12, 100e-12, False),
    (22.1e-12, 20e-12, True), (21.9e-12, 20e-12, False),
])
def test_misfit_just_past_five_percent_or_two_ps(found, table, over):
    assert (sideload.misfit(found, table) > 1) is over


# two half adders: CO of u1 loads 2 + 3 fF, CO of u2 loads 4 fF
def instances(order):
    cells = [("cc_ha_1", "u1", {"A": "a", "B": "b", "S": "s1", "CO": "c1"}),
             ("cc_ha_1", "u2", {"A": "c", "B": "d", "S": "s2", "CO": "c2"}),
             ("cc_maj3_1", "u3", {"A": "c1", "B": "c2", "C": "c1", "X": "x"})]
    return cells if order else [cells[1], cells[0], cells[2]]


def outputs_of(cell):
    return {"cc_ha_1": {"S", "CO"}, "cc_maj3_1": {"X"}}[cell]


def capacitance(cell, pin):
    return {"A": 2e-15, "B": 4e-15, "C": 3e-15}[pin]


@pytest.mark.parametrize("order", [True, False])
def test_block_load_is_the_largest_net(order):
    assert sideload.block_load("cc_ha_1", "CO", instances(order), outputs_of, capacitance) == \
        pytest.approx(5e-15)


def test_block_without_the_cell_fails():
    with pytest.raises(SideLoadError, match="holds no cc_xor3_1"):
        sideload.block_load("cc_xor3_1", "X", instances(True), outputs_of, capacitance)


LIBERTY = """library (case) {
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  cell (cc_case_1) {
    pin (CO) {
      direction : "output";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
    }
    pin (S) {
      direction : "output";
      max_capacitance : 0.3;
    }
    pin (X) {
      direction : "output";
      min_capacitance : 0.00x1;
      max_capacitance : 0.3;
    }
  }
}
"""


def test_load_limits_in_farads(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(LIBERTY)
    assert sideload.load_limits(path, "cc_case_1", "CO") == (pytest.approx(1e-15), pytest.approx(3e-13))


@pytest.mark.parametrize("cell, pin, message", [
    ("cc_case_1", "S", "has no min_capacitance"),
    ("cc_case_1", "X", "garbled capacitance limit"),
    ("cc_case_1", "Y", "has no pin Y"),
    ("cc_none_1", "CO", "has no cell cc_none_1"),
])
def test_load_limit_gaps_fail(tmp_path, cell, pin, message):
    path = tmp_path / "case.lib"
    path.write_text(LIBERTY)
    with pytest.raises(SideLoadError, match=message):
        sideload.load_limits(path, cell, pin)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(SideLoadError, match="is missing"):
        sideload.load_limits(tmp_path / "none.lib", "cc_case_1", "CO")


@pytest.mark.parametrize("delays", [(110e-12, 130e-12), (130e-12, 110e-12)])
def test_run_takes_the_worst_case(tmp_path, monkeypatch, delays):
    # every case reads a 100 ps arc; the first simulated case gives the first delay
    given = iter(delays * 100)
    monkeypatch.setattr(sideload, "simulate", lambda *args, **kwargs: {"delay": next(given)})
    monkeypatch.setattr(sideload, "liberty_entry", lambda *args: 0.1)
    monkeypatch.setattr(sideload, "load_limits", lambda *args: (1e-15, 3e-13))
    monkeypatch.setattr(sideload, "block_instances",
                        lambda corner, data=None: (instances(True), outputs_of, capacitance))
    monkeypatch.setattr(sideload, "whens", lambda *args: {""})
    found = sideload.run("cc_ha_1", "S", "CO", TYPICAL, None, tmp_path / "cell.spice", tmp_path)
    assert found["misfit"] == pytest.approx(30 / 5)
    assert found["cases"] == 2 * 2 * 2 * 2 * 3
    assert found["block_load_ff"] == pytest.approx(5)


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sideload, "ROOT", tmp_path)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert sideload.main(["cc_ha_1", "S", "CO", "--corner", TYPICAL.name]) == 1
    assert "is missing" in capsys.readouterr().err


def test_whens_of_the_committed_liberty():
    path = sideload.own_liberty(TYPICAL.name)
    assert sideload.whens(path, "cc_ha_1", "S", "A") == {"!B", "B"}
    assert sideload.whens(path, "cc_ha_1", "CO", "B") == {""}
    with pytest.raises(SideLoadError, match="no pin Y"):
        sideload.whens(path, "cc_ha_1", "Y", "A")
    with pytest.raises(SideLoadError, match="has no cell cc_none_1"):
        sideload.whens(path, "cc_none_1", "S", "A")

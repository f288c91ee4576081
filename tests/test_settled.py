import math
from pathlib import Path

import pytest

from chord_carry import ROOT, settled
from chord_carry.arcs import corners
from chord_carry.settled import Edge, SettledError

CORNERS = {corner.name: corner for corner in corners()}
TYPICAL = CORNERS["typ_1p20V_25C"]
SLOW = CORNERS["slow_1p08V_125C"]
CASES = Path(__file__).parent / "cases" / "settled"
SWITCH = {"cell": {"cc_switch_1": {"ports": ["A", "X", "VDD", "VSS"], "functions": {"X": "A"}}}}


def netlist(name):
    path = ROOT / "build" / "extracted" / f"{name}.spice"
    if not path.exists():
        pytest.fail(f"{path} is missing; run make extract")
    return path


def liberty(corner):
    return ROOT / "lib" / f"chord_carry_{corner.name}.lib"


# the switch cell: R = 10 kohm into 10 fF on X, and into 5 fF inside

def switch_edge(rising):
    return Edge("cc_switch_1", "A", rising, "X", (), 0.0186e-9, 10e-15)


@pytest.mark.parametrize("rising, energy", [(True, 5e-15 * 1.2 ** 2), (False, 0.0)])
def test_switch_cell_against_hand_calculation(tmp_path, rising, energy):
    found = settled.simulate(switch_edge(rising), CASES / "cc_switch_1.spice", TYPICAL, tmp_path,
                             step=0.25e-12, after=2e-9, data=SWITCH)
    # the switch closes as the input crosses half the supply
    assert found["delay"] == pytest.approx(100e-12 * math.log(2), rel=0.01)
    assert found["slew"] == pytest.approx(100e-12 * math.log(4), rel=0.01)
    assert found["energy"] == pytest.approx(energy, abs=0.05e-15)


# the output settles within 0.1 % some 691 ps after the switch closes, 15.5 ps before
# the end of the ramp
@pytest.mark.parametrize("after, ends", [(0.69e-9, True), (0.66e-9, False)])
def test_end_window_just_past_the_margin(tmp_path, after, ends):
    run = lambda: settled.simulate(switch_edge(True), CASES / "cc_switch_1.spice", TYPICAL,
                                   tmp_path, step=0.25e-12, after=after, data=SWITCH)
    if ends:
        run()
    else:
        with pytest.raises(SettledError, match="at the end the output"):
            run()


def test_coarse_step_fails(tmp_path):
    # 7 ps is over a twentieth of the 139 ps slew
    with pytest.raises(SettledError, match="coarse for a slew"):
        settled.simulate(switch_edge(True), CASES / "cc_switch_1.spice", TYPICAL, tmp_path,
                         step=7e-12, after=2e-9, data=SWITCH)


@pytest.mark.parametrize("level, high, ok", [
    (1.2 * 0.999 + 1e-5, True, True), (1.2 * 0.999 - 1e-5, True, False),
    (1.2 * 0.001 - 1e-5, False, True), (1.2 * 0.001 + 1e-5, False, False)])
def test_rail_just_past_the_margin(level, high, ok):
    if ok:
        settled.check_rail(level, high, 1.2, "case:")
    else:
        with pytest.raises(SettledError, match="not within 0.1%"):
            settled.check_rail(level, high, 1.2, "case:")


def test_missing_figure_fails():
    values = {"delay": 1e-11, "low_at": 1e-11, "high_at": 2e-11, "charge": -1e-14,
              "before": 0.0, "after": 1.2, "static": 0.0}
    for name in values:
        broken = {**values, name: math.nan}
        with pytest.raises(SettledError, match=f"no {name}"):
            settled.figures(broken, switch_edge(True), True, 1.2, 1e-9, 1e-13, "case")


def test_side_states_of_a_condition():
    assert settled.side_states("(!B&C)", "A", ["A", "B", "C"]) == [(("B", 0), ("C", 1))]
    assert settled.side_states("(!A&!B) | (A&B)", "C", ["A", "B", "C"]) == [
        (("A", 0), ("B", 0)), (("A", 1), ("B", 1))]
    assert len(settled.side_states("", "A", ["A", "B"])) == 2
    with pytest.raises(SettledError, match="no state"):
        settled.side_states("B&!B", "A", ["A", "B"])
    with pytest.raises(SettledError, match="holds more than"):
        settled.side_states("B+C", "A", ["A", "B", "C"])


LIBERTY_CASE = """library (case) {
  cell (cc_case_1) {
    pin (X) {
      timing () {
        related_pin : "A";
        when : "!B";
        cell_rise (delay_5x5) {
          index_1 ("0.1, 0.2");
          index_2 ("0.001, 0.01");
          values ("1, 2", "3, 4");
        }
      }
      timing () {
        related_pin : "A";
        when : "B";
        cell_rise (delay_5x5) {
          index_1 ("0.1, 0.2");
          index_2 ("0.001, 0.01");
          values ("5, 6", "7");
        }
      }
    }
  }
}
"""


def test_liberty_entry_by_index(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(LIBERTY_CASE)
    assert settled.liberty_entry(path, "cc_case_1", "X", "A", "!B", "cell_rise", 0.2, 0.001) == 3
    assert settled.liberty_entry(path, "cc_case_1", "X", "A", "!B", "cell_rise", 0.1, 0.01) == 2


@pytest.mark.parametrize("arguments, message", [
    (("cc_none_1", "X", "A", "!B", "cell_rise", 0.1, 0.01), "no cell cc_none_1"),
    (("cc_case_1", "Y", "A", "!B", "cell_rise", 0.1, 0.01), "no pin Y"),
    (("cc_case_1", "X", "A", "", "cell_rise", 0.1, 0.01), "0 timing groups"),
    (("cc_case_1", "X", "A", "!B", "cell_fall", 0.1, 0.01), "0 cell_fall tables"),
    (("cc_case_1", "X", "A", "!B", "cell_rise", 0.15, 0.01), "0.15 is not a table index"),
    (("cc_case_1", "X", "A", "B", "cell_rise", 0.1, 0.01), "is not 2 by 2"),
    (("cc_case_1", "X", "A", "!B", "cell_height", 0.1, 0.01), "no table kind"),
])
def test_liberty_entry_gaps_fail(tmp_path, arguments, message):
    path = tmp_path / "case.lib"
    path.write_text(LIBERTY_CASE)
    with pytest.raises(SettledError, match=message):
        settled.liberty_entry(path, *arguments)


def test_missing_or_garbled_liberty_fails(tmp_path):
    with pytest.raises(SettledError, match="is missing"):
        settled.liberty_entry(tmp_path / "none.lib", "cc_case_1", "X", "A", "!B", "cell_rise",
                              0.1, 0.01)
    path = tmp_path / "case.lib"
    path.write_text("".join(LIBERTY_CASE.splitlines(keepends=True)[:10]))
    with pytest.raises(SettledError, match="closing brace"):
        settled.liberty_entry(path, "cc_case_1", "X", "A", "!B", "cell_rise", 0.1, 0.01)


def within(found, table, share=0.05, floor=2e-12):
    return abs(found - table) <= max(share * table, floor)


# committed tables against a settled start

def test_ha_s_fall_from_a_settled_output(tmp_path):
    edge = Edge("cc_ha_1", "A", False, "S", (("B", 0),), 0.0186e-9, 0.3e-12)
    found = settled.simulate(edge, netlist("cc_ha_1"), SLOW, tmp_path, step=2e-12, after=25e-9)
    table = settled.liberty_entry(liberty(SLOW), "cc_ha_1", "S", "A", "!B", "cell_fall",
                                  0.0186, 0.3) * 1e-9
    assert within(found["delay"], table), f"{found['delay'] * 1e12:.1f} ps against {table * 1e12:.1f}"


def test_ha_s_rise_energy_at_the_table_centre(tmp_path):
    edge = Edge("cc_ha_1", "A", True, "S", (("B", 0),), 0.3294e-9, 0.0648e-12)
    found = settled.simulate(edge, netlist("cc_ha_1"), SLOW, tmp_path, step=2e-12, after=10e-9)
    table = settled.liberty_entry(liberty(SLOW), "cc_ha_1", "S", "A", "!B", "rise_power",
                                  0.3294, 0.0648) * 1e-12
    assert found["energy"] / 1.35 <= table <= found["energy"] * 1.35, \
        f"{found['energy'] * 1e15:.2f} fJ against {table * 1e15:.2f}"


def test_xor3_light_load_slew_with_a_converged_step(tmp_path):
    edge = Edge("cc_xor3_1", "A", True, "X", (("B", 0), ("C", 1)), 2.5074e-9, 1e-15)
    fine, finer = (settled.simulate(edge, netlist("cc_xor3_1"), TYPICAL, tmp_path / f"step{step}",
                                    step=step * 1e-12, after=1e-9)
                   for step in (1, 0.25))
    assert abs(fine["slew"] - finer["slew"]) < 0.1e-12
    table = settled.liberty_entry(liberty(TYPICAL), "cc_xor3_1", "X", "A", "(!B&C)",
                                  "fall_transition", 2.5074, 0.001) * 1e-9
    assert abs(finer["slew"] - table) <= 2e-12, \
        f"{finer['slew'] * 1e12:.2f} ps against {table * 1e12:.2f}"


def test_fitted_step_cuts_a_coarse_step(tmp_path):
    # 7 ps is coarse for the 139 ps slew, and the rerun takes 0.8 x 139 / 20 = 5.5 ps
    found = settled.simulate(switch_edge(True), CASES / "cc_switch_1.spice", TYPICAL, tmp_path,
                             step=7e-12, after=2e-9, data=SWITCH, fit=True)
    assert found["slew"] == pytest.approx(100e-12 * math.log(4), rel=0.02)
    assert "tran 5.5" in (tmp_path / "deck.cir").read_text()

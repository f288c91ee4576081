import math

import pytest

from chord_carry import ROOT, characterise, library
from chord_carry.arcs import Point, corners, kit_index, kit_liberty
from chord_carry.characterise import CharacteriseError, Group

TYPICAL = next(corner for corner in corners() if corner.process == "tt")


def figures(delays, slews=(2e-11, 3e-11), level=1.2, energy=-1e-15, positive=True):
    """ngspice figures of one point with the given delays; level is the end of the first edge."""
    rail = 0.0 if positive else 1.2
    return {"delay1_0": delays[0], "delay2_0": delays[1], "slew1_0": slews[0], "slew2_0": slews[1],
            "charge1_0": energy / 1.2, "charge2_0": energy / 1.2, "start1_0": rail, "end1_0": level,
            "start2_0": level, "end2_0": rail, "static1_0": -1e-10, "static2_0": -1e-10}


RISING = Group("X", "A", True, ((("B", 0),),))
FALLING = Group("X", "A", False, ((("B", 1),),))
POINT = [Point(0.1e-9, 1e-15)]


def test_points_read_both_edges_in_order():
    found = characterise.read_points(figures((3e-11, 5e-11)), RISING, POINT, 1.2, "case")[0]
    assert (found["delay_rise"], found["delay_fall"]) == (3e-11, 5e-11)
    values = figures((3e-11, 5e-11), level=0.0, positive=False)
    found = characterise.read_points(values, FALLING, POINT, 1.2, "case")[0]
    assert (found["delay_fall"], found["delay_rise"]) == (3e-11, 5e-11)


@pytest.mark.parametrize("positive", [True, False])
def test_energy_drops_the_load_on_the_rising_edge(positive):
    group = RISING if positive else FALLING
    values = figures((3e-11, 5e-11), level=1.2 if positive else 0.0, energy=-10e-15,
                     positive=positive)
    found = characterise.read_points(values, group, POINT, 1.2, "case")[0]
    # 10 fJ from the supply on each edge, and 0.1 nA of leakage over each transient; the rise
    # leaves the load's C V^2 in the load
    leakage = 1e-10 * 1.2 * characterise.edge_stop(POINT[0])
    load = 1e-15 * 1.2 ** 2
    assert found["energy_rise"] == pytest.approx(10e-15 - leakage - load, abs=1e-19)
    assert found["energy_fall"] == pytest.approx(10e-15 - leakage, abs=1e-19)


@pytest.mark.parametrize("name, level, settled", [
    ("end1_0", 0.995 * 1.2 + 0.0002, True), ("end1_0", 0.995 * 1.2 - 0.0002, False),
    ("start2_0", 0.995 * 1.2 + 0.0002, True), ("start2_0", 0.995 * 1.2 - 0.0002, False),
    ("end2_0", 0.005 * 1.2 - 0.0002, True), ("end2_0", 0.005 * 1.2 + 0.0002, False),
    ("start1_0", 0.005 * 1.2 - 0.0002, True), ("start1_0", 0.005 * 1.2 + 0.0002, False),
])
def test_output_must_reach_the_rail(name, level, settled):
    values = {**figures((3e-11, 5e-11)), name: level}
    if settled:
        characterise.read_points(values, RISING, POINT, 1.2, "case")
    else:
        with pytest.raises(CharacteriseError, match="did not settle"):
            characterise.read_points(values, RISING, POINT, 1.2, "case")


def test_inverting_output_must_start_high():
    values = figures((3e-11, 5e-11), level=0.0, positive=False)
    characterise.read_points(values, FALLING, POINT, 1.2, "case")
    values["start1_0"] = 0.99 * 1.2
    with pytest.raises(CharacteriseError, match="did not settle"):
        characterise.read_points(values, FALLING, POINT, 1.2, "case")


def test_rising_energy_drops_only_the_charge_the_load_took():
    # the output rose from 4 mV to 1.196 V, so the load took C x 1.192 V from the supply
    values = {**figures((3e-11, 5e-11), energy=-10e-15), "start1_0": 0.004, "end1_0": 1.196,
              "static1_0": 0.0}
    found = characterise.read_points(values, RISING, POINT, 1.2, "case")[0]
    assert found["energy_rise"] == pytest.approx(10e-15 - 1e-15 * 1.2 * 1.192, abs=1e-20)


def point_entry(level1=1.2, slews=(2e-11, 3e-11)):
    return characterise.point_values(figures((3e-11, 5e-11), slews=slews, level=level1), 0, "case")


def test_unsettled_point_doubles_its_windows():
    setting = characterise.Setting(2.0, 4e-12)
    assert characterise.revised(point_entry(level1=1.1), RISING, setting, POINT[0], 1.2) == \
        characterise.Setting(4.0, 4e-12)


def test_slow_tail_gets_windows_for_four_slews():
    # 50 ps and four 2 ns slews after the ramp, against 0.52 ns of settling at 1 fF
    setting = characterise.Setting(1.0, 4e-12)
    found = characterise.revised(point_entry(level1=1.1, slews=(1e-9, 2e-9)), RISING, setting,
                                 POINT[0], 1.2)
    assert found == characterise.Setting(pytest.approx((50e-12 + 8e-9) / 0.52e-9), 4e-12)


@pytest.mark.parametrize("slews", [(20e-12, 30e-12), (30e-12, 20e-12)])
def test_coarse_step_takes_a_tenth_of_the_faster_slew(slews):
    setting = characterise.Setting(1.0, 10e-12)
    assert characterise.revised(point_entry(slews=slews), RISING, setting, POINT[0], 1.2) == \
        characterise.Setting(1.0, pytest.approx(1.6e-12))


def test_first_step_follows_the_lighter_of_ramp_and_load():
    assert characterise.step(Point(2.5074e-9, 1e-15)) == pytest.approx(2e-12)
    assert characterise.step(Point(0.0186e-9, 1e-15)) == pytest.approx(2e-12)
    assert characterise.step(Point(2.5074e-9, 0.3e-12)) == 10e-12
    assert characterise.step(Point(0.0186e-9, 0.001e-15)) == 1e-12


@pytest.mark.parametrize("step, fits", [(2.0e-12 * 0.999, True), (2.0e-12 * 1.001, False)])
def test_step_just_past_a_twentieth_of_the_slew(step, fits):
    setting = characterise.Setting(1.0, step)
    assert (characterise.revised(point_entry(slews=(20e-12, 30e-12)), RISING, setting, POINT[0], 1.2)
            is None) is fits


def test_step_floor():
    setting = characterise.Setting(1.0, 0.1e-12)
    assert characterise.revised(point_entry(slews=(1e-12, 1e-12)), RISING, setting, POINT[0], 1.2) is None


@pytest.mark.parametrize("change, message", [
    (("delay1_0", None), "no delay1"),
    (("slew2_0", math.nan), "slew2 is nan"),
    (("delay2_0", -1e-12), "delay2 is not positive"),
])
def test_missing_or_garbled_figure_fails(change, message):
    values = figures((3e-11, 5e-11))
    name, value = change
    if value is None:
        del values[name]
    else:
        values[name] = value
    with pytest.raises(CharacteriseError, match=message):
        characterise.read_points(values, RISING, POINT, 1.2, "case")


STATE_A = (("B", 0), ("C", 1))
STATE_B = (("B", 1), ("C", 0))


def result(rise, fall):
    return {"delay_rise": rise, "delay_fall": fall}


@pytest.mark.parametrize("first, second", [(STATE_A, STATE_B), (STATE_B, STATE_A)])
def test_slowest_state_in_both_orders(first, second):
    results = {first: result(3e-10, 2e-10), second: result(4e-10, 1e-10)}
    assert characterise.slowest(results, "rise") == second
    assert characterise.slowest(results, "fall") == first


def test_slowest_of_nothing_fails():
    with pytest.raises(CharacteriseError, match="no side state"):
        characterise.slowest({}, "rise")


def corner_results(chosen_value, other_value):
    return {STATE_A: [result(chosen_value, 1e-10)] * 4,
            STATE_B: [result(other_value, 1e-10)] * 3 + [result(other_value, 1e-10)]}


# the centre picks STATE_A; at the corners STATE_B is slower by just under and just
# over the split margin of 1 %
@pytest.mark.parametrize("other, split", [(1.0099e-10 * 10, False), (1.0101e-10 * 10, True)])
def test_split_just_past_the_margin(other, split):
    group = Group("X", "A", True, (STATE_A, STATE_B))
    centre = {STATE_A: result(5e-10, 1e-10), STATE_B: result(4e-10, 0.9e-10)}
    chosen = characterise.choose(group, centre, corner_results(1e-9, other))
    assert (chosen is None) is split
    if not split:
        assert chosen == {"rise": STATE_A, "fall": STATE_A}


def test_split_needs_more_than_the_floor():
    # 2 % slower but only 0.4 ps: below the floor, so the table stays whole
    group = Group("X", "A", True, (STATE_A, STATE_B))
    centre = {STATE_A: result(5e-10, 1e-10), STATE_B: result(4e-10, 0.9e-10)}
    assert characterise.choose(group, centre, corner_results(20e-12, 20.4e-12)) is not None


def test_parity_split_of_the_dual_xor():
    found = characterise.groups("cc_xorxnor_1")
    assert len(found) == 8
    assert {(group.output, group.input, group.positive, group.when) for group in found} >= {
        ("X", "A", True, "!B"), ("X", "A", False, "B"), ("Y", "A", True, "B"), ("Y", "A", False, "!B")}
    assert all(len(group.states) == 1 for group in found)


def test_majority_keeps_both_states_under_no_condition():
    found = characterise.groups("cc_maj3_1")
    assert [(group.input, len(group.states), group.when) for group in found] == [
        ("A", 2, ""), ("B", 2, ""), ("C", 2, "")]


def test_condition_of_several_states():
    states = ((("B", 0), ("C", 0)), (("B", 1), ("C", 1)))
    every = states + ((("B", 0), ("C", 1)), (("B", 1), ("C", 0)))
    assert characterise.when_text(states, every) == "(!B&!C) | (B&C)"
    assert characterise.when_text(every, every) == ""


@pytest.mark.parametrize("values, message", [
    ({"rise_0": 1e-15, "fall_0": None}, "no fall charge"),
    ({"rise_0": 0.0, "fall_0": 1e-15}, "drew no charge"),
])
def test_capacitance_needs_charge(values, message):
    figures = {key: value for key, value in values.items() if value is not None}
    with pytest.raises(CharacteriseError, match=message):
        characterise.input_capacitance(figures, 1, 1.2, "case")


@pytest.mark.parametrize("order", [(1e-15, 2e-15), (2e-15, 1e-15)])
def test_capacitance_takes_the_largest_state(order):
    figures = {"rise_0": -order[0] * 1.2, "fall_0": order[0] * 1.2,
               "rise_1": -order[1] * 1.2, "fall_1": order[1] * 1.2}
    found = characterise.input_capacitance(figures, 2, 1.2, "case")
    assert found == {"rise": pytest.approx(2e-15), "fall": pytest.approx(2e-15)}


def test_table_points_are_kit_index_points_with_both_ends():
    slews, loads = kit_index(kit_liberty(), "sg13g2_inv_1")
    grid = characterise.table_points(slews, loads)
    assert len(grid) == 25
    assert grid[0] == Point(slews[0], loads[0]) and grid[-1] == Point(slews[6], loads[6])
    assert grid[12] == Point(slews[3], loads[3])


# the side-state choice, confirmed by simulating every state at the four table corners
def test_majority_side_state_holds_at_the_table_corners(tmp_path):
    netlist = ROOT / "build" / "extracted" / "cc_maj3_1.spice"
    if not netlist.exists():
        pytest.fail(f"{netlist} is missing; run make extract")
    entry = library.cell("cc_maj3_1")
    slews, loads = kit_index(kit_liberty(), "sg13g2_inv_1")
    group = characterise.groups("cc_maj3_1")[0]
    decide = [Point(slews[i], loads[j]) for i, j in (characterise.CENTRE,) + characterise.CORNERS]
    runs = [characterise.Run("cc_maj3_1", TYPICAL, group, side, decide, tmp_path / f"state{number}")
            for number, side in enumerate(group.states)]
    found = {run.side: run.figures for run in characterise.run_all(runs, entry["ports"], netlist, 2)}
    chosen = characterise.choose(group, {side: values[0] for side, values in found.items()},
                                 {side: values[1:] for side, values in found.items()})
    assert chosen is not None
    for edge in ("rise", "fall"):
        for position in range(1, 5):
            slowest = max(value[position][f"delay_{edge}"] for value in found.values())
            kept = found[chosen[edge]][position][f"delay_{edge}"]
            assert kept >= slowest / (1 + characterise.SPLIT_MARGIN) or slowest - kept <= characterise.SPLIT_FLOOR


# reruns

def pass_figures(level1, slews=(2e-10, 3e-10)):
    return figures((3e-11, 5e-11), slews=slews, level=level1)


def test_unsettled_point_reruns_with_longer_windows(tmp_path, monkeypatch):
    passes = []

    def run(deck, folder, expect):
        passes.append(deck)
        return pass_figures(1.1 if len(passes) == 1 else 1.2)

    monkeypatch.setattr(characterise.ngspice, "run", run)
    group = Group("X", "A", True, ((("B", 0),),))
    done = characterise.simulate(characterise.Run("cc_case_1", TYPICAL, group, group.states[0],
                                                  POINT, tmp_path), ["A", "B", "X", "VDD", "VSS"],
                                 tmp_path / "cell.spice")
    assert len(passes) == 2
    # 50 ps and four 300 ps slews against 0.52 ns of settling at 1 fF
    assert done.settings[0].windows == pytest.approx(1.25e-9 / 0.52e-9)
    assert done.figures[0]["delay_rise"] == 3e-11


def test_point_that_never_settles_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise.ngspice, "run", lambda deck, folder, expect: pass_figures(1.1))
    group = Group("X", "A", True, ((("B", 0),),))
    with pytest.raises(CharacteriseError, match="did not settle or the step did not fit"):
        characterise.simulate(characterise.Run("cc_case_1", TYPICAL, group, group.states[0],
                                               POINT, tmp_path), ["A", "B", "X", "VDD", "VSS"],
                              tmp_path / "cell.spice")

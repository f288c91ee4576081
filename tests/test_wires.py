import math
import tomllib

import pytest

from chord_carry import ROOT, library, wires

CASES = ROOT / "tests" / "cases"
PORTS = ["X", "A", "B", "C", "VDD", "VSS"]


def typical():
    return next(corner for corner in wires.corners() if corner.process == "tt")


# delay

def test_rc_step_delay_is_rc_ln2_on_each_edge(tmp_path):
    load = 0.1e-12
    delays = wires.measure("rc_step", PORTS, CASES / "rc_step.spice", typical(), "A",
                           (("B", 0), ("C", 1)), [wires.Point(1e-12, load)], wires.DELAY_STEP,
                           tmp_path)
    assert delays[0]["rise"] == pytest.approx(1e3 * load * math.log(2), rel=0.01)
    assert delays[0]["fall"] == pytest.approx(2e3 * load * math.log(2), rel=0.01)


def test_output_must_settle_within_a_tenth_of_the_rail():
    vdd = 1.2
    wires.settled(0.9 * vdd + 1e-3, 0.1 * vdd - 1e-3, vdd)
    with pytest.raises(wires.StudyError, match="before the fall"):
        wires.settled(0.9 * vdd - 1e-3, 0.0, vdd)
    with pytest.raises(wires.StudyError, match="at the end"):
        wires.settled(vdd, 0.1 * vdd + 1e-3, vdd)


def test_window_ramp_spans_the_full_swing():
    span = wires.window(wires.Point(0.3e-9, 0.0))
    assert span.ramp == pytest.approx(0.5e-9)
    assert span.low_at == pytest.approx(span.high_at + span.ramp + span.settle)
    assert span.stop > span.low_at


def test_worst_picks_the_larger_delay_in_either_order():
    assert wires.worst({"A rise": 3.1e-10, "B fall": 3.4e-10}) == ("B fall", 3.4e-10)
    assert wires.worst({"B fall": 3.4e-10, "A rise": 3.1e-10}) == ("B fall", 3.4e-10)
    assert wires.worst({"A rise": 3.4e-10, "B fall": 3.1e-10}) == ("A rise", 3.4e-10)


def test_worst_refuses_no_delays_or_a_non_number():
    with pytest.raises(wires.StudyError):
        wires.worst({})
    with pytest.raises(wires.StudyError, match="not a number"):
        wires.worst({"A rise": 3.1e-10, "B fall": math.nan})


# arcs and side states

def test_majority_arcs_follow_the_input_with_the_others_apart():
    found = wires.tables("cc_maj3_1")
    assert [(table.output, table.input, table.positive) for table in found] == [
        ("X", "A", True), ("X", "B", True), ("X", "C", True)]
    assert found[0].states == ((("B", 0), ("C", 1)), (("B", 1), ("C", 0)))


def test_library_tables_and_search_load():
    data = library.load()
    assert sum(len(wires.tables(name, data)) for name in data["cell"]) == 71
    # maj3 3 x 2, three full adders 9 x 2 each, xor3 6 x 2, cmp42 S 10 x 8,
    # CY from A, B, C 6 x 4, CY from D, CI 2 x 8, CO 3 x 8
    assert wires.search_load(data) == (3 + 27 + 6 + 21, 6 + 54 + 12 + 80 + 24 + 16 + 24)


def test_function_with_an_unknown_operator_fails():
    with pytest.raises(wires.StudyError):
        wires.evaluate("A + B", {"A": 1, "B": 0})


# netlists

def test_wiring_of_a_small_extraction():
    result = wires.wiring(CASES / "wires_small.spice", "cc_small_1")
    assert result.ports == ["X", "A", "VDD", "VSS"]
    assert (result.devices, result.resistors, result.capacitors) == (2, 3, 4)
    assert result.capacitance == pytest.approx(2.501e-15, rel=1e-9)


def test_garbled_extraction_fails():
    with pytest.raises(wires.StudyError, match="not a number"):
        wires.wiring(CASES / "wires_garbled.spice", "cc_small_1")


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(wires.StudyError, match="missing"):
        wires.wiring(tmp_path / "cc_small_1.spice", "cc_small_1")


def test_extraction_of_another_cell_fails():
    with pytest.raises(wires.StudyError, match="not cc_maj3_1"):
        wires.wiring(CASES / "wires_small.spice", "cc_maj3_1")


# kit and specification

def test_kit_index_of_a_drive_1_cell():
    slews, loads = wires.kit_index(wires.kit_liberty())
    assert slews[wires.CENTRE] == pytest.approx(0.3294e-9)
    assert loads[wires.CENTRE] == pytest.approx(0.0648e-12)
    assert (slews[0], loads[-1]) == (pytest.approx(0.0186e-9), pytest.approx(0.3e-12))


def test_kit_index_of_an_absent_cell_fails():
    with pytest.raises(wires.StudyError, match="no cell"):
        wires.kit_index(wires.kit_liberty(), "cc_absent_1")


def test_garbled_index_fails():
    with pytest.raises(wires.StudyError, match="7 rising values"):
        wires.kit_index(CASES / "garbled_index.lib", "cc_small_1")


def test_corners_of_the_specification():
    assert [(corner.name, corner.process, corner.vdd, corner.temp) for corner in wires.corners()] == [
        ("typ_1p20V_25C", "tt", 1.2, 25), ("slow_1p08V_125C", "ss", 1.08, 125)]


def test_corner_without_a_supply_fails():
    with pytest.raises(wires.StudyError, match="no vdd"):
        wires.corners(CASES / "corner_without_vdd.toml")


def test_missing_specification_fails(tmp_path):
    with pytest.raises(wires.StudyError, match="missing"):
        wires.corners(tmp_path / "limits.toml")


# configuration and signoff's figure

@pytest.mark.parametrize("before, after", [("c", "rc"), ("rc", "c")])
def test_derived_configuration_replaces_the_library_setting(before, after):
    text = f'[library]\ncells = ["cc_small_1"]\nparasitics = "{before}"\n\n[[cell]]\nname = "cc_small_1"\n'
    derived = wires.derive(text, after)
    assert derived == text.replace(f'"{before}"', f'"{after}"')


def test_derived_configuration_adds_the_setting():
    text = '[library]\ncells = ["cc_small_1"]\n'
    assert wires.derive(text, "rc") == '[library]\nparasitics = "rc"\ncells = ["cc_small_1"]\n'


def test_derived_configuration_of_the_project_reads_back():
    text = (ROOT / wires.CONFIG).read_text()
    for parasitics in ("c", "rc"):
        assert tomllib.loads(wires.derive(text, parasitics))["library"]["parasitics"] == parasitics


def test_derived_configuration_refuses_other_settings():
    with pytest.raises(wires.StudyError, match="outside \\[library\\]"):
        wires.derive('[library]\ncells = []\n\n[[cell]]\nname = "cc_x_1"\nparasitics = "c"\n', "rc")
    with pytest.raises(wires.StudyError, match="no \\[library\\]"):
        wires.derive('[[cell]]\nname = "cc_maj3_1"\n', "rc")


def test_pex_figure_of_a_passing_item():
    assert wires.pex_figure(CASES / "pex_report.json", "cc_small_1") == 2.501


def test_pex_figure_of_a_failed_item_fails():
    with pytest.raises(wires.StudyError, match="did not pass"):
        wires.pex_figure(CASES / "pex_report.json", "cc_other_1")


def test_pex_report_without_the_figure_fails():
    with pytest.raises(wires.StudyError, match="no figure"):
        wires.pex_figure(CASES / "pex_no_figure.json", "cc_small_1")


# budget

def test_projection_against_hand_arithmetic():
    # a state is search run less start: typ 1.4 - 0.4 = 1.0 s, slow 2.3 - 0.3 = 2.0 s
    result = wires.projection({"typ": (2.9, 1.4, 0.4), "slow": (5.3, 2.3, 0.3)}, 71, 57, 216)
    typical_corner, slow_corner = result["corners"]
    assert typical_corner["tables"] == pytest.approx(71 * 2.9)
    assert typical_corner["search"] == pytest.approx(57 * 0.4 + 216 * 1.0)
    assert slow_corner["search"] == pytest.approx(57 * 0.3 + 216 * 2.0)
    assert result["tables"] == pytest.approx((205.9 + 376.3) / 2)
    assert result["with_search"] == pytest.approx(291.1 + (238.8 + 449.1) / 2)


def test_per_transient_against_hand_arithmetic():
    assert wires.per_transient(5.2, 0.2, 25) == pytest.approx(0.2)


def test_run_no_longer_than_its_start_fails():
    wires.per_transient(0.51, 0.5, 25)
    with pytest.raises(wires.StudyError, match="no time"):
        wires.per_transient(0.5, 0.5, 25)

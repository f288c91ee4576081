import json
import re
from itertools import product

import pytest

from chord_carry import ROOT, liberty
from chord_carry.arcs import evaluate
from chord_carry.liberty import LibertyError
from chord_carry.pathsim import read_liberty

SLEWS = [1.86e-11, 1.74e-10, 3.294e-10, 1.263e-09, 2.5074e-09]
LOADS = [1e-15, 3.9e-14, 6.48e-14, 1.8e-13, 3e-13]


def result(cell="cc_maj3_1", corner="typ_1p20V_25C"):
    points = []
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            base = (i * 5 + j + 1) * 1e-12
            points.append({"slew": slew, "load": load, "delay_rise": base, "delay_fall": 2 * base,
                           "slew_rise": 3 * base, "slew_fall": 4 * base,
                           "energy_rise": 1.5e-15, "energy_fall": 2.5e-15})
    timing = [{"output": "X", "input": pin, "sense": "positive_unate", "when": "",
               "states": {}, "points": [dict(point) for point in points]} for pin in "ABC"]
    return {"cell": cell, "corner": corner, "vdd": 1.2, "temp": 25, "slews": SLEWS, "loads": LOADS,
            "timing": timing,
            "capacitance": {pin: {"rise": 2.9e-15, "fall": 2.7e-15} for pin in "ABC"},
            "leakage": {"!A&!B&!C": 1.8e-10, "A&B&C": 0.6e-10}}


def store(folder, data):
    path = folder / data["corner"] / f"{data['cell']}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))
    return folder


def lef(folder, size="3.84 BY 3.78"):
    (folder / "cc_maj3_1.lef").write_text(f"MACRO cc_maj3_1\n  SIZE {size} ;\nEND cc_maj3_1\n")
    return folder


def written(tmp_path, data=None):
    results = store(tmp_path / "results", data or result())
    return liberty.write("typ_1p20V_25C", ["cc_maj3_1"], tmp_path / "lib", results,
                         lef(tmp_path)).read_text()


def values(text, kind, pin):
    timing = re.search(rf'related_pin : "{pin}";.*?{kind} \(delay_5x5\) \{{.*?values \((.*?)\);', text, re.S)
    return [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', timing.group(1))]


def test_tables_in_library_units(tmp_path):
    text = written(tmp_path)
    # point (slew 1, load 2) is the 8th, 8 ps rise and 16 ps fall delay, in ns
    assert values(text, "cell_rise", "A")[1][2] == pytest.approx(0.008)
    assert values(text, "cell_fall", "A")[1][2] == pytest.approx(0.016)
    assert values(text, "fall_transition", "B")[4][4] == pytest.approx(0.1)
    assert 'index_1 ("0.0186, 0.174, 0.3294, 1.263, 2.5074");' in text
    assert 'index_2 ("0.001, 0.039, 0.0648, 0.18, 0.3");' in text
    # energy in pJ, capacitance in pF, leakage in pW
    assert "0.0015, 0.0015" in text and "0.0025, 0.0025" in text
    assert "capacitance : 0.0028;" in text and "rise_capacitance : 0.0029;" in text
    assert "cell_leakage_power : 120;" in text
    assert "area : 14.5152;" in text
    assert 'function : "(A&B|B&C|A&C)";' in text


@pytest.mark.parametrize("damage, message", [
    (lambda data: data["timing"][0]["points"].pop(), "has 24 points, not 25"),
    (lambda data: data["timing"][1]["points"][3].update(load=4e-14), "point 3 of B to X is off the grid"),
    (lambda data: data["timing"][2]["points"][0].update(delay_rise=0.0), "no positive delay_rise"),
    (lambda data: data["timing"][2]["points"][0].pop("energy_fall"), "no energy_fall"),
    (lambda data: data["capacitance"].pop("C"), "input C has no capacitance"),
    (lambda data: data["leakage"].clear(), "no leakage states"),
    (lambda data: data.update(corner="slow_1p08V_125C"), "holds cc_maj3_1 at slow_1p08V_125C"),
])
def test_gap_in_the_results_fails(tmp_path, damage, message):
    data = result()
    damage(data)
    results = tmp_path / "results"
    path = results / "typ_1p20V_25C" / "cc_maj3_1.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(data))
    with pytest.raises(LibertyError, match=re.escape(message)):
        liberty.write("typ_1p20V_25C", ["cc_maj3_1"], tmp_path / "lib", results, lef(tmp_path))


def test_missing_or_garbled_results_fail(tmp_path):
    with pytest.raises(LibertyError, match="is missing"):
        liberty.write("typ_1p20V_25C", ["cc_maj3_1"], tmp_path / "lib", tmp_path, lef(tmp_path))
    path = tmp_path / "typ_1p20V_25C" / "cc_maj3_1.json"
    path.parent.mkdir()
    path.write_text('{"cell": ')
    with pytest.raises(LibertyError, match="cc_maj3_1.json"):
        liberty.write("typ_1p20V_25C", ["cc_maj3_1"], tmp_path / "lib", tmp_path, lef(tmp_path))


def test_area_needs_the_abstract(tmp_path):
    with pytest.raises(LibertyError, match="is missing"):
        liberty.cell_area("cc_maj3_1", tmp_path)
    with pytest.raises(LibertyError, match="gives no SIZE"):
        liberty.cell_area("cc_maj3_1", lef(tmp_path, "3.84"))


def test_functions_and_conditions():
    assert liberty.function("!(A ^ B)") == "(!(A^B))"
    with pytest.raises(LibertyError, match="holds more than"):
        liberty.function("A + B")
    assert liberty.sdf_condition("!B") == "(B == 1'b0)"
    assert liberty.sdf_condition("A&!C") == "(A == 1'b1 && C == 1'b0)"
    assert liberty.sdf_condition("(A&!B)") == "(A == 1'b1 && B == 1'b0)"
    assert liberty.sdf_condition("(!B&!C) | (B&C)") == \
        "(B == 1'b0 && C == 1'b0) || (B == 1'b1 && C == 1'b1)"


@pytest.mark.parametrize("when", ["A+B", "!!A", "(A&)", "A&B)|"])
def test_garbled_condition_fails(when):
    with pytest.raises(LibertyError, match="not a sum of products"):
        liberty.sdf_condition(when)


# committed views

def verilog_condition(text, levels):
    if not re.fullmatch(r"[A-Za-z0-9_ ()=&|'!]+", text) or re.search(r"!(?![A-Za-z_])", text):
        raise AssertionError(f"sdf_cond {text!r} holds more than ==, &&, ||, !pin and 1'b0 or 1'b1")
    python = re.sub(r"1'b([01])", r"\1", text).replace("&&", " and ").replace("||", " or ")
    python = re.sub(r"!([A-Za-z_][A-Za-z0-9_]*)", r"(1 - \1)", python)
    return int(bool(eval(python, {"__builtins__": {}}, dict(levels))))


def liberty_condition(text, levels):
    return evaluate(text, levels)


def conditions(path):
    found = []
    for cell in read_liberty(path).children("cell"):
        inputs = [pin.args[0] for pin in cell.children("pin")
                  if pin.attributes.get("direction") == "input"]
        for pin in cell.children("pin"):
            for timing in pin.children("timing"):
                found.append((cell.args[0], pin.args[0], timing.attributes["related_pin"],
                              inputs, timing.attributes.get("when", ""),
                              timing.attributes.get("sdf_cond")))
    return found


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_committed_sdf_conditions_match_their_when(corner):
    wrong = []
    for cell, output, pin, inputs, when, sdf in conditions(ROOT / "lib" / f"chord_carry_{corner}.lib"):
        if not when:
            if sdf is not None:
                wrong.append(f"{cell} {pin} to {output}: sdf_cond {sdf!r} without a when")
            continue
        if sdf is None:
            wrong.append(f"{cell} {pin} to {output}: no sdf_cond for when {when!r}")
            continue
        for levels in product((0, 1), repeat=len(inputs)):
            state = dict(zip(inputs, levels))
            if liberty_condition(when, state) != verilog_condition(sdf, state):
                wrong.append(f"{cell} {pin} to {output}: when {when!r} and sdf_cond {sdf!r} "
                             f"differ at {state}")
                break
    assert not wrong, "\n".join(wrong)


@pytest.mark.parametrize("sdf, state, value", [
    ("(A == 1'b1 && B == 1'b0)", {"A": 1, "B": 0}, 1),
    ("(A == 1'b1 && B == 1'b0)", {"A": 0, "B": 0}, 0),
    ("(A == 1'b0 && B == 1'b0) || (A == 1'b1 && B == 1'b1)", {"A": 1, "B": 1}, 1),
    ("(A == 1'b0 && B == 1'b0) || (A == 1'b1 && B == 1'b1)", {"A": 1, "B": 0}, 0),
    ("((A == 1'b1 && B) == 1'b0)", {"A": 1, "B": 0}, 1),
    ("((!A == 1'b1 && B) == 1'b0)", {"A": 0, "B": 1}, 0),
])
def test_sdf_reading(sdf, state, value):
    assert verilog_condition(sdf, state) == value


def test_garbled_sdf_fails():
    with pytest.raises(AssertionError, match="holds more than"):
        verilog_condition("A === 1'b1; B", {"A": 1, "B": 0})

import re
import tomllib

import pytest

from chord_carry import ROOT, library, spice
from chord_carry.rules import RuleError, Rules, kit_root

KIT_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def test_every_cell_of_the_sign_off_is_in_the_table():
    config = tomllib.loads((ROOT / "signoff" / "chord_carry.toml").read_text())
    assert config["library"]["cells"] == list(library.load()["cell"])


def test_drawn_cells_have_their_schematic_ports():
    data = library.load()
    for name, entry in data["cell"].items():
        if entry["method"] == "none":
            continue
        schematic = spice.read(ROOT / "cells" / f"{name}.spice", name)
        assert schematic.ports == entry["ports"], name
        assert set(library.outputs(name, data)) == set(entry["functions"]), name


def test_kit_compositions_use_kit_pins(kit):
    text = (kit / KIT_SPICE).read_text()
    pins = {match[0]: match[1].split() for match in re.findall(r"^\.subckt (\S+) (.*)$", text, re.M)}
    data = library.load()
    for name, entry in data["cell"].items():
        driven = set()
        for line in entry["kit"]:
            cell, *connections = line.split()
            assert cell in pins, f"{name}: {cell} is not a kit cell"
            named = dict(connection.split("=") for connection in connections)
            assert set(named) == set(pins[cell][:-2]), f"{name}: {line}"
            driven.add(named[pins[cell][0]])
        assert set(entry["functions"]) <= driven, f"{name}: outputs not driven by its kit composition"


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "library.toml"
    path.write_text("[cell.cc_x_1\nports = [")
    with pytest.raises(library.LibraryError):
        library.load(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(library.LibraryError, match="is missing"):
        library.load(tmp_path / "library.toml")


def test_unknown_method_fails(tmp_path):
    path = tmp_path / "library.toml"
    path.write_text('[cell.cc_x_1]\nports = ["X", "A", "VDD", "VSS"]\nfunctions = { X = "A" }\n'
                    'drive = 1\nmethod = "magic"\n')
    with pytest.raises(library.LibraryError, match="method 'magic'"):
        library.load(path)


LAID_OUT = ('[cell.cc_x_1]\nports = ["X", "A", "VDD", "VSS"]\nfunctions = { X = "A" }\n'
            'drive = 1\nmethod = "drawn"\n')


@pytest.mark.parametrize("extra, missing", [
    ('trial = "python -m chord_carry.trial cc_x_1"\n', "method_reason"),
    ('method_reason = "no lclayout cell routes"\n', "trial"),
    ('method_reason = " "\ntrial = "python -m chord_carry.trial cc_x_1"\n', "method_reason"),
])
def test_laid_out_cell_needs_reason_and_trial(tmp_path, extra, missing):
    path = tmp_path / "library.toml"
    path.write_text(LAID_OUT + extra)
    with pytest.raises(library.LibraryError, match=f"cc_x_1 is drawn but gives no {missing}"):
        library.load(path)


def test_laid_out_cell_with_reason_and_trial_loads(tmp_path):
    path = tmp_path / "library.toml"
    path.write_text(LAID_OUT + 'method_reason = "no lclayout cell routes"\n'
                    'trial = "python -m chord_carry.trial cc_x_1"\n')
    assert library.load(path)["cell"]["cc_x_1"]["method"] == "drawn"


def test_wrong_kit_fails():
    with pytest.raises(RuleError, match="unknown kit 'nokit'"):
        kit_root("nokit")


def test_missing_rule_fails(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text('{"drc_rules": {"M1_a": 0.16}}')
    rules = Rules(path)
    assert rules["M1.a"] == 0.16
    with pytest.raises(RuleError, match="rule M1.b is missing"):
        rules["M1.b"]


# Metal2 takes the table's Mn values, and M2.c1 lives only in the extra rules' table
def test_metal2_and_extra_rules_are_read():
    rules = Rules()
    assert (rules["M2.a"], rules["M2.b"], rules["M2.d"]) == (0.2, 0.21, 0.144)
    assert rules["M2.c1"] == 0.05


@pytest.mark.parametrize("table, message", [
    ("| M2.c1 | Min. Metal2 endcap enclosure of Via1 | 0.05 |\n", None),
    ("| M2.c1 | Min. Metal2 endcap enclosure of Via1 | five |\n", "rule M2.c1 in .* is not a number: 'five'"),
    ("| M2.c | Min. Metal2 enclosure of Via1 | 0.005 |\n", "rule M2.c1 is missing from .* and"),
    (None, "the extra rule table .* is missing"),
])
def test_extra_rule_table(tmp_path, table, message):
    path = tmp_path / "rules.json"
    path.write_text('{"drc_rules": {"M1_a": 0.16}}')
    extra = tmp_path / "extra_rules.md"
    if table is not None:
        extra.write_text("|Rule |Description |Value (um) |\n|-----|-----|-----|\n" + table)
    rules = Rules(path, extra=extra)
    if message is None:
        assert rules["M2.c1"] == 0.05
    else:
        with pytest.raises(RuleError, match=message):
            rules["M2.c1"]


def test_garbled_rule_file_fails(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text('{"drc_rules": ')
    with pytest.raises(RuleError, match="is not JSON"):
        Rules(path)


@pytest.mark.parametrize("text, message", [
    ("", "no subcircuit cc_x_1"),
    (".subckt cc_x_1 Y A VDD VSS\nXM1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n", "has no .ends"),
    (".subckt cc_x_1 Y A VDD VSS\nXM1 Y A VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends\n", "four nodes"),
    (".subckt cc_x_1 Y A VDD VSS\nXM1 Y A VSS VSS nfet w=0.74u l=0.13u\n.ends\n", "model nfet"),
    (".subckt cc_x_1 Y A VDD VSS\nXM1 Y A VSS VSS sg13_lv_nmos w=x7u l=0.13u\n.ends\n", "not a number"),
    (".subckt cc_x_1 Y A VDD VSS\nXM1 Y A VSS VDD sg13_lv_nmos w=0.74u l=0.13u\n.ends\n", "bulk is VDD"),
])
def test_garbled_schematic_fails(text, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.parse(text, "cc_x_1")


def test_schematic_widths_in_um():
    schematic = spice.read(ROOT / "cells" / "cc_maj3_1.spice")
    assert schematic.device("XMN1").w == 0.64
    assert schematic.device("XMP1").w == 1.24
    assert schematic.device("XMP1").l == 0.13


KIT_LOGIC = {
    "sg13g2_inv_1": lambda p: {"Y": 1 - p["A"]},
    "sg13g2_inv_2": lambda p: {"Y": 1 - p["A"]},
    "sg13g2_and2_1": lambda p: {"X": p["A"] & p["B"]},
    "sg13g2_nand2_1": lambda p: {"Y": 1 - (p["A"] & p["B"])},
    "sg13g2_xor2_1": lambda p: {"X": p["A"] ^ p["B"]},
    "sg13g2_xnor2_1": lambda p: {"Y": 1 - (p["A"] ^ p["B"])},
    "sg13g2_o21ai_1": lambda p: {"Y": 1 - ((p["A1"] | p["A2"]) & p["B1"])},
    "sg13g2_a22oi_1": lambda p: {"Y": 1 - ((p["A1"] & p["A2"]) | (p["B1"] & p["B2"]))},
}


def evaluate(function, values):
    return eval(function.replace("!", "1^"), {}, dict(values)) & 1


def simulate(lines, values):
    nets = dict(values)
    pending = list(lines)
    while pending:
        for line in pending:
            cell, *connections = line.split()
            named = dict(connection.split("=") for connection in connections)
            inputs = {pin: net for pin, net in named.items() if pin in ("A", "B", "A1", "A2", "B1", "B2")}
            if all(net in nets for net in inputs.values()):
                outputs = KIT_LOGIC[cell]({pin: nets[net] for pin, net in inputs.items()})
                nets.update({named[pin]: value for pin, value in outputs.items()})
                pending.remove(line)
                break
        else:
            raise AssertionError(f"kit composition does not settle: {pending}")
    return nets


@pytest.mark.parametrize("name", list(library.load()["cell"]))
def test_kit_composition_computes_the_cell_function(name):
    entry = library.cell(name)
    inputs = library.inputs(name)
    for number in range(2 ** len(inputs)):
        values = {pin: (number >> index) & 1 for index, pin in enumerate(inputs)}
        nets = simulate(entry["kit"], values)
        for output, function in entry["functions"].items():
            assert nets[output] == evaluate(function, values), f"{name}.{output} at {values}"


def test_wrong_composition_is_caught():
    # C and B exchanged on the o21ai: wrong at A=1, B=0, C=1
    swapped = ["sg13g2_nand2_1 Y=ab A=A B=B", "sg13g2_o21ai_1 Y=abc A1=A A2=C B1=B",
               "sg13g2_nand2_1 Y=X A=ab B=abc"]
    values = {"A": 1, "B": 0, "C": 1}
    assert simulate(library.cell("cc_maj3_1")["kit"], values)["X"] == 1
    assert simulate(swapped, values)["X"] == 0

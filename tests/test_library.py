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
    assert schematic.device("XMN1").w == 0.74
    assert schematic.device("XMP1").w == 1.12
    assert schematic.device("XMP1").l == 0.13

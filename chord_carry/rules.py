"""Rule values and layers of the kit, read where the kit keeps them."""

import json
import os
import re
from pathlib import Path

KIT = "ihp-sg13g2"

# kit layer names and GDS numbers
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

DBU = 0.001


class RuleError(Exception):
    pass


def kit_root(kit=KIT):
    if kit != KIT:
        raise RuleError(f"unknown kit {kit!r}: only {KIT} is supported")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    path = Path(root) / kit
    if not path.is_dir():
        raise RuleError(f"kit {kit} not found under {root}")
    return path


def rule_file(kit=KIT):
    return (kit_root(kit) / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"
            / "sg13g2_tech_default.json")


def extra_rule_file(kit=KIT):
    return kit_root(kit) / "libs.tech" / "klayout" / "tech" / "drc" / "docs" / "extra_rules.md"


class Rules:
    """Rule values by the deck's names (M1.b or M1_b), in um."""

    def __init__(self, path=None, kit=KIT, extra=None):
        path = Path(path) if path else rule_file(kit)
        self.extra_path = Path(extra) if extra else extra_rule_file(kit)
        try:
            data = json.loads(path.read_text())
        except FileNotFoundError:
            raise RuleError(f"rule file {path} is missing") from None
        except json.JSONDecodeError as error:
            raise RuleError(f"rule file {path} is not JSON: {error}") from None
        if not isinstance(data, dict) or not isinstance(data.get("drc_rules"), dict):
            raise RuleError(f"rule file {path} has no drc_rules table")
        self.path = path
        self.values = data["drc_rules"]

    def __getitem__(self, name):
        key = name.replace(".", "_")
        # the table keeps Metal2 to Metal5 under one name, Mn
        if key not in self.values:
            key = re.sub(r"^M[2-5]_", "Mn_", key)
        if key not in self.values:
            return self.extra(name)
        value = self.values[key]
        if not isinstance(value, (int, float)):
            raise RuleError(f"rule {name} in {self.path} is not a number: {value!r}")
        return float(value)

    def extra(self, name):
        """A value that only the deck's extra rules hold (M2.c1 and the like), from their table."""
        try:
            text = self.extra_path.read_text()
        except FileNotFoundError:
            raise RuleError(f"rule {name} is missing from {self.path}, "
                            f"and the extra rule table {self.extra_path} is missing") from None
        for line in text.splitlines():
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) == 3 and cells[0] == name:
                try:
                    return float(cells[2])
                except ValueError:
                    raise RuleError(f"rule {name} in {self.extra_path} is not a number: "
                                    f"{cells[2]!r}") from None
        raise RuleError(f"rule {name} is missing from {self.path} and {self.extra_path}")

    def dbu(self, name):
        return round(self[name] / DBU)

"""Rule values and layers of the kit, read where the kit keeps them."""

import json
import os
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


class Rules:
    """Rule values by the deck's names (M1.b or M1_b), in um."""

    def __init__(self, path=None, kit=KIT):
        path = Path(path) if path else rule_file(kit)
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
        if key not in self.values:
            raise RuleError(f"rule {name} is missing from {self.path}")
        value = self.values[key]
        if not isinstance(value, (int, float)):
            raise RuleError(f"rule {name} in {self.path} is not a number: {value!r}")
        return float(value)

    def dbu(self, name):
        return round(self[name] / DBU)

"""Reading the cells' SPICE schematics."""

import re
from dataclasses import dataclass, field
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}


class SpiceError(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict = field(default_factory=dict)

    @property
    def kind(self):
        return MOS_MODELS[self.model]

    @property
    def w(self):
        return parse_value(self.params["w"], self.name, "w")

    @property
    def l(self):
        return parse_value(self.params["l"], self.name, "l")


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise SpiceError(f"{self.name} has no device {name}")

    def nets(self):
        found = set()
        for device in self.devices:
            found.update((device.drain, device.gate, device.source, device.bulk))
        return found


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def parse_value(text, device="?", key="?"):
    """A SPICE length in um."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise SpiceError(f"{device}: {key}={text} is not a number")
    value = float(match.group(1)) * SCALE.get(match.group(2), 1.0)
    return round(value * 1e6, 6)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SpiceError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read(path, name=None):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SpiceError(f"schematic {path} is missing") from None
    return parse(text, name or path.name.split(".")[0], str(path))


def parse(text, name, where="netlist"):
    current = None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise SpiceError(f"{where}: .subckt without a name")
            if words[1] == name:
                current = Subckt(words[1], words[2:], [])
            continue
        if head == ".ends":
            if current is not None:
                return check(current, where)
            continue
        if current is None:
            continue
        if head[0] in "xm":
            current.devices.append(device_line(words, where))
        elif head.startswith("."):
            raise SpiceError(f"{where}: unexpected {words[0]} inside {name}")
        else:
            raise SpiceError(f"{where}: {name} holds an element this library does not use: {line}")
    if current is not None:
        raise SpiceError(f"{where}: {name} has no .ends")
    raise SpiceError(f"{where}: no subcircuit {name}")


def device_line(words, where):
    positional = [word for word in words if "=" not in word]
    params = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
    if len(positional) != 6:
        raise SpiceError(f"{where}: {words[0]} needs four nodes and a model: {' '.join(words)}")
    name, drain, gate, source, bulk, model = positional
    if model not in MOS_MODELS:
        raise SpiceError(f"{where}: {name} has model {model}, not one of {', '.join(MOS_MODELS)}")
    for key in ("w", "l"):
        if key not in params:
            raise SpiceError(f"{where}: {name} has no {key}")
    device = Device(name, drain, gate, source, bulk, model, params)
    device.w, device.l
    return device


def check(subckt, where):
    if not subckt.devices:
        raise SpiceError(f"{where}: {subckt.name} has no devices")
    names = [device.name for device in subckt.devices]
    if len(set(names)) != len(names):
        raise SpiceError(f"{where}: {subckt.name} repeats a device name")
    for device in subckt.devices:
        wanted = "VSS" if device.kind == "n" else "VDD"
        if device.bulk != wanted:
            raise SpiceError(f"{where}: {device.name} bulk is {device.bulk}, not {wanted}")
    return subckt

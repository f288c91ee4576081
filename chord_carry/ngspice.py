"""Batch ngspice runs with the kit's models, one folder and one thread each."""

import os
import re
import subprocess
from pathlib import Path

from chord_carry.rules import KIT, RuleError, kit_root

DECK = "deck.cir"
LOG = "run.log"

# meas echoes its result as the name padded to 20 columns with more words after it, which
# reads as a figure line only for a 19-character name, and then as a garbled one
FIGURE = re.compile(r"(\S+) = (.*)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
TROUBLE = re.compile(r"\berror\b|\baborted\b|timestep too small|singular matrix", re.IGNORECASE)


class NgspiceError(Exception):
    pass


def prepare(folder):
    """Give a run folder the kit's .spiceinit, limited to one thread."""
    folder = Path(folder)
    try:
        source = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    except RuleError as error:
        raise NgspiceError(str(error)) from None
    try:
        text = source.read_text()
    except FileNotFoundError:
        raise NgspiceError(f"the kit has no {source}") from None
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(text.rstrip("\n") + "\n\nset num_threads=1\n")
    return folder


def run(deck, folder, expect=()):
    """Run a deck in batch mode and return every figure it printed as `name = value`."""
    folder = prepare(folder)
    (folder / DECK).write_text(deck)

    # the kit's .spiceinit finds its models through $PDK
    environment = {**os.environ, "PDK": KIT}
    try:
        done = subprocess.run(["ngspice", "-b", DECK], cwd=folder, env=environment,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              errors="replace")
    except FileNotFoundError:
        raise NgspiceError("ngspice is not on PATH") from None
    (folder / LOG).write_text(done.stdout + done.stderr)

    where = folder / LOG
    if done.returncode:
        raise NgspiceError(f"ngspice exited with {done.returncode}, see {where}")
    for line in (done.stderr + "\n" + done.stdout).splitlines():
        if TROUBLE.search(line):
            raise NgspiceError(f"ngspice: {line.strip()} (see {where})")
    figures = read(done.stdout, where)
    missing = [name for name in expect if name not in figures]
    if missing:
        raise NgspiceError(f"no value for {', '.join(missing)} in {where}")
    return figures


def read(text, where="output"):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.fullmatch(line.rstrip())
        if not match:
            continue
        name, value = match.groups()
        if not NUMBER.fullmatch(value):
            raise NgspiceError(f"{where}: garbled figure line: {line.strip()}")
        if name in figures:
            raise NgspiceError(f"{where}: {name} is printed twice")
        figures[name] = float(value)
    return figures

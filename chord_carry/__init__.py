"""Arithmetic standard cells for IHP SG13G2."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def tech(name):
    """A module of tech/, which is not a package because lclayout reads its files by path."""
    import importlib.util
    import sys

    key = f"chord_carry_tech_{name}"
    if key in sys.modules:
        return sys.modules[key]
    spec = importlib.util.spec_from_file_location(key, ROOT / "tech" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[key] = module
    spec.loader.exec_module(module)
    return module

import os

import pytest

from chord_carry.rules import RuleError, kit_root


@pytest.fixture(scope="session")
def kit():
    try:
        return kit_root()
    except RuleError as error:
        pytest.fail(f"the kit is needed here: {error}")


@pytest.fixture(autouse=True)
def _kit_name(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")

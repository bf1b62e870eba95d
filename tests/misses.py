import tomllib
from pathlib import Path

import pytest

MISSES = tomllib.loads((Path(__file__).parent / "misses.toml").read_text()).get("miss", [])


def listed(test, value, case):
    """A case of a parametrized test, marked as an expected failure with its reason when misses.toml
    lists it."""
    name = f"{test}[{case}]"
    marks = [pytest.mark.xfail(strict=True, reason=f"{miss['figure']}: {miss['reason']}")
             for miss in MISSES if miss["test"] == name]
    return pytest.param(value, id=case, marks=marks)


def of(prefix):
    """The listed misses whose test id starts with prefix."""
    return [miss for miss in MISSES if miss.get("test", "").startswith(prefix)]

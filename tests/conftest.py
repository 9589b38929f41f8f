"""A failing test stays in as a listed miss: a row `thalcml:miss:TEST` in signoff/pending
marks the test whose id ends in TEST as an expected failure that must fail (strict xfail);
once it passes, the row must be removed."""
from pathlib import Path

import pytest

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"


def listed_misses(path: Path = PENDING) -> dict:
    misses = {}
    for line in path.read_text().splitlines():
        if line.startswith("thalcml:miss:"):
            key, _, reason = line.partition(" ")
            misses[key.removeprefix("thalcml:miss:")] = reason.strip()
    return misses


def pytest_collection_modifyitems(config, items):
    misses = listed_misses()
    for item in items:
        for test, reason in misses.items():
            if item.nodeid.endswith(test) or item.name == test:
                item.add_marker(pytest.mark.xfail(reason=f"listed miss: {reason}", strict=True))

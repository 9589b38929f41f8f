"""The free-run bench's supply-current row at the hot crossings of supply and temperature, by
signoff sim at each crossing, as `python -m thalcml crossings prescaler` runs it."""
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from thalcml import crossings

ROOT = Path(__file__).resolve().parent.parent
HOT = ("tt_hot_lv", "tt_hot_hv", "ff_hot_hv")


def supply_current(corner: str, out: Path) -> tuple:
    """(met, value in uA) of the supply_current row at CORNER; a run that judges no such row
    fails."""
    proc = subprocess.run(crossings.command("freerun", corner)[:-1] + [str(out)], cwd=ROOT,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    rows = {row: (met, value) for row, met, value, *_ in
            crossings.strict_verdicts(proc.stdout + proc.stderr, "freerun", corner)}
    if "supply_current" not in rows:
        raise crossings.CrossingError(f"signoff sim freerun at {corner} judged no "
                                      "supply_current")
    return rows["supply_current"]


@pytest.fixture(scope="module")
def verdicts(tmp_path_factory):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    out = tmp_path_factory.mktemp("crossing_current")
    with ThreadPoolExecutor(crossings.WORKERS) as pool:
        return dict(zip(HOT, pool.map(lambda c: supply_current(c, out / c), HOT)))


@pytest.mark.parametrize("corner", HOT)
def test_supply_current_at_hot_crossing(corner, verdicts):
    met, value = verdicts[corner]
    assert met, f"free-running supply current at {corner} is {value:g} uA, over 400 uA"

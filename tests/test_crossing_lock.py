"""The lock bench at the crossings of supply and temperature, with the band settings of the
crossing's process, at each grid point that those settings once failed to divide there: one
signoff sim a point, as `python -m thalcml crossings prescaler` runs it."""
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from thalcml import crossings

ROOT = Path(__file__).resolve().parent.parent

# Every grid point (GHz) not locked by the lock bench's deck and judge at 92a95f1, when VREF
# came from a diode divider across VDD: the lock grid was run whole at each crossing.
POINTS = {
    "ff_cold_lv": (1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8, 1.9, 2.0, 2.1, 2.2, 2.3, 2.4),
    "ff_hot_lv": (1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8, 1.9, 2.0, 2.3, 2.4, 2.5, 2.6),
    "ss_cold_hv": (2.2, 2.3),
    "ss_hot_hv": (2.0, 2.1, 2.2, 2.3, 2.8, 2.9, 3.0),
    "tt_cold_hv": (2.4,),
    "tt_cold_lv": (1.3, 1.4, 1.5, 1.6, 1.7),
    "tt_hot_hv": (2.3, 2.4, 3.0),
    "tt_hot_lv": (1.3, 1.4, 1.5),
}


def lock_range(corner: str, fin_hz: float, out: Path) -> tuple:
    """(met, the bench's summary line) of the lock row at CORNER and FIN_HZ; a run that gives
    the row no verdict fails."""
    proc = subprocess.run(crossings.command("lock", corner, fin_hz)[:-1] + [str(out)],
                          cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    text = proc.stdout + proc.stderr
    rows = {row: met for row, met, *_ in crossings.lock_verdicts(text, corner, fin_hz)}
    if "lock_range" not in rows:
        raise crossings.CrossingError(f"signoff sim lock at {corner}, {fin_hz:g} Hz judged "
                                      "no lock_range")
    summary = [line.strip() for line in text.splitlines()
               if line.strip().startswith(f"lock {corner} ")]
    return rows["lock_range"], " ".join(summary)


@pytest.fixture(scope="module")
def verdicts(tmp_path_factory):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    out = tmp_path_factory.mktemp("crossing_lock")
    jobs = [(corner, fin) for corner in sorted(POINTS) for fin in POINTS[corner]]
    with ThreadPoolExecutor(crossings.WORKERS) as pool:
        found = pool.map(lambda job: lock_range(job[0], job[1] * 1e9,
                                                out / f"{job[0]}-{job[1]:g}"), jobs)
        return dict(zip(jobs, found))


@pytest.mark.parametrize("corner", sorted(POINTS))
def test_band_settings_lock_at_crossing(corner, verdicts):
    missed = []
    for fin in POINTS[corner]:
        met, summary = verdicts[corner, fin]
        print(summary)
        if not met:
            missed.append(f"{fin:g} GHz")
    assert not missed, f"lock at {corner} missed at {', '.join(missed)}"

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from thalcml import freerun_points  # noqa: E402


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("prescaler_freerun_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        points = freerun_points.read(Path(folder))
    except freerun_points.PointError as e:
        print(f"prescaler_freerun_post: {e}", file=sys.stderr)
        return 1
    for k, p in enumerate(points):
        print(f"point {k}: {p.result.reason}, {p.result.f_hz / 1e9:.4f} GHz, idd {p.idd_ua:.1f} uA, "
              f"clock gate {p.ck_kick_v:.4f} V at the kick and {p.ck_window_v:.4f} V in the window")
    for name, value in freerun_points.figures(points).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

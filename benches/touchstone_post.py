# ------------------------------------------------------------------------------
# touchstone_post.py    Band figures of the touchstone bench
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lna import raw, rf, benchlog  # noqa: E402

COPIES      = {"ideal": (1, 2), "package": (3, 4)}
BAND_POINTS = (2.402e9, 2.44e9, 2.48e9)
TOLERANCE   = 1e3


def band_point(frequency, at):
    """Index of the sweep point at `at`, which must lie on the grid."""
    index = int(np.argmin(np.abs(frequency - at)))
    if abs(frequency[index] - at) > TOLERANCE:
        raise SystemExit(f"no point at {at / 1e9:.3f} GHz in the band sweep")
    return index


def figures(folder):
    found = {}
    plots = raw.read_raw(folder / "band")
    for copy, ports in COPIES.items():
        sparameters = rf.sparameters(plots, ports=ports)
        for at in BAND_POINTS:
            index = band_point(sparameters["frequency"], at)
            for name in ("s21", "s11"):
                found[f"{copy}_{name}_{at / 1e6:.0f}_db"] = rf.db(sparameters[name][index])
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    benchlog.check(folder / "run.log")
    for name, value in figures(folder).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()

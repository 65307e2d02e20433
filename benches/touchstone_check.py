# ------------------------------------------------------------------------------
# touchstone_check.py    Touchstone files against their bench's figures
# ------------------------------------------------------------------------------
"""touchstone_check.py OUT_DIR CORNER=RUN_OUT [CORNER=RUN_OUT ...]"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from lna import rf, touchstone  # noqa: E402
from touchstone_export import COPIES, file_name, merged, runs  # noqa: E402
from touchstone_post import BAND_POINTS  # noqa: E402

TOLERANCE_DB = 0.01
FIGURE = re.compile(r"(\w+)\s*=\s*(\S+)")


def printed(folder):
    """Figures that the bench's post script printed for one run."""
    figures = {}
    log = folder / "post.log"
    if not log.is_file():
        return figures
    for line in log.read_text(errors="replace").splitlines():
        if found := FIGURE.fullmatch(line.strip()):
            figures[found.group(1)] = float(found.group(2))
    return figures


def check(path, folder, copy, ports, figures):
    """Faults of one file: its grid against the run's sweeps, then S21 and S11
    at the band points against the printed figures."""
    try:
        network = touchstone.read(path)
    except touchstone.TouchstoneError as error:
        return [str(error)]
    if network.reference != touchstone.REFERENCE:
        return [f"{path}: reference {network.reference:g} ohm"]

    faults = []
    frequency, _ = merged(folder, ports)
    if network.frequency.size != frequency.size or not np.allclose(
            network.frequency, frequency, rtol=1e-10, atol=0):
        faults.append(f"{path}: {network.frequency.size} points, the run swept "
                      f"{frequency.size}, or at other frequencies")

    for at in BAND_POINTS:
        index = np.flatnonzero(np.abs(network.frequency - at) <= 1e-10 * at)
        if index.size != 1:
            faults.append(f"{path}: no point at {at / 1e9:.3f} GHz")
            continue
        for name, (row, column) in (("s21", (1, 0)), ("s11", (0, 0))):
            key = f"{copy}_{name}_{at / 1e6:.0f}_db"
            if key not in figures:
                faults.append(f"{folder}/post.log: no figure {key}")
                continue
            value = float(rf.db(network.s[index[0], row, column]))
            if abs(value - figures[key]) > TOLERANCE_DB:
                faults.append(f"{path}: {name.upper()} at {at / 1e9:.3f} GHz reads "
                              f"{value:.4f} dB, the bench printed {figures[key]:.4f} dB")
    return faults


def main():
    if len(sys.argv) < 3 or not all("=" in word for word in sys.argv[2:]):
        raise SystemExit(__doc__)
    out_dir = Path(sys.argv[1])

    faults, checked = [], 0
    for word in sys.argv[2:]:
        corner, run_out = word.split("=", 1)
        folder = runs(run_out).get(corner)
        if folder is None:
            faults.append(f"{run_out}: no run at {corner}")
            continue
        figures = printed(folder)
        for copy, (ports, *_) in COPIES.items():
            path = out_dir / file_name(corner, copy)
            if not path.is_file():
                faults.append(f"{path}: missing")
                continue
            faults += check(path, folder, copy, ports, figures)
            checked += 1

    for fault in faults:
        print(f"FAIL {fault}")
    if faults:
        raise SystemExit(f"touchstone check: {len(faults)} faults")
    print(f"touchstone check: {checked} files agree with their runs within {TOLERANCE_DB} dB")


if __name__ == "__main__":
    main()

# ------------------------------------------------------------------------------
# package_post.py    Reads the packaged bench's raw files, prints its figures
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ac_post import CODES, measure, report  # noqa: E402
from lna import raw, worst, rf, benchlog  # noqa: E402

IDEAL_FROM = 10e9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    benchlog.check(folder / "run.log")
    figures = measure(folder, temp_c)

    # ideal stage above the packaged stage's sweep, printed without a row
    mu_ideal = {}
    for code in CODES:
        ideal = rf.sparameters(raw.read_raw(folder / f"ideal_{code}"), ports=(5, 6))
        for frequency, value in zip(ideal["frequency"], rf.mu(ideal)):
            if frequency >= IDEAL_FROM:
                mu_ideal[(code, frequency)] = value
    if not mu_ideal:
        raise ValueError("the ideal stage copy has no point from 10 GHz up")
    figures["mu_stage_ideal_min"] = worst.worst(mu_ideal, "min")
    report(figures)


if __name__ == "__main__":
    main()

# ------------------------------------------------------------------------------
# package_stage_post.py    Reads the packaged stage bench, prints mu
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ac_post import least_mu, mu_values, report  # noqa: E402
from lna import benchlog  # noqa: E402


def stage_figures(stage, chip, ideal):
    """Least mu of the packaged stage, its output port on the chip ground, and the ideal stage."""
    return {
        "mu_stage_min": least_mu(stage),
        "mu_stage_chip_min": least_mu(chip),
        "mu_stage_ideal_min": least_mu(ideal),
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    benchlog.check(folder / "run.log")
    report(stage_figures(mu_values(folder, "stage"), mu_values(folder, "chip"),
                         mu_values(folder, "ideal")))


if __name__ == "__main__":
    main()

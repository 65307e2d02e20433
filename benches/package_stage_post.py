# ------------------------------------------------------------------------------
# package_stage_post.py    Reads the packaged stage bench, prints mu
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ac_post import mu_values, report  # noqa: E402
from lna import worst, benchlog  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    benchlog.check(folder / "run.log")
    report({
        "mu_stage_min": worst.worst(mu_values(folder, "stage"), "min"),
        "mu_stage_chip_min": worst.worst(mu_values(folder, "chip", ports=(3, 4)), "min"),
        "mu_stage_ideal_min": worst.worst(mu_values(folder, "ideal", ports=(5, 6)), "min"),
    })


if __name__ == "__main__":
    main()

# ------------------------------------------------------------------------------
# ac_post.py    Reads the ac bench's raw files, prints its figures
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lna import raw, worst, noise, rf, benchlog  # noqa: E402

CODES = (0, 16, 31)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    benchlog.check(folder / "run.log")

    s21_low, s11_high, nf_high, mu_low, edge_low, edge_high = {}, {}, {}, {}, {}, {}
    for code in CODES:
        band = rf.sparameters(raw.read_raw(folder / f"band_{code}"))
        wide = rf.sparameters(raw.read_raw(folder / f"wide_{code}"))
        _, nf_db = noise.nf_from_raw(folder / f"noise_{code}", temp_c)

        s21_db = rf.db(band["s21"])
        for index, frequency in enumerate(band["frequency"]):
            key = (code, frequency)
            s21_low[key] = s21_db[index]
            s11_high[key] = rf.db(band["s11"])[index]
            nf_high[key] = nf_db[index]
        edge_low[code] = s21_db[0]
        edge_high[code] = s21_db[-1]
        for frequency, value in zip(wide["frequency"], rf.mu(wide)):
            mu_low[(code, frequency)] = value

    figures = {
        "s21_min_db": worst.worst(s21_low, "min"),
        "s11_max_db": worst.worst(s11_high, "max"),
        "nf_max_db": worst.worst(nf_high, "max"),
        "mu_min": worst.worst(mu_low, "min"),
        "s21_2402_db": worst.worst(edge_low, "min"),
        "s21_2480_db": worst.worst(edge_high, "min"),
    }
    for name, (key, value) in figures.items():
        print(f"{name} = {value:.4f}")
        print(f"  at {key}")


if __name__ == "__main__":
    main()

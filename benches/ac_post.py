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


def where(key):
    """Readable form of a worst-case key: copy, code and frequency."""
    key = key if isinstance(key, tuple) else (key,)
    words = []
    for part in key:
        if isinstance(part, str):
            words.append(part)
        elif float(part) >= 1e6:
            words.append(f"{float(part) / 1e9:.3f} GHz")
        else:
            words.append(f"code {int(part)}")
    return ", ".join(words)


def band(folder, temp_c):
    """Worst in-band figures of the S-parameter and noise copies at every code."""
    sweeps = {}
    for code in CODES:
        sweep = rf.sparameters(raw.read_raw(folder / f"band_{code}"))
        _, sweep["nf_db"] = noise.nf_from_raw(folder / f"noise_{code}", temp_c)
        sweeps[code] = sweep
    return band_figures(sweeps)


def band_figures(sweeps):
    """Worst figures over the codes and frequencies of each code's S-parameters and NF."""
    s21_low, s11_high, s22_high, s12_high, nf_high = {}, {}, {}, {}, {}
    edge_low, edge_high = {}, {}
    for code, sweep in sweeps.items():
        s21_db = rf.db(sweep["s21"])
        for index, frequency in enumerate(sweep["frequency"]):
            key = (code, frequency)
            s21_low[key] = s21_db[index]
            s11_high[key] = rf.db(sweep["s11"])[index]
            s22_high[key] = rf.db(sweep["s22"])[index]
            s12_high[key] = rf.db(sweep["s12"])[index]
            nf_high[key] = sweep["nf_db"][index]
        edge_low[code] = s21_db[0]
        edge_high[code] = s21_db[-1]

    return {
        "s21_min_db": worst.worst(s21_low, "min"),
        "s11_max_db": worst.worst(s11_high, "max"),
        "nf_max_db": worst.worst(nf_high, "max"),
        "s21_2402_db": worst.worst(edge_low, "min"),
        "s21_2480_db": worst.worst(edge_high, "min"),
        "s22_max_db": worst.worst(s22_high, "max"),
        "s12_max_db": worst.worst(s12_high, "max"),
    }


def mu_values(folder, stem, ports=(1, 2)):
    """mu of one copy at every code and frequency, keyed (code, frequency)."""
    values = {}
    for code in CODES:
        sparameters = rf.sparameters(raw.read_raw(folder / f"{stem}_{code}"), ports=ports)
        for frequency, value in zip(sparameters["frequency"], rf.mu(sparameters)):
            values[(code, frequency)] = value
    return values


def measure(folder, temp_c):
    """Band figures, and mu of the amplifier and of M1's stage."""
    figures = band(folder, temp_c)
    figures.update(mu_figures(mu_values(folder, "wide"), mu_values(folder, "stage")))
    return figures


def least_mu(values):
    """(key, mu) of the least mu, the worst for stability."""
    return worst.worst(values, "min")


def mu_figures(mu_amplifier, mu_stage):
    """Least mu of the amplifier, of M1's stage and of the two together."""
    both = {**{("amplifier",) + key: value for key, value in mu_amplifier.items()},
            **{("stage",) + key: value for key, value in mu_stage.items()}}
    return {
        "mu_amplifier_min": least_mu(mu_amplifier),
        "mu_stage_min": least_mu(mu_stage),
        "mu_min": least_mu(both),
    }


def report(figures):
    for name, (key, value) in figures.items():
        print(f"{name} = {value:.4f}")
        print(f"  at {where(key)}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    benchlog.check(folder / "run.log")
    report(measure(folder, temp_c))


if __name__ == "__main__":
    main()

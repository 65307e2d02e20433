# ------------------------------------------------------------------------------
# package_post.py    Reads the packaged bench's raw files, prints its figures
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ac_post import CODES, band, least_mu, mu_values, report  # noqa: E402
from lna import raw, worst, rf, benchlog  # noqa: E402

CENTRE = 2.44e9


def supply(folder):
    """Supply and tank impedance figures of the packaged copies at every code."""
    sweeps = {}
    for code in CODES:
        plot = raw.read_raw(folder / f"supply_{code}")[0]
        tank = raw.read_raw(folder / f"tank_{code}")[0]
        sweeps[code] = {"frequency": plot.vector("frequency").real,
                        "zsupply": plot.vector("zsupply"),
                        "tank_frequency": tank.vector("frequency").real,
                        "ztank": tank.vector("ztank")}
    return supply_figures(sweeps)


def supply_figures(sweeps):
    """Peak of the supply impedance at the VDD pad, its frequency and its
    value at the band centre, and the largest impedance at Ld's return in the
    band, each worst over the codes."""
    peak, centre, tank = {}, {}, {}
    for code, sweep in sweeps.items():
        value, frequency, at_centre = rf.impedance(sweep["frequency"], sweep["zsupply"], CENTRE)
        peak[(code, frequency)] = value
        centre[code] = at_centre
        for frequency, value in zip(sweep["tank_frequency"], abs(sweep["ztank"])):
            tank[(code, frequency)] = value
    worst_peak = worst.worst(peak, "max")
    return {
        "z_supply_peak_ohm": worst_peak,
        "z_supply_peak_ghz": (worst_peak[0][0], worst_peak[0][1] / 1e9),
        "z_supply_2440_ohm": worst.worst(centre, "max"),
        "z_tank_max_ohm": worst.worst(tank, "max"),
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    benchlog.check(folder / "run.log")
    figures = band(folder, temp_c)
    figures["mu_amplifier_min"] = least_mu(mu_values(folder, "wide"))
    figures.update(supply(folder))
    report(figures)


if __name__ == "__main__":
    main()

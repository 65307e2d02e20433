# ------------------------------------------------------------------------------
# package_post.py    Reads the packaged bench's raw files, prints its figures
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ac_post import CODES, band, mu_values, report  # noqa: E402
from lna import raw, worst, rf, benchlog  # noqa: E402

CENTRE = 2.44e9


def supply(folder):
    """Peak of the supply impedance at the VDD pad, its frequency and its
    value at the band centre, and the largest impedance at Ld's return in the
    band, each worst over the codes."""
    peak, centre, tank = {}, {}, {}
    for code in CODES:
        plot = raw.read_raw(folder / f"supply_{code}")[0]
        value, frequency, at_centre = rf.impedance(plot.vector("frequency").real,
                                                   plot.vector("zsupply"), CENTRE)
        peak[(code, frequency)] = value
        centre[code] = at_centre

        plot = raw.read_raw(folder / f"tank_{code}")[0]
        for frequency, value in zip(plot.vector("frequency").real, abs(plot.vector("ztank"))):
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
    figures["mu_amplifier_min"] = worst.worst(mu_values(folder, "wide"), "min")
    figures.update(supply(folder))
    report(figures)


if __name__ == "__main__":
    main()

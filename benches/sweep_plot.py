# ------------------------------------------------------------------------------
# sweep_plot.py    IIP3 against trim code, for the datasheet
# ------------------------------------------------------------------------------
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(source, target):
    table = np.genfromtxt(source, delimiter=",", names=True)
    if table.size != 32 or not np.all(np.isfinite(table["iip3_dbm"])):
        raise SystemExit(f"{source}: expected 32 finite codes")
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot(table["code"], table["low_side_dbm"], "o-", markersize=3, label="2 f1 - f2")
    axis.plot(table["code"], table["high_side_dbm"], "s-", markersize=3, label="2 f2 - f1")
    axis.axhline(-3, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("trim code")
    axis.set_ylabel("IIP3 (dBm)")
    axis.set_title("IIP3 against M3 trim code, tt, 27 C, transistors")
    axis.grid(True, linewidth=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:])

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
    axis.plot(table["code"], table["iip3_dbm"], "o-", markersize=3)
    axis.axhline(-3, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("trim code")
    axis.set_ylabel("IIP3 (dBm)")
    axis.set_title("IIP3 against M3 trim code, tt, 27 C, transistors")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:])

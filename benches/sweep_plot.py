# ------------------------------------------------------------------------------
# sweep_plot.py    IIP3 against trim code and tone spacing
# ------------------------------------------------------------------------------
"""sweep_plot.py code TARGET LABEL=CSV ... draws one curve per process from the
sweep CSVs; sweep_plot.py spacing TARGET LOG ... draws the spacing records."""

import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def figure_axis():
    return plt.subplots(figsize=(6.4, 3.6), dpi=100)


def finish(figure, axis, target):
    axis.axhline(-3, color="grey", linestyle="--", linewidth=0.8)
    axis.set_ylabel("IIP3 (dBm)")
    axis.grid(True, linewidth=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(target)


def codes(target, sources):
    figure, axis = figure_axis()
    for source in sources:
        label, _, path = source.partition("=")
        table = np.genfromtxt(path, delimiter=",", names=True)
        if table.size != 32 or not np.all(np.isfinite(table["iip3_dbm"])):
            raise SystemExit(f"{path}: expected 32 finite codes")
        best = int(np.argmax(table["iip3_dbm"]))
        axis.plot(table["code"], table["iip3_dbm"], "o-", markersize=3,
                  label=f"{label}, best code {best}")
    axis.set_xlabel("trim code")
    axis.set_title("IIP3 against M3 trim code, 27 C, 1.2 V, transistors")
    finish(figure, axis, target)


def read_log(path):
    """Figures that the bench printed in one record, by name."""
    text = open(path).read()
    return {name: float(value)
            for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def spacing(target, logs):
    records = sorted((read_log(path) for path in logs), key=lambda record: record["spacing_mhz"])
    names = sorted({name for record in records for name in record
                    if re.fullmatch(r"iip3_code\d+_dbm", name)})
    figure, axis = figure_axis()
    for name in names:
        values = [record.get(name, np.nan) for record in records]
        code = int(re.fullmatch(r"iip3_code(\d+)_dbm", name).group(1))
        axis.plot([record["spacing_mhz"] for record in records], values, "o-",
                  markersize=4, label=f"code {code}")
    axis.set_xscale("log")
    axis.minorticks_off()
    axis.set_xticks([record["spacing_mhz"] for record in records])
    axis.set_xticklabels([f"{record['spacing_mhz']:g}" for record in records])
    axis.set_xlabel("tone spacing (MHz), lower tone at 2.44 GHz")
    axis.set_title("IIP3 against tone spacing, tt, 27 C, transistors")
    finish(figure, axis, target)


if __name__ == "__main__":
    plots = {"code": codes, "spacing": spacing}
    if len(sys.argv) < 4 or sys.argv[1] not in plots:
        raise SystemExit(__doc__)
    plots[sys.argv[1]](sys.argv[2], sys.argv[3:])

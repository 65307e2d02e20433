# ------------------------------------------------------------------------------
# mc.py    Mismatch statistics of ac and rx sample runs
# ------------------------------------------------------------------------------
"""Reads the folders that `signoff sim ... --samples N --out FOLDER` leaves and
prints a table of mean, sigma, least and greatest for each figure.

    python3 benches/mc.py build/signoff/mc_ac build/signoff/mc_rx
"""

import argparse
import csv
import re
import statistics
import sys
from pathlib import Path

# The ac bench loads its S-parameter, stage and noise copies one at a time, each
# with its own draw, and its supply current is the S-parameter copy's own.
# label, bench, printed name, occurrence in the log, unit, scale, decimals
FIGURES = (
    ("S21, worst of codes 0, 16, 31", "ac", "s21_min_db", 0, "dB", 1, 2),
    ("NF, worst of codes 0, 16, 31", "ac", "nf_max_db", 0, "dB", 1, 3),
    ("S11, worst of codes 0, 16, 31", "ac", "s11_max_db", 0, "dB", 1, 2),
    ("mu, least of amplifier and stage", "ac", "mu_min", 0, "", 1, 4),
    ("Supply current, code 0, ac S-parameter copy", "ac", "idd_on", 0, "mA", 1e3, 3),
    ("Supply current, code 16, ac S-parameter copy", "ac", "idd_on", 1, "mA", 1e3, 3),
    ("Supply current, code 31, ac S-parameter copy", "ac", "idd_on", 2, "mA", 1e3, 3),
    ("Supply current, code 31", "rx", "idd_on", 0, "mA", 1e3, 3),
    ("Transient gain, code 31", "rx", "gain_db", 0, "dB", 1, 2),
    ("Receive power, code 31", "rx", "power_mw", 0, "mW", 1, 2),
)
PRINTED = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def printed(folder):
    """Every 'name = number' of one run, in the order printed, ngspice log first."""
    values = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.exists():
            for name, number in PRINTED.findall(path.read_text(errors="replace")):
                values.setdefault(name, []).append(float(number))
    return values


def runs(top):
    """The nominal run and the samples of each bench under one --out folder."""
    nominal, samples = {}, {}
    for folder in sorted((top / "spec").glob("*/*")):
        if not folder.is_dir():
            continue
        bench = folder.parent.name
        found = re.fullmatch(r"(\w+?)_sample_(\d+)", folder.name)
        if found:
            samples.setdefault(bench, {})[int(found.group(2))] = printed(folder)
        else:
            nominal[bench] = printed(folder)
    return nominal, samples


def judged(top):
    """Corners and netlists of the judged rows in spec/values.csv.

    The ac and rx rows carry no samples in the configuration, so the file holds
    their nominal values alone and the sample figures come from each sample's logs."""
    path = top / "spec" / "values.csv"
    if not path.exists():
        raise SystemExit(f"{path}: missing, so {top} is no signoff sim --out folder")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    return {row["where"] for row in rows}, {row["netlist"] for row in rows}


def collect(folders):
    """Nominal runs, samples, corners and netlists of every --out folder given.

    Every bench under a folder must have sample folders, because a bench run
    without --samples would otherwise drop out of the table unnoticed."""
    nominal, samples, corners, netlists = {}, {}, set(), set()
    for top in folders:
        where, netlist = judged(top)
        corners |= where
        netlists |= netlist
        found_nominal, found_samples = runs(top)
        if not found_nominal and not found_samples:
            raise SystemExit(f"{top}: no bench runs under spec/")
        bare = sorted(set(found_nominal) - set(found_samples))
        if bare:
            raise SystemExit(f"{top}: no sample folders (BENCH/CORNER_sample_N) for "
                             f"{', '.join(bare)}")
        nominal.update(found_nominal)
        samples.update(found_samples)
    if not samples:
        raise SystemExit("no sample folders (BENCH/CORNER_sample_N) under the given folders")
    return nominal, samples, corners, netlists


def table(nominal, samples):
    """Table rows of each figure whose bench has samples, and the figures lost in any sample."""
    lines, missing = [], []
    for label, bench, name, occurrence, unit, scale, decimals in FIGURES:
        if bench not in samples:
            continue
        values = []
        for index, found in sorted(samples[bench].items()):
            series = found.get(name, [])
            if len(series) <= occurrence:
                missing.append(f"{bench} sample {index}: no {name} (occurrence {occurrence + 1})")
                continue
            values.append(series[occurrence] * scale)
        if len(values) < 2:
            missing.append(f"{bench}: fewer than two samples of {name}")
            continue
        series = nominal.get(bench, {}).get(name, [])
        centre = f"{series[occurrence] * scale:.{decimals}f}" if len(series) > occurrence else ""
        columns = (statistics.mean(values), statistics.stdev(values), min(values), max(values))
        lines.append(f"| {label} | {unit} | {centre} | "
                     + " | ".join(f"{value:.{decimals}f}" for value in columns)
                     + f" | {len(values)} |")
    return lines, missing


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+", type=Path)
    args = parser.parse_args()
    nominal, samples, corners, netlists = collect(args.folders)

    print(f"Corners {', '.join(sorted(corners))}, netlists {', '.join(sorted(netlists))}, "
          + ", ".join(f"{bench} {len(found)} samples" for bench, found in sorted(samples.items())))
    print()
    print("| Figure | Unit | Nominal | Mean | Sigma | Least | Greatest | Samples |")
    print("|---|---|---|---|---|---|---|---|")
    lines, missing = table(nominal, samples)
    for line in lines:
        print(line)

    # a figure lost in any sample fails the summary
    if missing:
        print("\n".join(missing), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()

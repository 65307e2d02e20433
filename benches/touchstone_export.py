# ------------------------------------------------------------------------------
# touchstone_export.py    Touchstone files from touchstone bench runs
# ------------------------------------------------------------------------------
"""touchstone_export.py RUN_OUT OUT_DIR COMMAND

Writes lna_CORNER_ideal.s2p and lna_CORNER_package.s2p into OUT_DIR for every
corner that the touchstone bench ran in RUN_OUT (the --out folder of COMMAND)."""

import re
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lna import raw, rf, touchstone  # noqa: E402

BENCH  = "touchstone"
SWEEPS = ("wide", "band")
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "lna.limits.toml"

# copy, its two ports, its title and where the ports sit
COPIES = {
    "ideal":   ((1, 2), "on ideal 50 ohm ports",
                "RFIN and RFOUT pins, both referred to ground"),
    "package": ((3, 4), "on bond wires",
                "RFIN on the board through the bond wire, pad and ESD of "
                "benches/package_model.sp, RFOUT on chip and referred to the chip ground"),
}


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def run_point(folder):
    """Corner line, code and view of one run, from the deck and cells that
    signoff wrote into its folder."""
    deck = (folder / "run.sp").read_text(errors="replace").splitlines()
    if not deck or not deck[0].startswith("* run at "):
        raise SystemExit(f"{folder}/run.sp: no '* run at' title")
    codes = [found.group(1) for line in deck
             if (found := re.fullmatch(r"\.param\s+code\s*=\s*(\S+)\s*", line, re.I))]
    if not codes:
        raise SystemExit(f"{folder}/run.sp: no .param code line")

    # ngspice takes the last definition, which is the one signoff appends
    code = float(codes[-1])
    if code != int(code) or not 0 <= code <= 31:
        raise SystemExit(f"{folder}/run.sp: code {codes[-1]} is no 5-bit code")

    cells = (folder / "cells.spice").read_text(errors="replace").splitlines()
    if len(cells) < 2 or not cells[1].startswith("* lna_core"):
        raise SystemExit(f"{folder}/cells.spice: the second line names no lna_core")
    view = "extracted core" if "extracted" in cells[1] else "schematic core"
    return deck[0].removeprefix("* run at "), int(code), view


def corner_names():
    with open(LIMITS, "rb") as limits:
        return [corner["name"] for corner in tomllib.load(limits)["corner"]]


def runs(run_out):
    """Run folder of each corner under RUN_OUT, keyed by corner name.

    The title of run.sp names the process only, so the corner is read from the
    folder's name, which signoff starts with the corner and follows with each
    --at parameter (tt_code_11.0)."""
    names = corner_names()
    found = {}
    for folder in sorted((Path(run_out) / "spec" / BENCH).glob("*/")):
        if not (folder / "run.sp").is_file():
            continue
        matches = [name for name in names
                   if folder.name == name or folder.name.startswith(name + "_")]
        if not matches:
            raise SystemExit(f"{folder}: the name starts with no corner of {LIMITS}")
        corner = max(matches, key=len)
        if corner in found:
            raise SystemExit(f"{run_out}: corner {corner} ran twice")
        found[corner] = folder
    if not found:
        raise SystemExit(f"{run_out}: no run of the {BENCH} bench")
    return found


def merged(folder, ports):
    """Frequency and S matrices of one copy, wide and band sweeps merged."""
    frequency, s = [], []
    for sweep in SWEEPS:
        sparameters = rf.sparameters(raw.read_raw(folder / sweep), ports=ports)
        frequency.append(sparameters["frequency"])
        s.append(np.stack([[sparameters["s11"], sparameters["s12"]],
                           [sparameters["s21"], sparameters["s22"]]]).transpose(2, 0, 1))
    frequency, s = np.concatenate(frequency), np.concatenate(s)
    order = np.argsort(frequency, kind="stable")
    if np.any(np.diff(frequency[order]) <= 0):
        raise SystemExit(f"{folder}: the wide and band sweeps share a frequency")
    return frequency[order], s[order]


def file_name(corner, copy):
    return f"lna_{corner}_{copy}.s2p"


# ------------------------------------------------------------------------------
# Export
# ------------------------------------------------------------------------------

def export(run_out, out_dir, command):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    for corner, folder in runs(run_out).items():
        line, code, view = run_point(folder)
        for copy, (ports, title, placement) in COPIES.items():
            frequency, s = merged(folder, ports)
            header = [
                f"abb_linear_lna 2-port S-parameters {title}",
                "generator: make touchstone (benches/touchstone_export.py, lna/touchstone.py)",
                f"command:   {command}",
                f"bench:     {BENCH} (benches/touchstone.sp)",
                f"corner:    {corner} ({line})",
                f"view:      {view}",
                f"code:      {code}",
                f"ports:     {placement}",
                f"reference: {touchstone.REFERENCE:g} ohm",
            ]
            path = out_dir / file_name(corner, copy)
            touchstone.write(path, frequency, s, header)
            print(f"wrote {path} ({frequency.size} points, code {code}, {view})")


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    export(*sys.argv[1:])


if __name__ == "__main__":
    main()

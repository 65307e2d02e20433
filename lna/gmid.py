# ------------------------------------------------------------------------------
# gmid.py    gm/ID tables from ngspice sweeps
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

DEVICES    = ("sg13_lv_nmos", "sg13_lv_pmos")
LENGTHS_UM = (0.13, 0.2, 0.5)
CORNERS    = ("tt", "ss", "ff")
WIDTH_UM   = 10.0
FINGERS    = 10
VDS        = 0.6
VGS_MAX    = 1.2
VGS_STEP   = 0.005
AC_HZ      = 1e6
TIMEOUT_S  = 120

COLUMNS = ("vgs", "id_per_um", "gm_id", "gm_per_um", "g2_per_um", "g3_per_um",
           "cgg_per_um", "ft_hz", "ic")
UNITS   = ("V", "A/um", "1/V", "S/um", "A/V2/um", "A/V3/um", "F/um", "Hz", "1")


class GmidError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# The PMOS is swept with its source at ground, so the gate and drain go negative.
# The gate current at 1 MHz gives Cgg with overlap, and the drain current gives
# gm as a check on the numerical derivative. reltol is 1e-8 because at 1e-6 the
# Newton exit point jitters by a few ppm of ID, which shows as spikes in g3.
# abstol stays at 1e-13 because the long PMOS falls back to a transient operating
# point at 1e-15.
DECK = """\
* gm/ID sweep of {device}, L = {length_um} um, {corner} at {temp} C
.lib {models} mos_{corner}
.temp {temp}
.options reltol=1e-8 abstol=1e-13

vd d 0 dc {vd}
vg g 0 dc 0 ac 1
xm d g 0 0 {device} w={width_um}u l={length_um}u ng={fingers}

.control
set num_threads=1
set rndseed=1
set wr_singlescale
dc vg {vg_start} {vg_stop} {vg_step}
wrdata dc.txt i(vd)

set appendwrite
foreach vgate {ac_points}
  alter vg dc = $vgate
  ac lin 1 {ac_hz} {ac_hz}
  let cgg = imag(-i(vg)) / (2 * pi * real(frequency))
  let gm = real(-i(vd))
  wrdata ac.txt cgg gm
end
quit
.endc
.end
"""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GmidError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (kit / ".spiceinit").is_file():
        raise GmidError(f"no ngspice start-up file in {kit}")
    return kit


def vgs_grid():
    count = int(round(VGS_MAX / VGS_STEP)) + 1
    return np.arange(count) * VGS_STEP


# ------------------------------------------------------------------------------
# ngspice run and output parsing
# ------------------------------------------------------------------------------

def read_table(path, width):
    """Rows of exactly `width` finite numbers, or an error."""
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"missing ngspice output {path.name}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != width or not all(map(math.isfinite, values)):
            raise GmidError(f"{path.name} line {number} is garbled: {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise GmidError(f"ngspice output {path.name} is empty")
    return np.array(rows)


def run_ngspice(deck, folder):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise GmidError("ngspice is not on PATH")
    kit = pdk_root()
    shutil.copy(kit / ".spiceinit", Path(folder) / ".spiceinit")
    (Path(folder) / "sweep.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        result = subprocess.run([ngspice, "-b", "sweep.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise GmidError(f"ngspice timed out after {TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (Path(folder) / "sweep.log").write_text(log)
    errors = [line.strip() for line in log.splitlines()
              if re.search(r"\berror\b|transient op", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = "; ".join(errors[:3]) or f"exit code {result.returncode}"
        raise GmidError(f"ngspice failed: {detail}")


# ------------------------------------------------------------------------------
# Smooth derivatives
# ------------------------------------------------------------------------------

def taylor_coefficients(v, current, half=4, order=5):
    """g1, g2 = I''/2 and g3 = I'''/6 from a sliding least-squares polynomial."""
    v = np.asarray(v, float)
    current = np.asarray(current, float)
    count = len(v)
    if count < 2 * half + 1 or len(current) != count:
        raise GmidError("too few points for the derivative window")
    step = v[1] - v[0]
    if not np.allclose(np.diff(v), step, rtol=1e-6, atol=0):
        raise GmidError("derivative needs a uniform voltage step")

    # fit each window in units of the step
    offsets = np.arange(-half, half + 1)
    fit = np.linalg.pinv(np.vander(offsets, order + 1, increasing=True))
    centres = np.clip(np.arange(count), half, count - 1 - half)
    coefficients = current[centres[:, None] + offsets] @ fit.T

    # Taylor coefficients at the point, which is off centre near the ends
    x = np.arange(count) - centres
    result = []
    for m in (1, 2, 3):
        value = sum(math.comb(k, m) * coefficients[:, k] * x ** (k - m)
                    for k in range(m, order + 1))
        result.append(value / step ** m)
    return tuple(result)


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

def sweep(device, length_um, corner="tt", temp=27, vgs=None):
    """Table of one device as a dict of numpy arrays keyed by COLUMNS."""
    if device not in DEVICES:
        raise GmidError(f"unknown device {device}")
    if corner not in CORNERS:
        raise GmidError(f"unknown corner {corner}")
    vgs = vgs_grid() if vgs is None else np.asarray(vgs, float)
    if len(vgs) < 9:
        raise GmidError("a sweep needs at least 9 points for the derivatives")
    sign = 1 if device == "sg13_lv_nmos" else -1
    kit = pdk_root()

    deck = DECK.format(
        device=device, length_um=f"{length_um:g}", corner=corner, temp=f"{temp:g}",
        models=kit / "models" / "cornerMOSlv.lib", vd=f"{sign * VDS:g}",
        width_um=f"{WIDTH_UM:g}", fingers=FINGERS, ac_hz=f"{AC_HZ:g}",
        vg_start=f"{sign * vgs[0]:.6g}", vg_stop=f"{sign * vgs[-1]:.6g}",
        vg_step=f"{sign * (vgs[1] - vgs[0]):.6g}",
        ac_points=" ".join(f"{sign * value:.6g}" for value in vgs))

    with tempfile.TemporaryDirectory(prefix="gmid_") as folder:
        run_ngspice(deck, folder)
        dc = read_table(Path(folder) / "dc.txt", 2)
        ac = read_table(Path(folder) / "ac.txt", 3)

    if len(dc) != len(vgs) or not np.allclose(sign * dc[:, 0], vgs, atol=1e-9):
        raise GmidError(f"DC sweep returned {len(dc)} of {len(vgs)} points")
    if len(ac) != len(vgs):
        raise GmidError(f"AC runs returned {len(ac)} of {len(vgs)} points")

    # per um of width, drain current positive for both types
    current = -sign * dc[:, 1] / WIDTH_UM
    if np.any(current <= 0):
        raise GmidError(f"{device} drain current is not positive over the sweep")
    g1, g2, g3 = taylor_coefficients(vgs, current)
    cgg = ac[:, 1] / WIDTH_UM
    table = {
        "vgs":        vgs,
        "id_per_um":  current,
        "gm_id":      g1 / current,
        "gm_per_um":  g1,
        "g2_per_um":  g2,
        "g3_per_um":  g3,
        "cgg_per_um": cgg,
        "ft_hz":      g1 / (2 * np.pi * cgg),
        "gm_ac":      ac[:, 2] / WIDTH_UM,
    }
    table["ic"] = inversion_coefficient(table)
    return table


def slope_nut(table):
    """n UT in V from the steepest log-slope of ID (weak inversion)."""
    return 1.0 / np.max(table["gm_id"])


def inversion_coefficient(table):
    # The EKV relation gm n UT / ID = 2 / (1 + sqrt(1 + 4 IC)) is inverted point by
    # point, and the specific current is the median over moderate inversion only,
    # because velocity saturation makes the strong-inversion estimate too high.
    ratio = np.clip(table["gm_id"] * slope_nut(table), 1e-9, 1.0)
    estimate = (1 - ratio) / ratio ** 2
    moderate = (ratio > 0.4) & (ratio < 0.8)
    if not np.any(moderate):
        raise GmidError("no moderate-inversion points to estimate the specific current")
    specific = np.median(table["id_per_um"][moderate] / estimate[moderate])
    return table["id_per_um"] / specific


# ------------------------------------------------------------------------------
# Lookup for sizing
# ------------------------------------------------------------------------------

def lookup(table, key, value, want):
    """Interpolate column `want` where column `key` equals `value`.

    Only the part above the gm/ID peak is used, where every column is single-valued.
    """
    start = int(np.argmax(table["gm_id"]))
    x = table[key][start:]
    y = table[want][start:]
    if x[-1] < x[0]:
        x, y = x[::-1], y[::-1]
    if np.any(np.diff(x) <= 0):
        raise GmidError(f"{key} is not monotonic above the gm/ID peak")
    if not x[0] <= value <= x[-1]:
        raise GmidError(f"{key} = {value:g} is outside {x[0]:g} to {x[-1]:g}")
    return float(np.interp(value, x, y))


def vgs_for_gm_id(table, gm_id):
    return lookup(table, "gm_id", gm_id, "vgs")


def id_per_um_for_gm_id(table, gm_id):
    return lookup(table, "gm_id", gm_id, "id_per_um")


def g3_zero_vgs(table):
    """VGS where g3 first turns from positive to negative above the gm/ID peak."""
    start = int(np.argmax(table["gm_id"]))
    vgs = table["vgs"][start:]
    g3 = table["g3_per_um"][start:]
    crossings = np.nonzero((g3[:-1] > 0) & (g3[1:] <= 0))[0]
    if not len(crossings):
        raise GmidError("g3 has no zero crossing")
    k = crossings[0]
    return float(vgs[k] + (vgs[k + 1] - vgs[k]) * g3[k] / (g3[k] - g3[k + 1]))


# ------------------------------------------------------------------------------
# Files, plot and summary
# ------------------------------------------------------------------------------

def table_name(device, length_um, corner, temp):
    return f"{device}_l{round(length_um * 1000)}n_{corner}_{temp:g}c.csv"


def write_csv(table, path):
    header = ",".join(f"{name} ({unit})" for name, unit in zip(COLUMNS, UNITS))
    data = np.column_stack([table[name] for name in COLUMNS])
    np.savetxt(path, data, delimiter=",", header=header, comments="", fmt="%.6e")


def read_csv(path):
    """Table written by write_csv, keyed by the bare column names."""
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"missing table {path}")
    names = [field.split(" (")[0] for field in path.read_text().split("\n", 1)[0].split(",")]
    if tuple(names) != COLUMNS:
        raise GmidError(f"{path.name} has an unexpected header")
    try:
        data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except ValueError as error:
        raise GmidError(f"{path.name} is garbled: {error}") from None
    if data.shape[1] != len(COLUMNS) or not np.all(np.isfinite(data)):
        raise GmidError(f"{path.name} is garbled")
    return {name: data[:, k] for k, name in enumerate(COLUMNS)}


def plot(tables, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 5), dpi=100)
    fts = left.twinx()
    for (length_um, table), colour in zip(tables.items(), ("C0", "C1", "C2")):
        left.semilogx(table["id_per_um"], table["gm_id"], colour,
                      label=f"L = {length_um:g} um")
        fts.semilogx(table["id_per_um"], table["ft_hz"] / 1e9, colour + "--")
    left.set_xlim(1e-9, 1e-3)
    left.set_xlabel("ID/W (A/um)")
    left.set_ylabel("gm/ID (1/V), solid")
    fts.set_ylabel("fT (GHz), dashed")
    left.set_title("sg13_lv_nmos, VDS 0.6 V", fontsize=10)
    left.legend(fontsize=8, loc="center left")
    left.grid(True, which="major", alpha=0.3)

    table = tables[LENGTHS_UM[0]]
    zero = g3_zero_vgs(table)
    right.plot(table["vgs"], table["g3_per_um"] / table["gm_per_um"], "C0")
    right.axhline(0, color="k", linewidth=0.5)
    right.axvline(zero, color="k", linewidth=0.5, linestyle=":")
    right.annotate(f"g3 = 0 at {zero:.3f} V", (zero, 0), (zero + 0.05, 2), fontsize=8)
    right.set_xlim(0.4, VGS_MAX)
    right.set_ylim(-2, 8)
    right.set_xlabel("VGS (V)")
    right.set_ylabel("g3/g1 (1/V2)")
    right.set_title(f"sg13_lv_nmos, L = {LENGTHS_UM[0]:g} um", fontsize=10)
    right.grid(True, alpha=0.3)

    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


def summary(table):
    return [
        ("VGS at g3 = 0",     f"{g3_zero_vgs(table):.3f}",                       "V"),
        ("peak fT",           f"{np.max(table['ft_hz']) / 1e9:.1f}",             "GHz"),
        ("gm/ID at IC 0.1",   f"{lookup(table, 'ic', 0.1, 'gm_id'):.1f}",        "1/V"),
        ("n UT (weak inv.)",  f"{slope_nut(table) * 1e3:.1f}",                   "mV"),
    ]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.gmid")
    parser.add_argument("--out", required=True, type=Path, help="folder for the CSV tables")
    parser.add_argument("--plot", type=Path, help="PNG of the nmos curves")
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--temp", default=27.0, type=float, help="temperature in C")
    arguments = parser.parse_args(argv)

    try:
        arguments.out.mkdir(parents=True, exist_ok=True)
        nmos = {}
        for device in DEVICES:
            for length_um in LENGTHS_UM:
                table = sweep(device, length_um, arguments.corner, arguments.temp)
                name = table_name(device, length_um, arguments.corner, arguments.temp)
                write_csv(table, arguments.out / name)
                print(f"wrote {arguments.out / name}")
                if device == "sg13_lv_nmos":
                    nmos[length_um] = table
        if arguments.plot:
            plot(nmos, arguments.plot)
            print(f"wrote {arguments.plot}")
        rows = summary(nmos[LENGTHS_UM[0]])
    except GmidError as error:
        print(f"gmid: error: {error}", file=sys.stderr)
        return 1

    print(f"\nsg13_lv_nmos, L = {LENGTHS_UM[0]:g} um, {arguments.corner}, "
          f"{arguments.temp:g} C, VDS = {VDS:g} V")
    for label, value, unit in rows:
        print(f"  {label:<18} {value:>8} {unit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

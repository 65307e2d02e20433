# ------------------------------------------------------------------------------
# stress_post.py    Largest terminal voltages of the stress bench
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lna import raw, benchlog  # noqa: E402

TONE_HZ        = 2.44e9
WINDOW_PERIODS = 50

# sg13_lv limits in V: the largest drain-source voltage of the kit's MOS models
# and the gate voltage of their safe-operating-area set
VDS_LIMIT   = 1.5
GATE_LIMIT  = 1.6
DRIFT_LIMIT = 5e-3

NODES = {
    "d":    "v(xdut.d)",
    "g1":   "v(xdut.g1)",
    "g3":   "v(xdut.xstage.g3)",
    "s":    "v(xdut.xstage.s)",
    "vcas": "v(xdut.xstage.vcas)",
    "x":    "v(xdut.xstage.xcore.x)",
}

# drain, gate, source
DEVICES = {
    "m1": ("x", "g1", "s"),
    "m2": ("d", "vcas", "x"),
    "m3": ("x", "g3", "s"),
}


def largest_voltages(vectors):
    """Largest |VDS|, |VDG| and |VGS| of each device, and M2's drain to VSS, in V."""
    nodes = {node: np.asarray(raw.lookup(vectors, name, "stress"), float)
             for node, name in NODES.items()}
    figures = {}
    for device, (drain, gate, source) in DEVICES.items():
        figures[f"{device}_vds_v"] = np.max(np.abs(nodes[drain] - nodes[source]))
        figures[f"{device}_vdg_v"] = np.max(np.abs(nodes[drain] - nodes[gate]))
        figures[f"{device}_vgs_v"] = np.max(np.abs(nodes[gate] - nodes[source]))
    figures["m2_vdb_v"] = np.max(np.abs(nodes["d"]))
    return figures


def stress_figures(time, vectors):
    """Figures of the last WINDOW_PERIODS periods, their margin to the limits and the drift.

    The drift is the largest change of a figure from an equal window that ends
    half-way through the run."""
    length = WINDOW_PERIODS / TONE_HZ
    end = time[-1]
    if end < 2 * length:
        raise SystemExit(f"stress: the run ends at {end * 1e9:.1f} ns, shorter than two windows")

    def window(stop):
        held = (time >= stop - length) & (time <= stop)
        return largest_voltages({name: np.asarray(vectors[name])[held] for name in vectors})

    figures = window(end)
    earlier = window(end / 2)
    drift = max(abs(figures[name] - earlier[name]) for name in figures)
    if drift > DRIFT_LIMIT:
        raise SystemExit(f"stress: the peaks move by {drift * 1e3:.1f} mV over the second "
                         f"half of the run, so the bench has not settled")

    vds = max(figures[f"{device}_vds_v"] for device in DEVICES)
    gate = max(figures[f"{device}_{pair}_v"] for device in DEVICES for pair in ("vdg", "vgs"))
    figures["vds_max_v"] = vds
    figures["gate_max_v"] = gate
    figures["margin_v"] = min(VDS_LIMIT - vds, GATE_LIMIT - gate)
    figures["drift_mv"] = drift * 1e3
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    benchlog.check(folder / "run.log")
    plot = raw.find_plot(raw.read_raw(folder / "stress"), "Transient Analysis")
    vectors = {name: plot.vector(name).real for name in NODES.values()}
    figures = stress_figures(plot.vector("time").real, vectors)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()

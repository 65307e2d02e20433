# ------------------------------------------------------------------------------
# rx_post.py    Transient gain and supply power of the rx bench
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lna import raw, spectrum, twotone, benchlog  # noqa: E402

TONE_HZ = 2.44e9
POWER_DBM = -25.0
START, LENGTH = 20e-9, 25e-9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    benchlog.check(folder / "run.log")
    plot = raw.find_plot(raw.read_raw(folder / "rx"), "Transient Analysis (linearized)")
    time = plot.vector("time").real

    _, output = spectrum.window(time, plot.vector("v(rfout)").real, START, LENGTH)
    step = LENGTH / len(output)
    amplitude = spectrum.tone_amplitudes(output, step, [TONE_HZ])[0]
    source = twotone.source_amplitude(POWER_DBM)
    print(f"gain_db = {20 * np.log10(2 * amplitude / source):.4f}")

    _, supply = spectrum.window(time, plot.vector("v(vdd)").real, START, LENGTH)
    _, current = spectrum.window(time, plot.vector("i(vdd)").real, START, LENGTH)
    print(f"power_mw = {np.mean(-supply * current) * 1e3:.4f}")


if __name__ == "__main__":
    main()

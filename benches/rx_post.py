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
TONE_ON = 2e-6
START, LENGTH = TONE_ON + 5e-9, 25e-9
ENABLED = ("v(en)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)", "v(ready)")


def receive_figures(time, vectors):
    """Gain and supply power over the tone window of the rx record."""
    def held(name):
        return spectrum.window(time, vectors[name], START, LENGTH)[1]

    # The gain is code 31's only while the controller holds EN, the code and ready high.
    supply = held("v(vdd)")
    for name in ENABLED:
        if np.any(held(name) < 0.9 * supply):
            raise SystemExit(f"{name} is not high through the tone window: lna_ctrl is not "
                             f"enabled at code 31 and ready")

    output = held("v(rfout)")
    return {"gain_db": gain_db(output, LENGTH / len(output)),
            "power_mw": np.mean(-supply * held("i(vdd)")) * 1e3}


def gain_db(output, step):
    """Transducer gain of the tone from the 50 ohm source to the 50 ohm load."""
    amplitude = spectrum.tone_amplitudes(output, step, [TONE_HZ])[0]
    source = twotone.source_amplitude(POWER_DBM)
    # a matched load sees half the open-circuit amplitude at unity gain
    return 20 * np.log10(2 * amplitude / source)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    benchlog.check(folder / "run.log")
    plot = raw.find_plot(raw.read_raw(folder / "rx"), "Transient Analysis (linearized)")
    vectors = {name: plot.vector(name).real for name in ("v(vdd)", "v(rfout)", "i(vdd)", *ENABLED)}
    figures = receive_figures(plot.vector("time").real, vectors)

    print(f"gain_db = {figures['gain_db']:.4f}")
    print(f"power_mw = {figures['power_mw']:.4f}")


if __name__ == "__main__":
    main()

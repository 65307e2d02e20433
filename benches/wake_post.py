# ------------------------------------------------------------------------------
# wake_post.py    Settling and controller times of the wake bench
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lna import raw, benchlog, settle, crossing  # noqa: E402

CURRENT_SHARE = 0.01
GATE_VOLTS = 1e-3
GATE = "v(xdut.xstage.g3)"
BIAS = "v(xdut.xstage.vb3)"


def bias_settling(time, run, final, start):
    """Times from start until the supply current stays within 1% and G3 and VB3
    within 1 mV of their final values, in s."""
    current_final = -final["i(vdd)"]
    return {
        "supply": settle.settling_time(time, -run["i(vdd)"], current_final,
                                       abs(current_final) * CURRENT_SHARE, start),
        "g3": settle.settling_time(time, run[GATE], final[GATE], GATE_VOLTS, start),
        "vb3": settle.settling_time(time, run[BIAS], final[BIAS], GATE_VOLTS, start),
    }


def wake_figures(time, run, final):
    """Settling from EN and controller delays from the request, in s.

    run holds the transient vectors and final the operating point at the end."""
    half = run["v(vdd)"][0] / 2

    # edges at half the supply
    request = crossing.crossing_time(time, run["v(rx_en)"], half)
    enable = crossing.crossing_time(time, run["v(en)"], half, after=request)
    bits = [f"v(code{bit})" for bit in range(5) if final[f"v(code{bit})"] > half]
    if not bits:
        raise SystemExit("wake: code 0 has no code edge to time")
    loaded = max(crossing.crossing_time(time, run[bit], half, after=request) for bit in bits)
    ready = crossing.crossing_time(time, run["v(ready)"], half, after=request)

    # settling from EN at the pin
    times = bias_settling(time, run, final, enable)
    wake = max(times.values())

    return {
        "wake_supply": times["supply"],
        "wake_g3": times["g3"],
        "wake_vb3": times["vb3"],
        "wake": wake,
        "en_delay": enable - request,
        "code_delay": loaded - request,
        "ready": ready - request,
        "ready_margin": ready - enable - wake,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    benchlog.check(folder / "run.log")
    final = raw.find_plot(raw.read_raw(folder / "wake_final"), "Operating Point")
    run = raw.find_plot(raw.read_raw(folder / "wake_run"), "Transient Analysis")
    held = ["i(vdd)", GATE, BIAS] + [f"v(code{bit})" for bit in range(5)]
    moving = ["v(vdd)", "v(rx_en)", "v(en)", "v(ready)"] + held
    figures = wake_figures(run.vector("time").real,
                           {name: run.vector(name).real for name in moving},
                           {name: final.vector(name).real[0] for name in held})

    print(f"wake_supply_us = {figures['wake_supply'] * 1e6:.4f}")
    print(f"wake_g3_us = {figures['wake_g3'] * 1e6:.4f}")
    print(f"wake_vb3_us = {figures['wake_vb3'] * 1e6:.4f}")
    print(f"wake_us = {figures['wake'] * 1e6:.4f}")
    print(f"en_delay_ns = {figures['en_delay'] * 1e9:.4f}")
    print(f"code_delay_ns = {figures['code_delay'] * 1e9:.4f}")
    print(f"ready_us = {figures['ready'] * 1e6:.4f}")
    print(f"ready_margin_us = {figures['ready_margin'] * 1e6:.4f}")


if __name__ == "__main__":
    main()

# ------------------------------------------------------------------------------
# mode_post.py    Settling and ready times after a receive mode change
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from wake_post import BIAS, GATE, bias_settling  # noqa: E402
from lna import raw, benchlog, crossing  # noqa: E402

STEP_S = 3e-6          # lp_step of mode.sp


def mode_figures(time, run, final, step):
    """Settling from the LP pin's edge and ready's return, in s.

    run holds the transient vectors, final the operating point of the new mode,
    step the time at which the request changes."""
    half = run["v(vdd)"][0] / 2

    # LP pin edge, either way, and ready's fall and return after it
    rising = run["v(lp)"][-1] > half
    change = crossing.crossing_time(time, run["v(lp)"], half, after=step,
                                    edge="rise" if rising else "fall")
    dropped = crossing.crossing_time(time, run["v(ready)"], half, edge="fall", after=step)
    ready = crossing.crossing_time(time, run["v(ready)"], half, edge="rise", after=dropped)

    times = bias_settling(time, run, final, change)
    mode = max(times.values())

    return {
        "mode_supply": times["supply"],
        "mode_vb3": times["vb3"],
        "mode_g3": times["g3"],
        "mode": mode,
        "ready_drop": dropped - change,
        "ready": ready - change,
        "ready_margin": ready - change - mode,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    benchlog.check(folder / "run.log")
    final = raw.find_plot(raw.read_raw(folder / "mode_final"), "Operating Point")
    run = raw.find_plot(raw.read_raw(folder / "mode_run"), "Transient Analysis")
    held = ["i(vdd)", GATE, BIAS]
    moving = ["v(vdd)", "v(lp)", "v(ready)"] + held
    figures = mode_figures(run.vector("time").real,
                           {name: run.vector(name).real for name in moving},
                           {name: final.vector(name).real[0] for name in held}, STEP_S)

    print(f"mode_supply_us = {figures['mode_supply'] * 1e6:.4f}")
    print(f"mode_vb3_us = {figures['mode_vb3'] * 1e6:.4f}")
    print(f"mode_g3_us = {figures['mode_g3'] * 1e6:.4f}")
    print(f"mode_us = {figures['mode'] * 1e6:.4f}")
    print(f"ready_drop_ns = {figures['ready_drop'] * 1e9:.4f}")
    print(f"ready_us = {figures['ready'] * 1e6:.4f}")
    print(f"ready_margin_us = {figures['ready_margin'] * 1e6:.4f}")


if __name__ == "__main__":
    main()

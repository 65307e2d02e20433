# ------------------------------------------------------------------------------
# wake_post.py    Settling times of the wake bench
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lna import raw, benchlog, settle  # noqa: E402

EDGE = 100e-9
CURRENT_SHARE = 0.01
GATE_VOLTS = 1e-3


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    benchlog.check(folder / "run.log")
    final = raw.find_plot(raw.read_raw(folder / "wake_final"), "Operating Point")
    run = raw.find_plot(raw.read_raw(folder / "wake_run"), "Transient Analysis")
    time = run.vector("time").real

    current_final = -final.vector("i(vdd)").real[0]
    gate_final = final.vector("v(xdut.xstage.g3)").real[0]
    supply = settle.settling_time(time, -run.vector("i(vdd)").real, current_final,
                                  abs(current_final) * CURRENT_SHARE, EDGE)
    gate = settle.settling_time(time, run.vector("v(xdut.xstage.g3)").real, gate_final,
                                GATE_VOLTS, EDGE)

    print(f"wake_supply_us = {supply * 1e6:.4f}")
    print(f"wake_g3_us = {gate * 1e6:.4f}")
    print(f"wake_us = {max(supply, gate) * 1e6:.4f}")


if __name__ == "__main__":
    main()

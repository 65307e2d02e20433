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


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    benchlog.check(folder / "run.log")
    final = raw.find_plot(raw.read_raw(folder / "wake_final"), "Operating Point")
    run = raw.find_plot(raw.read_raw(folder / "wake_run"), "Transient Analysis")
    time = run.vector("time").real
    half = run.vector("v(vdd)").real[0] / 2

    # edges at half the supply
    request = crossing.crossing_time(time, run.vector("v(rx_en)").real, half)
    enable = crossing.crossing_time(time, run.vector("v(en)").real, half, after=request)
    bits = [f"v(code{bit})" for bit in range(5)
            if final.vector(f"v(code{bit})").real[0] > half]
    if not bits:
        raise SystemExit("wake: code 0 has no code edge to time")
    loaded = max(crossing.crossing_time(time, run.vector(bit).real, half, after=request)
                 for bit in bits)
    ready = crossing.crossing_time(time, run.vector("v(ready)").real, half, after=request)

    # settling from EN at the pin
    current_final = -final.vector("i(vdd)").real[0]
    gate_final = final.vector("v(xdut.xstage.g3)").real[0]
    supply = settle.settling_time(time, -run.vector("i(vdd)").real, current_final,
                                  abs(current_final) * CURRENT_SHARE, enable)
    gate = settle.settling_time(time, run.vector("v(xdut.xstage.g3)").real, gate_final,
                                GATE_VOLTS, enable)
    wake = max(supply, gate)

    print(f"wake_supply_us = {supply * 1e6:.4f}")
    print(f"wake_g3_us = {gate * 1e6:.4f}")
    print(f"wake_us = {wake * 1e6:.4f}")
    print(f"en_delay_ns = {(enable - request) * 1e9:.4f}")
    print(f"code_delay_ns = {(loaded - request) * 1e9:.4f}")
    print(f"ready_us = {(ready - request) * 1e6:.4f}")
    print(f"ready_margin_us = {(ready - enable - wake) * 1e6:.4f}")


if __name__ == "__main__":
    main()

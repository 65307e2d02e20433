# ------------------------------------------------------------------------------
# test_logic.py    summary lines and parameters of the Icarus benches
# ------------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

from lna.logic import LogicError, summary

ROOT   = Path(__file__).resolve().parents[1]
FIELDS = ("checks", "failures", "unknown_outputs")
LOG    = ("seed 1, 20000 random cycles\n"
          "{line}\n"
          "/work/tb/lna_ctrl_tb.sv:265: $finish called at 653656250 (1ps)\n")


def test_known_line():
    text = LOG.format(line="checks = 62857 failures = 3 unknown_outputs = 0")
    assert summary(text, FIELDS) == {"checks": 62857, "failures": 3, "unknown_outputs": 0}


def test_fewer_fields():
    text = LOG.format(line="checks = 18 failures = 0")
    assert summary(text, FIELDS[:2]) == {"checks": 18, "failures": 0}


def test_missing_line():
    with pytest.raises(LogicError, match="no summary line"):
        summary(LOG.format(line="ERROR: ready is 1, model has 0"), FIELDS)


@pytest.mark.parametrize("line", [
    "checks = 62857 failures = x unknown_outputs = 0",
    "checks = 62857 failures = 3",
    "checks = 62857 unknown_outputs = 0 failures = 3",
    "checks = -1 failures = 0 unknown_outputs = 0",
    "checks = 62857 failures = 3 unknown_outputs = 0 extra",
])
def test_garbled_line(line):
    with pytest.raises(LogicError, match="garbled"):
        summary(LOG.format(line=line), FIELDS)


def test_repeated_line():
    line = "checks = 18 failures = 0 unknown_outputs = 0"
    with pytest.raises(LogicError, match="2 summary lines"):
        summary(LOG.format(line=line + "\n" + line), FIELDS)


# ------------------------------------------------------------------------------
# Mode count apart from the ready count
# ------------------------------------------------------------------------------

def run_testbench(folder, **parameters):
    """Summary of lna_ctrl_tb with its parameters overridden, on 5000 random cycles."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    program = folder / "lna_ctrl_tb.vvp"
    overrides = [f"-Plna_ctrl_tb.{name}={value}" for name, value in parameters.items()]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "lna_ctrl_tb",
                    *overrides, "-o", str(program), str(ROOT / "tb" / "lna_ctrl_tb.sv"),
                    str(ROOT / "rtl" / "lna_ctrl.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(program), "+cycles=5000"], capture_output=True,
                          text=True, check=True, timeout=120)
    return summary(done.stdout, ("checks", "failures"))


@pytest.mark.parametrize("mode_cycles, ready_cycles", [(24, 56), (70, 40)])
def test_mode_count_apart_from_ready(tmp_path, mode_cycles, ready_cycles):
    figures = run_testbench(tmp_path, MODE_CYCLES=mode_cycles, READY_CYCLES=ready_cycles)
    assert figures["checks"] > 0
    assert figures["failures"] == 0

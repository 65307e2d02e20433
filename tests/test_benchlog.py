# ------------------------------------------------------------------------------
# test_benchlog.py    bench log checks on real and written logs
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from lna.benchlog import BenchError, check

CASES = Path(__file__).parent / "cases"

# Skips Newton and both stepping methods, so the transient op is all that is left
FALLBACK_OPTIONS = ".options noopiter gminsteps=0 srcsteps=0\n\n"


def run_diode(ngspice, folder, options=""):
    deck = (CASES / "diode_op.cir").read_text()
    deck, count = re.subn(r"^\.control$", options + ".control", deck, flags=re.M)
    assert count == 1
    ngspice(deck, folder, "diode_op.cir", [])
    return folder / "diode_op.log"


# ------------------------------------------------------------------------------
# ngspice logs
# ------------------------------------------------------------------------------

def test_clean_op_passes(tmp_path, ngspice):
    path = run_diode(ngspice, tmp_path)
    text = check(path)
    assert text == path.read_text()
    assert "Doing analysis" in text


def test_transient_fallback_raises(tmp_path, ngspice):
    path = run_diode(ngspice, tmp_path, options=FALLBACK_OPTIONS)
    text = path.read_text()
    assert "Doing analysis" in text
    assert "Transient op finished successfully" in text
    with pytest.raises(BenchError, match="transient fallback"):
        check(path)


# ------------------------------------------------------------------------------
# Written logs
# ------------------------------------------------------------------------------

ANALYSIS = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
NO_RUN   = ("Circuit: lna\n\nError: incomplete or empty netlist\n"
            "       or no \".plot\", \".print\", or \".fourier\" lines in batch mode;\n"
            "no simulations run!\n")


def test_written_log_passes(tmp_path):
    path = tmp_path / "bench.log"
    path.write_text("Circuit: lna\n" + ANALYSIS + "No. of Data Rows : 1\n")
    assert check(str(path)) == path.read_text()


@pytest.mark.parametrize("text, message", [
    ("", "ran no analysis"),
    ("Circuit: lna\n", "ran no analysis"),
    (NO_RUN, "ran no analysis"),
    ("Note: Transient op started\n" + ANALYSIS, "transient fallback"),
    (ANALYSIS + "Note: Transient op started\n", "transient fallback"),
])
def test_written_log_raises(tmp_path, text, message):
    path = tmp_path / "bench.log"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        check(path)


def test_missing_log_raises(tmp_path):
    with pytest.raises(BenchError, match="bench.log"):
        check(tmp_path / "bench.log")
    with pytest.raises(BenchError):
        check(tmp_path)


@pytest.mark.parametrize("line", [
    "Error: no such vector v(out)",
    "  ERROR: measure tone failed",
    "Fatal error in ngspice",
    "doAnalyses: TRAN:  Timestep too small; time = 2.1e-08, timestep = 1.25e-22",
])
def test_error_line_raises(tmp_path, line):
    path = tmp_path / "bench.log"
    path.write_text("Circuit: lna\n" + ANALYSIS + line + "\n")
    with pytest.raises(BenchError, match=re.escape(line.strip()[:20])):
        check(path)


def test_warning_passes(tmp_path):
    path = tmp_path / "bench.log"
    path.write_text("Circuit: lna\n" + ANALYSIS + "Warning: redefinition of .subckt lna_core, ignored\n")
    assert check(path) == path.read_text()


# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

RESISTORS = """* divider
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
op
print v(b)
.endc
.end
"""


def test_run_returns_stdout_and_logs_both(tmp_path):
    from lna.benchlog import run
    text = run(tmp_path, RESISTORS)
    assert re.search(r"^v\(b\) = 7\.5", text, re.M)
    assert (tmp_path / "run.sp").read_text() == RESISTORS
    assert text in (tmp_path / "run.log").read_text()


def test_run_fails_on_a_broken_deck(tmp_path):
    from lna.benchlog import run
    with pytest.raises(BenchError):
        run(tmp_path, RESISTORS.replace("r2 b 0 3k", "r2 b 0 nonsense"))

# ------------------------------------------------------------------------------
# conftest.py    import path and ngspice runner for the tests
# ------------------------------------------------------------------------------

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PDK   = "ihp-sg13g2"

TIMEOUT_S = 120

sys.path.insert(0, str(ROOT))


def load_bench(name):
    """A script of benches/ as a module, for its functions."""
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_ngspice(deck_text, folder, name, outputs):
    """Run a deck in folder beside the kit's start-up file and return its log."""
    program = shutil.which("ngspice")
    if program is None:
        pytest.fail("ngspice is not on PATH")
    startup = Path(os.environ.get("PDK_ROOT", "/nonexistent"), PDK,
                   "libs.tech/ngspice/.spiceinit")
    if not startup.is_file():
        pytest.fail(f"kit start-up file {startup} is missing (is PDK_ROOT set?)")

    folder = Path(folder)
    shutil.copy(startup, folder / ".spiceinit")
    (folder / name).write_text(deck_text)
    try:
        result = subprocess.run([program, "-b", name], cwd=folder,
                                env=dict(os.environ, PDK=PDK),
                                capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice on {name} ran past {TIMEOUT_S} s")

    log = result.stdout + result.stderr
    (folder / (Path(name).stem + ".log")).write_text(log)
    errors = [line for line in log.splitlines()
              if line.strip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        pytest.fail(f"ngspice on {name} failed (exit {result.returncode}):\n{log}")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        pytest.fail(f"ngspice on {name} wrote no {', '.join(missing)}:\n{log}")
    return log


@pytest.fixture(scope="session")
def ngspice():
    return run_ngspice


@pytest.fixture(scope="session")
def run_case(tmp_path_factory, ngspice):
    """Run a deck of tests/cases in a fresh folder and return the folder."""
    def run(name, outputs):
        folder = tmp_path_factory.mktemp(Path(name).stem)
        ngspice((CASES / name).read_text(), folder, name, outputs)
        return folder
    return run

# ------------------------------------------------------------------------------
# benchlog.py    Failures in an ngspice log that signoff lets through
# ------------------------------------------------------------------------------

from pathlib import Path

FALLBACK = "Transient op"
FAILURES = ("error", "fatal")


class BenchError(RuntimeError):
    pass


def check(path):
    """Raise when the log is missing, holds an error, or an operating point needed the transient fallback."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from error
    if "Doing analysis" not in text:
        raise BenchError(f"{path}: ngspice ran no analysis")
    failures = [line.strip() for line in text.splitlines()
                if line.strip().lower().startswith(FAILURES) or "Timestep too small" in line]
    if failures:
        raise BenchError(f"{path}: {failures[0]}")
    if FALLBACK in text:
        raise BenchError(f"{path}: an operating point converged only by the transient fallback")
    return text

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


def run(folder, deck):
    """Write deck as run.sp in folder, run ngspice there and return its stdout.

    ngspice's notes on stderr break into printed lines when both streams share a
    file, so run.log holds stdout and then stderr, and values are read from the
    returned stdout alone."""
    import subprocess

    folder = Path(folder)
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"ngspice exited with {done.returncode}; see {folder}/run.log")
    check(folder / "run.log")
    return done.stdout

# ------------------------------------------------------------------------------
# flow.py    lna_ctrl through the stock flow, violations and slack
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT       = Path(__file__).resolve().parent.parent
SCRIPT     = ROOT / "flow" / "run.sh"
CORNERS    = ("slow", "fast")
CHECKS     = ("setup", "hold", "recovery", "removal")
DRC_REPORT = Path("reports/ihp-sg13g2/lna_ctrl/base/5_route_drc.rpt")
NUMBER     = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------

def one_match(pattern, text, what):
    """Return the single capture of pattern in text, as written."""
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise FlowError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def number(value, what):
    if not re.fullmatch(NUMBER, value):
        raise FlowError(f"{what}: cannot read '{value}' as a number")
    return float(value)


def worst_slacks(text):
    """Worst slack (ns) of each check, from the lines that run.sh writes with
    find_timing_paths, keyed by check."""
    slacks = {}
    for check in CHECKS:
        what = f"{check} slack"
        slacks[check] = number(one_match(rf"^worst {check} slack (\S+)\s*$", text, what), what)
    return slacks


def route_violations(text):
    """Violations listed in the detailed router's DRC report."""
    count = len(re.findall(r"^violation type:", text, re.M))
    if count == 0 and text.strip():
        raise FlowError("routing DRC report holds text but no violation entries")
    return count


def antenna_violations(text):
    """Nets that break the antenna rule, from check_antennas."""
    value = one_match(r"^\[INFO ANT-0002\] Found (\S+) net violations\.", text,
                      "antenna net violations")
    count = number(value, "antenna net violations")
    if count != int(count) or count < 0:
        raise FlowError(f"antenna net violations: '{value}' is not a count")
    return int(count)


def worst(values):
    """The least of the corners' slacks, by corner name."""
    if set(values) != set(CORNERS):
        missing = ", ".join(sorted(set(CORNERS) - set(values))) or "none"
        raise FlowError(f"corners missing: {missing}")
    return min(values.values())


def read_report(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from error


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def run_flow(build, log):
    if build.exists():
        shutil.rmtree(build)
    with open(log, "w") as out:
        done = subprocess.run(["bash", str(SCRIPT), str(build)], cwd=ROOT,
                              stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode:
        raise FlowError(f"flow/run.sh exited with {done.returncode}; see {log}")


def figures(build):
    """Slack of each check by corner, routing DRC and antenna violations."""
    slacks = {check: {} for check in CHECKS}
    for corner in CORNERS:
        text = read_report(build / "final" / f"timing_{corner}.rpt")
        try:
            found = worst_slacks(text)
        except FlowError as error:
            raise FlowError(f"{corner} corner: {error}") from error
        for check in CHECKS:
            slacks[check][corner] = found[check]

    drc = route_violations(read_report(build / DRC_REPORT))
    antennas = antenna_violations(read_report(build / "final" / "antenna.rpt"))
    return slacks, drc, antennas


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise FlowError("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    build = folder / "flow"
    run_flow(build, folder / "flow.log")
    slacks, drc, antennas = figures(build)

    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_slack_{corner}_ns = {slacks[check][corner]:.3f}")
    print(f"route_drc = {drc}")
    print(f"antenna_nets = {antennas}")
    print(f"violations = {drc + antennas}")
    for check in CHECKS:
        print(f"{check}_slack_ns = {worst(slacks[check]):.3f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")

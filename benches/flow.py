# ------------------------------------------------------------------------------
# flow.py    lna_ctrl through the stock flow, violations and slack
# ------------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT          = Path(__file__).resolve().parent.parent
SCRIPT        = ROOT / "flow" / "run.sh"
CORNERS       = ("slow", "fast")
CHECKS        = ("setup", "hold", "recovery", "removal")
DRC_REPORT    = Path("reports/ihp-sg13g2/lna_ctrl/base/5_route_drc.rpt")
ROUTE_METRICS = Path("logs/ihp-sg13g2/lna_ctrl/base/5_2_route.json")
NUMBER        = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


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
    find_timing_paths, keyed by check. None where the timer found no path."""
    slacks = {}
    for check in CHECKS:
        what = f"{check} slack"
        slack = re.findall(rf"^worst {check} slack (\S+)\s*$", text, re.M)
        no_path = re.findall(rf"^no {check} path\s*$", text, re.M)
        if len(slack) + len(no_path) != 1:
            raise FlowError(f"{what}: expected one line, found {len(slack) + len(no_path)}")
        slacks[check] = number(slack[0], what) if slack else None
    return slacks


def count(value, what):
    found = number(value, what)
    if found < 0:
        raise FlowError(f"{what}: '{value}' is negative")
    if found != int(found):
        raise FlowError(f"{what}: '{value}' is not a count")
    return int(found)


def route_violations(report, metrics):
    """Violations left by the detailed router. Its DRC report lists each one and
    is left empty by a clean route, so the count is taken only where the router's
    own metric states the same number, 0 included."""
    listed = len(re.findall(r"^violation type:", report, re.M))
    if listed == 0 and report.strip():
        raise FlowError("routing DRC report holds text but no violation entries")

    try:
        stated = json.loads(metrics).get("detailedroute__route__drc_errors")
    except (ValueError, AttributeError):
        raise FlowError("router metrics: not a JSON object") from None
    if stated is None:
        raise FlowError("router metrics: no detailedroute__route__drc_errors")
    stated = count(str(stated), "router metrics")
    if stated != listed:
        raise FlowError(f"routing DRC report lists {listed} violations, "
                        f"the router's metric states {stated}")
    return listed


def antenna_violations(text):
    """Nets that break the antenna rule, from check_antennas."""
    value = one_match(r"^\[INFO ANT-0002\] Found (\S+) net violations\.", text,
                      "antenna net violations")
    return count(value, "antenna net violations")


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

    drc = route_violations(read_report(build / DRC_REPORT), read_report(build / ROUTE_METRICS))
    antennas = antenna_violations(read_report(build / "final" / "antenna.rpt"))
    return slacks, drc, antennas


def summary(slacks, drc, antennas):
    """The bench's printed lines. A check with no path gets no slack figure, and
    its row fails on the missing figure."""
    lines = []
    for corner in CORNERS:
        for check in CHECKS:
            slack = slacks[check][corner]
            if slack is None:
                lines.append(f"no {check} path at the {corner} corner")
            else:
                lines.append(f"{check}_slack_{corner}_ns = {slack:.3f}")
    lines += [f"route_drc = {drc}", f"antenna_nets = {antennas}", f"violations = {drc + antennas}"]
    for check in CHECKS:
        if None not in slacks[check].values():
            lines.append(f"{check}_slack_ns = {worst(slacks[check]):.3f}")
    return lines


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise FlowError("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    build = folder / "flow"
    run_flow(build, folder / "flow.log")

    # A check with no path still exits 0. The flow ran to the end, and sign-off
    # takes a non-zero exit for a broken run rather than a failed row.
    for line in summary(*figures(build)):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")

# ------------------------------------------------------------------------------
# test_flow.py    report parsing of the flow bench
# ------------------------------------------------------------------------------

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

SPEC = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def clean_route(build):
    for name, target in (("flow_route_clean.rpt", flow.DRC_REPORT),
                         ("flow_route_clean.json", flow.ROUTE_METRICS)):
        (build / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / name, build / target)


# ------------------------------------------------------------------------------
# Known reports
# ------------------------------------------------------------------------------

def test_worst_slacks():
    assert flow.worst_slacks(case("flow_timing.rpt")) == {
        "setup": 9.582, "hold": 0.129, "recovery": 29.834, "removal": 0.543}


def test_route_violations():
    assert flow.route_violations(case("flow_route_drc.rpt"), case("flow_route_drc.json")) == 3


def test_clean_route_is_zero_by_the_router_metric():
    assert flow.route_violations(case("flow_route_clean.rpt"), case("flow_route_clean.json")) == 0


def test_antenna_violations():
    assert flow.antenna_violations(case("flow_antenna.rpt")) == 2


# ------------------------------------------------------------------------------
# Missing and garbled figures
# ------------------------------------------------------------------------------

def test_missing_hold_section():
    with pytest.raises(flow.FlowError, match="hold slack"):
        flow.worst_slacks(case("flow_timing_no_hold.rpt"))


def test_missing_removal_line():
    with pytest.raises(flow.FlowError, match="removal slack: expected one line, found 0"):
        flow.worst_slacks(case("flow_timing_no_removal.rpt"))


def test_missing_recovery_line():
    with pytest.raises(flow.FlowError, match="recovery slack: expected one line, found 0"):
        flow.worst_slacks(case("flow_timing_no_recovery.rpt"))


def test_slack_and_no_path_together():
    text = case("flow_timing.rpt") + "no recovery path\n"
    with pytest.raises(flow.FlowError, match="recovery slack: expected one line, found 2"):
        flow.worst_slacks(text)


def test_report_worst_slack_is_not_setup():
    with pytest.raises(flow.FlowError, match="setup slack"):
        flow.worst_slacks("worst slack max 20.340\nworst slack min 0.373\n")


def test_garbled_slack():
    with pytest.raises(flow.FlowError, match="9.0.20"):
        flow.worst_slacks(case("flow_timing_garbled.rpt"))


def test_garbled_recovery_slack():
    with pytest.raises(flow.FlowError, match="recovery slack: cannot read '29,834'"):
        flow.worst_slacks(case("flow_timing_garbled_recovery.rpt"))


def test_repeated_removal_line():
    text = case("flow_timing.rpt") + "worst removal slack 0.612\n"
    with pytest.raises(flow.FlowError, match="removal slack: expected one line, found 2"):
        flow.worst_slacks(text)


def test_infinite_slack_is_not_a_number():
    with pytest.raises(flow.FlowError, match="INF"):
        flow.worst_slacks("worst setup slack INF\nworst hold slack 0.2\n"
                          "worst recovery slack 29.834\nworst removal slack 0.543\n")


def test_route_report_without_entries():
    with pytest.raises(flow.FlowError, match="no violation entries"):
        flow.route_violations("[ERROR DRT-0000] detailed routing stopped\n",
                              case("flow_route_clean.json"))


def test_missing_antenna_line():
    with pytest.raises(flow.FlowError, match="antenna"):
        flow.antenna_violations("[INFO ANT-0001] Found 3 pin violations.\n")


def test_garbled_antenna_count():
    with pytest.raises(flow.FlowError, match="2x"):
        flow.antenna_violations("[INFO ANT-0002] Found 2x net violations.\n")


def test_negative_antenna_count():
    with pytest.raises(flow.FlowError, match="antenna net violations: '-2' is negative"):
        flow.antenna_violations(case("flow_antenna_negative.rpt"))


def test_fractional_antenna_count():
    with pytest.raises(flow.FlowError, match="'1.5' is not a count"):
        flow.antenna_violations("[INFO ANT-0002] Found 1.5 net violations.\n")


# ------------------------------------------------------------------------------
# Empty route report
# ------------------------------------------------------------------------------

def test_empty_route_report_alone_is_not_clean():
    with pytest.raises(flow.FlowError, match="router metrics: not a JSON object"):
        flow.route_violations(case("flow_route_clean.rpt"), "")


def test_empty_route_report_without_the_count():
    with pytest.raises(flow.FlowError, match="no detailedroute__route__drc_errors"):
        flow.route_violations(case("flow_route_clean.rpt"), case("flow_route_no_count.json"))


def test_empty_route_report_against_violations():
    with pytest.raises(flow.FlowError, match="lists 0 violations, the router's metric states 3"):
        flow.route_violations(case("flow_route_clean.rpt"), case("flow_route_drc.json"))


def test_listed_violations_against_a_clean_metric():
    with pytest.raises(flow.FlowError, match="lists 3 violations, the router's metric states 0"):
        flow.route_violations(case("flow_route_drc.rpt"), case("flow_route_clean.json"))


def test_negative_router_metric():
    with pytest.raises(flow.FlowError, match="'-1' is negative"):
        flow.route_violations("", '{"detailedroute__route__drc_errors": -1}')


# ------------------------------------------------------------------------------
# Reset without a timed path
# ------------------------------------------------------------------------------

def test_no_reset_path():
    assert flow.worst_slacks(case("flow_timing_bypass.rpt")) == {
        "setup": 20.325, "hold": 0.398, "recovery": None, "removal": None}


def test_no_reset_path_prints_no_reset_slack(tmp_path):
    (tmp_path / "final").mkdir()
    for corner in flow.CORNERS:
        shutil.copy(CASES / "flow_timing_bypass.rpt", tmp_path / "final" / f"timing_{corner}.rpt")
    clean_route(tmp_path)
    shutil.copy(CASES / "flow_antenna.rpt", tmp_path / "final" / "antenna.rpt")
    lines = flow.summary(*flow.figures(tmp_path))
    names = [line.split(" = ")[0] for line in lines if " = " in line]
    assert "no recovery path at the slow corner" in lines
    assert "no removal path at the fast corner" in lines
    assert not [name for name in names if name.startswith(("recovery", "removal"))]
    assert "setup_slack_ns = 20.325" in lines


def test_one_corner_without_a_recovery_path():
    slacks = {check: {"slow": 1.0, "fast": 2.0} for check in flow.CHECKS}
    slacks["recovery"]["fast"] = None
    lines = flow.summary(slacks, 0, 0)
    assert "recovery_slack_slow_ns = 1.000" in lines
    assert not [line for line in lines if line.startswith("recovery_slack_ns")]
    assert "removal_slack_ns = 1.000" in lines


# ------------------------------------------------------------------------------
# Worst corner
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("slow, fast", [(0.387, 0.129), (0.129, 0.387)])
def test_worst_of_both_orders(slow, fast):
    assert flow.worst({"slow": slow, "fast": fast}) == 0.129


def test_missing_corner():
    with pytest.raises(flow.FlowError, match="fast"):
        flow.worst({"slow": 9.02})


def test_figures_of_both_corners(tmp_path):
    (tmp_path / "final").mkdir()
    shutil.copy(CASES / "flow_timing.rpt", tmp_path / "final" / "timing_slow.rpt")
    (tmp_path / "final" / "timing_fast.rpt").write_text(
        "worst setup slack 21.112\nworst hold slack 0.124\n"
        "worst recovery slack 30.105\nworst removal slack 0.311\n")
    clean_route(tmp_path)
    shutil.copy(CASES / "flow_antenna.rpt", tmp_path / "final" / "antenna.rpt")
    slacks, route, antennas = flow.figures(tmp_path)
    assert slacks["recovery"] == {"slow": 29.834, "fast": 30.105}
    assert flow.worst(slacks["removal"]) == 0.311
    assert (route, antennas) == (0, 2)


def test_missing_route_metrics(tmp_path):
    (tmp_path / "final").mkdir()
    for corner in flow.CORNERS:
        shutil.copy(CASES / "flow_timing.rpt", tmp_path / "final" / f"timing_{corner}.rpt")
    drc = tmp_path / flow.DRC_REPORT
    drc.parent.mkdir(parents=True)
    drc.write_text("")
    with pytest.raises(flow.FlowError, match="5_2_route.json"):
        flow.figures(tmp_path)


def test_missing_corner_report(tmp_path):
    (tmp_path / "final").mkdir()
    shutil.copy(CASES / "flow_timing.rpt", tmp_path / "final" / "timing_slow.rpt")
    with pytest.raises(flow.FlowError, match="timing_fast.rpt"):
        flow.figures(tmp_path)

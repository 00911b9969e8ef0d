from pathlib import Path

import pytest

from licq import flow_figures

CASES = Path(__file__).parent / "cases"
ROUTE = CASES / "flow_route.log"
SLOW = CASES / "flow_sta_slow.log"
FAST = CASES / "flow_sta_fast.log"


def figures(capsys, *corners, route=ROUTE):
    status = flow_figures.main(["--route", str(route), *corners])
    out = capsys.readouterr().out
    return status, dict(line.split(" = ") for line in out.splitlines())


# KNOWN REPORTS
def test_known_slacks_are_read_exactly():
    assert flow_figures.read_figures(SLOW, flow_figures.SLACKS) == {"setup_slack_ns": 0.2113, "hold_slack_ns": 0.3521}
    assert flow_figures.read_figures(FAST, flow_figures.SLACKS) == {"setup_slack_ns": 1.4032, "hold_slack_ns": 0.0871}


def test_route_counts(capsys):
    status, printed = figures(capsys, f"slow={SLOW}")
    assert status == 0
    assert printed["violations"] == "3"
    assert printed["drc_violations"] == "2"
    assert printed["antenna_violations"] == "1"
    assert printed["cells"] == "187"
    assert printed["die_area_um2"] == "4900.0"


# WORST OVER CORNERS
# The slow corner holds the worst setup and the fast one the worst hold.
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_each_slack_whichever_corner_comes_first(capsys, order):
    paths = {"slow": SLOW, "fast": FAST}
    status, printed = figures(capsys, *(f"{corner}={paths[corner]}" for corner in order))
    assert status == 0
    assert printed["setup_slack_ns"] == "0.2113"
    assert printed["hold_slack_ns"] == "0.0871"
    assert printed["setup_slack_fast_ns"] == "1.4032"
    assert printed["hold_slack_slow_ns"] == "0.3521"


def test_negative_slack_stays_negative(capsys):
    status, printed = figures(capsys, f"slow={CASES / 'flow_sta_negative.log'}", f"fast={FAST}")
    assert status == 0
    assert printed["setup_slack_ns"] == "-0.4417"
    assert printed["hold_slack_ns"] == "-0.0124"


# REPORTS THAT MUST FAIL
@pytest.mark.parametrize("case", ["flow_sta_garbled.log", "flow_sta_no_hold.log", "flow_sta_twice.log",
                                  "flow_sta_infinite.log", "no_such_report.log"])
def test_bad_timing_report_fails(capsys, case):
    status, printed = figures(capsys, f"slow={SLOW}", f"fast={CASES / case}")
    assert status != 0
    assert printed == {}


@pytest.mark.parametrize("case", ["flow_route_fraction.log", "flow_sta_slow.log", "no_such_report.log"])
def test_bad_route_report_fails(capsys, case):
    status, printed = figures(capsys, f"slow={SLOW}", route=CASES / case)
    assert status != 0
    assert printed == {}


def test_a_corner_named_twice_is_refused():
    with pytest.raises(SystemExit) as refused:
        flow_figures.main(["--route", str(ROUTE), f"slow={SLOW}", f"slow={FAST}"])
    assert refused.value.code != 0

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402
from run_flow import FlowError  # noqa: E402


# route metrics

ROUTE = """{
	"detailedroute__route__net": 109,
	"detailedroute__route__drc_errors__iter:0": 36,
	"detailedroute__route__drc_errors__iter:3": 0,
	"detailedroute__route__drc_errors": 3,
	"detailedroute__antenna_diodes_count": 0,
	"detailedroute__antenna__violating__nets": 2,
	"detailedroute__antenna__violating__pins": 4,
	"detailedroute__flow__errors__count": 0
}"""


def test_route_known_answer():
    assert run_flow.route_violations(ROUTE) == 5


def test_route_clean():
    clean = ROUTE.replace('drc_errors": 3', 'drc_errors": 0').replace('nets": 2', 'nets": 0')
    assert run_flow.route_violations(clean) == 0


def test_route_last_antenna_check_counts():
    # the flow checks antennas twice and writes the key each time
    twice = ROUTE.replace('"detailedroute__flow__errors__count": 0',
                          '"detailedroute__antenna__violating__nets": 1,\n\t"detailedroute__flow__errors__count": 0')
    assert run_flow.route_violations(twice) == 4


@pytest.mark.parametrize("text", [
    "",
    ROUTE[:120],
    "[3, 2]",
    ROUTE.replace('"detailedroute__route__drc_errors": 3,', ""),
    ROUTE.replace('"detailedroute__antenna__violating__nets": 2,', ""),
    ROUTE.replace('drc_errors": 3', 'drc_errors": "3"'),
    ROUTE.replace('drc_errors": 3', 'drc_errors": -1'),
    ROUTE.replace('nets": 2', 'nets": 2.5'),
    ROUTE.replace('nets": 2', 'nets": null'),
])
def test_route_garbled(text):
    with pytest.raises(FlowError):
        run_flow.route_violations(text)


# timing report

REPORT = """== annotation
Found 2 unannotated drivers.
 clkload0/Y
 clkload1/Y
Found 0 partially unannotated drivers.
== check_setup
== slack
worst slack max 19.0390
worst slack min 0.2750
== paths
Startpoint: ready$_DFFE_NN0P_ (rising edge-triggered flip-flop clocked by clk')
            19.0390   slack (MET)
"""


def test_slack_known_answer():
    assert run_flow.worst_slacks(REPORT) == (19.039, 0.275)


def test_slack_sign_and_order():
    swapped = REPORT.replace("worst slack max 19.0390\nworst slack min 0.2750",
                             "worst slack min -0.0420\nworst slack max 0.5000")
    assert run_flow.worst_slacks(swapped) == (0.5, -0.042)


def test_slack_all_annotated():
    annotated = REPORT.replace("Found 2 unannotated drivers.\n clkload0/Y\n clkload1/Y\n",
                               "Found 0 unannotated drivers.\n")
    assert run_flow.worst_slacks(annotated) == (19.039, 0.275)


@pytest.mark.parametrize("old, new", [
    ("== slack\n", ""),
    ("== check_setup\n", ""),
    ("== annotation\n", ""),
    ("worst slack max 19.0390\n", ""),
    ("worst slack min 0.2750\n", ""),
    ("worst slack min 0.2750\n", "worst slack min 0.2750\nworst slack min 0.3000\n"),
    ("19.0390\nworst", "INF\nworst"),
    ("0.2750\n==", "inf\n=="),
    ("0.2750\n==", "nan\n=="),
    ("0.2750\n==", "0.27.50\n=="),
    ("worst slack min", "worst slack hold"),
    ("== check_setup\n", "== check_setup\nWarning: There are 9 unconstrained endpoints.\n  cal\n"),
    ("clkload1/Y", "_086_/Y"),
    ("Found 2 unannotated", "Found 3 unannotated"),
    ("Found 0 partially", "Found 1 partially"),
    ("Found 0 partially unannotated drivers.\n", ""),
    ("== paths", "== slack"),
])
def test_slack_garbled(old, new):
    assert old in REPORT
    with pytest.raises(FlowError):
        run_flow.worst_slacks(REPORT.replace(old, new, 1))


def test_slack_empty():
    with pytest.raises(FlowError):
        run_flow.worst_slacks("")


# worst over corners

def test_worst_both_orders():
    slow = {"setup_slack_ns": 19.04, "hold_slack_ns": 0.275}
    fast = {"setup_slack_ns": 19.60, "hold_slack_ns": 0.117}
    want = {"setup_slack_ns": 19.04, "hold_slack_ns": 0.117}
    assert run_flow.worst({"slow": slow, "fast": fast}) == want
    assert run_flow.worst({"fast": fast, "slow": slow}) == want


def test_worst_negative():
    values = {"slow": {"hold_slack_ns": 0.2}, "fast": {"hold_slack_ns": -0.4}}
    assert run_flow.worst(values) == {"hold_slack_ns": -0.4}


def test_worst_nothing_timed():
    with pytest.raises(FlowError):
        run_flow.worst({})


# inputs that are not there

def test_missing_report(tmp_path):
    with pytest.raises(FlowError):
        run_flow.read(tmp_path / "5_2_route.json")


def test_no_flow_home(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(FlowError):
        run_flow.main()

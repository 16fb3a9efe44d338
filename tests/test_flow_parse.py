"""Parsing of the stock flow's timing and routing reports."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_flow)

RULE = "-" * 74
BAR = "=" * 74


def section(title, body):
    return f"\n{BAR}\nfinish {title}\n{RULE}\n{body}\n"


def path(slack):
    status = "MET" if slack >= 0 else "VIOLATED"
    return (f"Startpoint: ready_sync[1]$_DFF_PN0_\nPath Type: min\nCorner: fast\n\n"
            f"{RULE}\n                                  0.45   data required time\n"
            f"{RULE}\n                                 {slack:6.2f}   slack ({status})\n\n")


def finish_report(setup, holds):
    return (section("report_tns", "tns max 0.00")
            + section("report_worst_slack", f"worst slack max {setup:.2f}")
            + section("report_checks -path_delay min", "".join(path(slack) for slack in holds))
            + section("report_checks -path_delay max", path(setup)))


def corner_report(slow_setup, slow_hold, fast_setup, fast_hold):
    return (f"slow setup {slow_setup:.4f}\nslow hold {slow_hold:.4f}\n"
            f"fast setup {fast_setup:.4f}\nfast hold {fast_hold:.4f}\n")


# finish and corner reports

def test_known_slack():
    # removal at 11.60 and hold at 0.26, as on the first run
    assert run_flow.finish_slack(finish_report(15.46, [11.60, 0.26])) == (15.46, 0.26)
    corners = run_flow.corner_slack(corner_report(15.4648, 1.3059, 17.7711, 0.2597))
    assert corners[("fast", "hold")] == 0.2597
    assert run_flow.worst_slack((15.46, 0.26), corners) == 0.2597


def test_hold_is_the_worst():
    finish = run_flow.finish_slack(finish_report(3.20, [0.15, 4.00]))
    corners = run_flow.corner_slack(corner_report(3.2012, 0.9000, 5.0000, 0.1510))
    assert run_flow.worst_slack(finish, corners) == 0.1510


def test_setup_is_the_worst():
    finish = run_flow.finish_slack(finish_report(-0.42, [0.30]))
    corners = run_flow.corner_slack(corner_report(-0.4190, 0.3000, 2.1000, 0.6000))
    assert run_flow.worst_slack(finish, corners) == -0.4190


def test_reports_that_disagree_fail():
    corners = run_flow.corner_slack(corner_report(3.2012, 0.9000, 5.0000, 0.1510))
    with pytest.raises(ValueError):
        run_flow.worst_slack((3.20, 0.90), corners)


@pytest.mark.parametrize("text", [
    "",
    finish_report(15.46, [0.26]).replace("worst slack max", "worst slack"),
    finish_report(15.46, [0.26]) + "worst slack max 1.00\n",
    finish_report(15.46, []),
    finish_report(15.46, [0.26]).replace("report_checks -path_delay min", "report_checks -unconstrained"),
])
def test_finish_report_garbled(text):
    with pytest.raises(ValueError):
        run_flow.finish_slack(text)


@pytest.mark.parametrize("text", [
    "",
    "slow setup 1.0\nslow hold 0.2\nfast setup 2.0\n",
    "slow setup 1.0\nslow hold 0.2\nfast setup 2.0\nfast hold nan\n",
    "typical setup 1.0\nslow hold 0.2\nfast setup 2.0\nfast hold 0.3\n",
])
def test_corner_report_garbled(text):
    with pytest.raises(ValueError):
        run_flow.corner_slack(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(ValueError):
        run_flow.read(tmp_path / "6_finish.rpt")


# detailed routing

ROUTE_LOG = "[INFO DRT-0199]   Number of violations = {}.\n[INFO DRT-0198] Complete detail routing.\n"
DRC_ENTRY = ("violation type: Short\n\tsrcs: net12 net13\n"
             "\tbbox = ( 20.1, 30.4 ) - ( 20.3, 30.6 ) on Layer met1\n")


def test_clean_route():
    assert run_flow.route_violations("", ROUTE_LOG.format(9) + ROUTE_LOG.format(0)) == 0


def test_route_violations_counted():
    assert run_flow.route_violations(DRC_ENTRY * 2, ROUTE_LOG.format(2)) == 2


@pytest.mark.parametrize("report, log", [
    ("", ""),
    (DRC_ENTRY, ROUTE_LOG.format(0)),
    ("", ROUTE_LOG.format(3)),
])
def test_route_reports_that_fail(report, log):
    with pytest.raises(ValueError):
        run_flow.route_violations(report, log)


def test_flow_runs_without_the_callers_make_flags():
    environment = {"PATH": "/usr/bin", "FLOW_HOME": "/flow", "MAKEFLAGS": "-j2 --jobserver-auth=3,4",
                   "MFLAGS": "-j2", "MAKELEVEL": "1", "MAKEOVERRIDES": ""}
    assert run_flow.flow_environment(environment) == {"PATH": "/usr/bin", "FLOW_HOME": "/flow"}

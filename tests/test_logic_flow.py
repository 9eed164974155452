from pathlib import Path

import pytest

from duiramp.logic_flow import FlowError, antenna_violations, drc_violations, slacks

CASE = Path(__file__).parent / "cases" / "logic_flow"


def test_slacks_keep_their_signs():
    assert slacks((CASE / "report_fast.log").read_text()) == (6.7378, -0.042)


def test_antenna_nets_and_pins_add_up():
    assert antenna_violations((CASE / "report_fast.log").read_text()) == 5


def test_the_router_last_count_is_taken():
    route = (CASE / "route.log").read_text()
    assert drc_violations(route, (CASE / "route_drc.rpt").read_text()) == 2


def test_a_count_that_disagrees_with_the_report_fails():
    route = (CASE / "route.log").read_text()
    with pytest.raises(FlowError):
        drc_violations(route, "")


def test_a_repeated_slack_line_fails():
    with pytest.raises(FlowError):
        slacks((CASE / "report_garbled.log").read_text())


def test_a_report_without_antenna_lines_fails():
    with pytest.raises(FlowError):
        antenna_violations("worst slack max 1.0\nworst slack min 0.1\n")


def test_an_unreadable_slack_fails():
    with pytest.raises(FlowError):
        slacks("worst slack max INF\nworst slack min 0.1\n")

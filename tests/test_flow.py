from pathlib import Path

import pytest

from toucan.flow import FlowError, route_violations, worst_slack

CASES = Path(__file__).parent / "cases"


def test_route_violations_reads_the_final_count():
    assert route_violations(CASES / "flow_route.json") == 3


def test_route_violations_missing_or_garbled_fails(tmp_path):
    with pytest.raises(FlowError):
        route_violations(tmp_path / "absent.json")
    with pytest.raises(FlowError):
        route_violations(CASES / "flow_route_garbled.json")
    other = tmp_path / "other.json"
    other.write_text('{"globalroute__overflow": 0}')
    with pytest.raises(FlowError):
        route_violations(other)


def test_slack_sign_and_label_kept_apart():
    text = (CASES / "flow_sta.txt").read_text()
    assert worst_slack(text, "setup") == pytest.approx(8.786)
    assert worst_slack(text, "hold") == pytest.approx(-0.042)


def test_slack_missing_repeated_or_garbled_fails():
    with pytest.raises(FlowError):
        worst_slack("hold 0.1\n", "setup")
    with pytest.raises(FlowError):
        worst_slack("setup 0.1\nsetup 0.2\n", "setup")
    with pytest.raises(FlowError):
        worst_slack("setup INF\n", "setup")
    with pytest.raises(FlowError):
        worst_slack("setup 0.1 ns\n", "setup")

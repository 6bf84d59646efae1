# ----------------------------------------------------------------------------
# test_logic_flow.py    figures from the stock flow's reports
# ----------------------------------------------------------------------------

import json

import pytest

from flow.figures import DESIGN, FlowError, flow_figures

ROUTE = {"detailedroute__route__drc_errors__iter:0": 31, "detailedroute__route__drc_errors": 2}
FINAL = {
    "finish__timing__setup__ws": 13.6,
    "finish__timing__hold__ws": -0.04,
    "finish__design__instance__count__stdcell": 205,
    "finish__design__instance__area__stdcell": 1871.8,
    "finish__design__instance__count__class:sequential_cell": 31,
}


def write_reports(work, route=ROUTE, final=FINAL):
    logs = work / "logs" / DESIGN
    logs.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(route if isinstance(route, str) else json.dumps(route))
    (logs / "6_report.json").write_text(final if isinstance(final, str) else json.dumps(final))


def test_known_reports(tmp_path):
    write_reports(tmp_path)
    figures = flow_figures(tmp_path)
    assert figures["route_violations"] == 2
    assert figures["setup_slack_ns"] == pytest.approx(13.6)
    assert figures["hold_slack_ns"] == pytest.approx(-0.04)
    assert figures["cells"] == 205
    assert figures["registers"] == 31


def test_setup_and_hold_not_exchanged(tmp_path):
    final = dict(FINAL, **{"finish__timing__setup__ws": -1.5, "finish__timing__hold__ws": 0.3})
    write_reports(tmp_path, final=final)
    figures = flow_figures(tmp_path)
    assert figures["setup_slack_ns"] == pytest.approx(-1.5)
    assert figures["hold_slack_ns"] == pytest.approx(0.3)


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        flow_figures(tmp_path)


@pytest.mark.parametrize("key", ["finish__timing__setup__ws", "finish__timing__hold__ws"])
def test_missing_slack_fails(tmp_path, key):
    final = {name: value for name, value in FINAL.items() if name != key}
    write_reports(tmp_path, final=final)
    with pytest.raises(FlowError, match=key):
        flow_figures(tmp_path)


@pytest.mark.parametrize("value", ["N/A", None, float("nan"), True])
def test_garbled_slack_fails(tmp_path, value):
    write_reports(tmp_path, final=dict(FINAL, **{"finish__timing__hold__ws": value}))
    with pytest.raises(FlowError):
        flow_figures(tmp_path)


def test_unreadable_route_report_fails(tmp_path):
    write_reports(tmp_path, route="{\"detailedroute__route__drc_errors\": ")
    with pytest.raises(FlowError, match="unreadable"):
        flow_figures(tmp_path)


def test_violations_not_a_count_fails(tmp_path):
    write_reports(tmp_path, route={"detailedroute__route__drc_errors": 1.5})
    with pytest.raises(FlowError):
        flow_figures(tmp_path)

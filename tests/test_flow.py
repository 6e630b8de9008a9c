"""Tests of the flow script's report parsing (flow/run_flow.py): known report text gives the known
figures, the worst corner is taken whichever corner it is, and a missing, garbled or disagreeing
report fails. The flow itself is not run here (the bench flow runs it)."""
import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_flow)
FlowError = run_flow.FlowError

# the detailed router's DRC report, in the form the flow's util/viewDrc.py reads
DRC_TWO = """violation type: Short
\tsrcs: net12 net34
\tbbox = ( 10.2, 20.3 ) - ( 10.5, 20.6 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net7 net8
\tbbox = ( 1.0, 2.0 ) - ( 1.1, 2.2 ) on Layer met2
"""


def corner_report(slow_setup, slow_hold, fast_setup, fast_hold):
    return (f"corner slow setup {slow_setup}\ncorner slow hold {slow_hold}\n"
            f"corner fast setup {fast_setup}\ncorner fast hold {fast_hold}\n")


def write_run(tmp_path, slacks, setup_ws, hold_ws, drc_text="", drc_json=0):
    """A report folder and a log folder as the flow leaves them."""
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    (reports / "6_corner_slack.rpt").write_text(slacks)
    (reports / "5_route_drc.rpt").write_text(drc_text)
    (logs / "6_report.json").write_text(json.dumps(
        {"finish__timing__setup__ws": setup_ws, "finish__timing__hold__ws": hold_ws}))
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": drc_json}))
    return reports, logs


def test_known_run(tmp_path):
    # the text of the run in build/flow (slow binds setup, fast binds hold)
    reports, logs = write_run(tmp_path, corner_report(4.1292, 0.7753, 6.7998, 0.0912),
                              4.1292, 0.0912241)
    assert run_flow.figures(reports, logs) == {
        "setup_slack_ns": 4.1292, "hold_slack_ns": 0.0912, "route_violations": 0}


@pytest.mark.parametrize("slow, fast, worst", [
    ((1.5, 0.30), (2.5, 0.20), (1.5, 0.20)),    # setup at slow, hold at fast
    ((2.5, 0.20), (1.5, 0.30), (1.5, 0.20)),    # the same numbers with the corners swapped
    ((-0.4, 0.1), (0.3, -0.2), (-0.4, -0.2)),   # negative slacks keep their signs
    ((0.3, -0.2), (-0.4, 0.1), (-0.4, -0.2)),
])
def test_worst_corner_taken(slow, fast, worst):
    slacks = run_flow.parse_corner_slack(corner_report(*slow, *fast))
    assert run_flow.worst_slack(slacks, "setup") == worst[0]
    assert run_flow.worst_slack(slacks, "hold") == worst[1]


def test_negative_slack_read_with_its_sign(tmp_path):
    reports, logs = write_run(tmp_path, corner_report(-0.25, 0.4, 1.0, 0.5), -0.25, 0.4)
    assert run_flow.figures(reports, logs)["setup_slack_ns"] == -0.25


def test_wrong_corner_disagrees_with_flow(tmp_path):
    # the corner report must agree with the final report's own worst slack
    reports, logs = write_run(tmp_path, corner_report(4.1, 0.8, 6.8, 0.09), 4.1, 0.8)
    with pytest.raises(FlowError, match="hold"):
        run_flow.figures(reports, logs)


def test_sign_slip_disagrees_with_flow(tmp_path):
    reports, logs = write_run(tmp_path, corner_report(0.5, 0.8, 6.8, 0.09), -0.5, 0.09)
    with pytest.raises(FlowError, match="setup"):
        run_flow.figures(reports, logs)


def test_route_violations_counted(tmp_path):
    reports, logs = write_run(tmp_path, corner_report(4.1, 0.8, 6.8, 0.09), 4.1, 0.09,
                              DRC_TWO, 2)
    assert run_flow.figures(reports, logs)["route_violations"] == 2


def test_route_count_disagrees_with_metrics(tmp_path):
    reports, logs = write_run(tmp_path, corner_report(4.1, 0.8, 6.8, 0.09), 4.1, 0.09,
                              DRC_TWO, 0)
    with pytest.raises(FlowError, match="route DRC"):
        run_flow.figures(reports, logs)


@pytest.mark.parametrize("name", ["6_corner_slack.rpt", "5_route_drc.rpt"])
def test_missing_report_fails(tmp_path, name):
    reports, logs = write_run(tmp_path, corner_report(4.1, 0.8, 6.8, 0.09), 4.1, 0.09)
    (reports / name).unlink()
    with pytest.raises(FlowError, match="missing"):
        run_flow.figures(reports, logs)


@pytest.mark.parametrize("name", ["6_report.json", "5_2_route.json"])
def test_missing_metrics_fail(tmp_path, name):
    reports, logs = write_run(tmp_path, corner_report(4.1, 0.8, 6.8, 0.09), 4.1, 0.09)
    (logs / name).unlink()
    with pytest.raises(FlowError, match="missing"):
        run_flow.figures(reports, logs)


@pytest.mark.parametrize("text", [
    "",                                                        # empty
    "corner slow setup 4.1\ncorner slow hold 0.8\n",           # fast corner missing
    corner_report(4.1, 0.8, 6.8, 0.09).replace("6.8", "nan"),  # not a number
    corner_report(4.1, 0.8, 6.8, 0.09).replace("6.8", "6.8 ns"),
    corner_report(4.1, 0.8, 6.8, 0.09) + "corner slow setup 3.0\n",  # twice
    corner_report(4.1, 0.8, 6.8, 0.09) + "corner typ setup 3.0\n",   # unknown corner
    "worst slack max 4.13\n",                                  # another report's text
])
def test_garbled_corner_report_fails(text):
    with pytest.raises(FlowError):
        run_flow.parse_corner_slack(text)


@pytest.mark.parametrize("text, key", [
    ("{not json", "finish__timing__setup__ws"),
    ("[]", "finish__timing__setup__ws"),
    ('{"finish__timing__setup__ws": "4.1"}', "finish__timing__setup__ws"),
    ('{"finish__timing__setup__ws": null}', "finish__timing__setup__ws"),
    ('{"finish__timing__setup__ws": 4.1}', "finish__timing__hold__ws"),
])
def test_garbled_metrics_fail(text, key):
    with pytest.raises(FlowError):
        run_flow.metric(run_flow.parse_metrics(text, "test"), key, "test")


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError):
        run_flow.parse_drc_report("DRC checker crashed\n")


def test_flow_that_cannot_run_fails(monkeypatch, capsys):
    # no flow to run: a non-zero exit and no figure on stdout
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert run_flow.main() == 1
    assert "=" not in capsys.readouterr().out

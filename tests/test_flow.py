"""Known answers for the flow bench's readers"""
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
from flow import FlowError, drc_count, metric, parse_sta  # noqa: E402

STA = """sta slow setup_slack_ns -0.2500
sta slow hold_slack_ns 0.4100
sta slow begin max_slew
max slew

Pin                                    Limit    Slew   Slack
------------------------------------------------------------
_101_/A                                 1.50    1.62   -0.12 (VIOLATED)
_102_/A                                 1.50    1.55   -0.05 (VIOLATED)

sta slow end max_slew
sta slow begin max_capacitance
sta slow end max_capacitance
sta slow begin max_fanout
place3/X                               16     17     -1 (VIOLATED)
sta slow end max_fanout
sta slow done
"""


def test_sta_reader_takes_slacks_and_counts_violators():
    print("timing: slacks of one corner and two slew and one fanout violators")
    found = parse_sta(STA, "slow")
    assert found["setup_slack_ns"] == pytest.approx(-0.25)
    assert found["hold_slack_ns"] == pytest.approx(0.41)
    assert (found["max_slew"], found["max_capacitance"], found["max_fanout"]) == (2, 0, 1)


def test_sta_reader_keeps_corners_apart():
    print("timing: the slow corner's lines are not the fast corner's")
    with pytest.raises(FlowError):
        parse_sta(STA, "fast")
    both = STA + STA.replace("sta slow", "sta fast").replace("-0.2500", "1.0000")
    assert parse_sta(both, "fast")["setup_slack_ns"] == pytest.approx(1.0)
    assert parse_sta(both, "slow")["setup_slack_ns"] == pytest.approx(-0.25)


def test_sta_reader_fails_on_missing_or_garbled_lines():
    print("timing: a missing report section, a garbled slack and an unfinished run must fail")
    with pytest.raises(FlowError):
        parse_sta(STA.replace("sta slow begin max_fanout\n", ""), "slow")
    with pytest.raises(FlowError):
        parse_sta(STA.replace("-0.2500", "nan?"), "slow")
    with pytest.raises(FlowError):
        parse_sta(STA.replace("-0.2500", "nan"), "slow")
    with pytest.raises(FlowError):
        parse_sta(STA.replace("sta slow done\n", ""), "slow")


def test_drc_count_and_metrics(tmp_path):
    print("flow: a DRC count file and a metrics entry, and garbage in each")
    count = tmp_path / "6_drc_count.rpt"
    count.write_text("3\n")
    assert drc_count(count) == 3
    count.write_text("")
    with pytest.raises(FlowError):
        drc_count(count)
    with pytest.raises(FlowError):
        drc_count(tmp_path / "absent.rpt")
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 7, "text": "x"}))
    assert metric(metrics, "detailedroute__route__drc_errors") == 7
    with pytest.raises(FlowError):
        metric(metrics, "detailedroute__antenna__violating__nets")
    with pytest.raises(FlowError):
        metric(metrics, "text")

import os

import pytest

from kemix import flow
from kemix.waves import MeasurementError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def metrics(name):
    return flow.read_metrics(os.path.join(CASES, name))


def test_worst_slack_in_both_orders():
    slacks = flow.corner_slacks(case("flow_corners.rpt"))
    assert flow.worst_slack(slacks, "slow") == pytest.approx(0.41)    # hold below setup
    assert flow.worst_slack(slacks, "fast") == pytest.approx(0.27)    # setup below hold


def test_missing_corner_line_fails():
    with pytest.raises(MeasurementError, match="no hold slack at fast"):
        flow.corner_slacks(case("flow_corners_missing.rpt"))


def test_garbled_slack_fails():
    with pytest.raises(MeasurementError, match="slow hold"):
        flow.corner_slacks(case("flow_corners_garbled.rpt"))


def test_untimed_corner_fails():
    with pytest.raises(MeasurementError, match="no timed path"):
        flow.corner_slacks(case("flow_corners_untimed.rpt"))


def test_repeated_slack_fails():
    text = case("flow_corners.rpt") + "fast hold_slack_ns 2.0\n"
    with pytest.raises(MeasurementError, match="given twice"):
        flow.corner_slacks(text)


def test_violation_counts():
    route = flow.counts(metrics("flow_route.json"), flow.ROUTE_KEYS, "route")
    finish = flow.counts(metrics("flow_finish.json"), flow.FINISH_KEYS, "finish")
    assert sum(route.values()) == 5
    assert sum(finish.values()) == 10


def test_missing_count_fails():
    with pytest.raises(MeasurementError, match="hold_violation_count"):
        flow.counts(metrics("flow_finish_missing.json"), flow.FINISH_KEYS, "finish")


def test_garbled_count_fails():
    with pytest.raises(MeasurementError, match="not a count"):
        flow.counts(metrics("flow_finish_garbled.json"), flow.FINISH_KEYS, "finish")


def test_missing_report_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing flow report"):
        flow.read_metrics(str(tmp_path / "6_report.json"))


def test_derates_in_the_final_sdc():
    flow.check_derates(case("flow_final.sdc"))
    with pytest.raises(MeasurementError, match="no late derate"):
        flow.check_derates(case("flow_final_no_late.sdc"))
    with pytest.raises(MeasurementError, match="early derate"):
        flow.check_derates(case("flow_final.sdc").replace("-early 0.9500", "-early 0.9000"))

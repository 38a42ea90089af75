import json
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import logic  # noqa: E402
from meas.logic import LogicError  # noqa: E402

SLOW_FIRST = """\
slow setup 1169.7896
slow hold 0.4120
fast setup 1180.2500
fast hold 0.1566
"""

FAST_FIRST = """\
fast setup 1180.2500
fast hold 0.1566
slow setup 1169.7896
slow hold 0.4120
"""

METRICS = {
    "5_2_route.json": {
        "detailedroute__route__drc_errors__iter:0": 14,
        "detailedroute__route__drc_errors": 3,
        "detailedroute__antenna__violating__nets": 1,
        "detailedroute__antenna__violating__pins": 1,
    },
    "5_3_fillcell.json": {"design__violations": 0},
    "6_report.json": {
        "finish__timing__drv__max_slew": 2,
        "finish__timing__drv__max_cap": 0,
        "finish__timing__drv__max_fanout": 0,
        "finish__timing__drv__max_slew_limit": 0.646429,
    },
}

BENCH_LOG = """\
cycle 12: filter 1, model -1
compared = 4096
mismatches = 7
dcf_tb done
rtl/dcf_tb.sv:88: $finish called at 16038085938 (1ps)
"""

RESET_LOG = """\
checked = 72
unknown_outputs = 5
dcf_reset_tb done
"""


def write_metrics(folder, metrics):
    for name, table in metrics.items():
        with open(os.path.join(folder, name), "w") as handle:
            json.dump(table, handle)


# SLACK
@pytest.mark.parametrize("text", [SLOW_FIRST, FAST_FIRST])
def test_worst_slack_of_two_corners_in_either_order(text):
    slacks = logic.corner_slacks(text)
    assert logic.worst_slack(slacks, "setup") == pytest.approx(1169.7896)
    assert logic.worst_slack(slacks, "hold") == pytest.approx(0.1566)


def test_negative_slack_is_the_worst():
    slacks = logic.corner_slacks(SLOW_FIRST.replace("slow hold 0.4120", "slow hold -0.0300"))
    assert logic.worst_slack(slacks, "hold") == pytest.approx(-0.03)


def test_missing_corner_raises():
    slacks = logic.corner_slacks("slow setup 1169.7896\nslow hold 0.4120\n")
    with pytest.raises(LogicError, match="fast"):
        logic.worst_slack(slacks, "hold")


def test_empty_report_raises():
    with pytest.raises(LogicError):
        logic.worst_slack(logic.corner_slacks(""), "setup")


@pytest.mark.parametrize("line", ["slow setup 11x9.7", "slow setup", "slow recovery 1.0", "slow setup 1e+30",
                                  "slow hold nan", "worst slack max 1169.79"])
def test_garbled_slack_line_raises(line):
    with pytest.raises(LogicError):
        logic.corner_slacks(FAST_FIRST + line + "\n")


def test_repeated_slack_raises():
    with pytest.raises(LogicError, match="twice"):
        logic.corner_slacks(SLOW_FIRST + "fast hold 0.2000\n")


def test_missing_report_raises(tmp_path):
    with pytest.raises(LogicError, match="cannot read"):
        logic.read_text(str(tmp_path / "6_finish_corners.rpt"))


# VIOLATIONS
def test_violations_sum_route_antenna_placement_and_drv(tmp_path):
    write_metrics(tmp_path, METRICS)
    assert logic.violations(logic.read_metrics(str(tmp_path))) == 6


def test_missing_metric_raises(tmp_path):
    metrics = json.loads(json.dumps(METRICS))
    del metrics["5_2_route.json"]["detailedroute__route__drc_errors"]
    write_metrics(tmp_path, metrics)
    with pytest.raises(LogicError, match="drc_errors"):
        logic.violations(logic.read_metrics(str(tmp_path)))


def test_metric_that_is_no_count_raises():
    metrics = json.loads(json.dumps(METRICS))
    metrics["6_report.json"]["finish__timing__drv__max_cap"] = "N/A"
    with pytest.raises(LogicError, match="max_cap"):
        logic.violations(metrics)


def test_missing_metrics_file_raises(tmp_path):
    metrics = dict(METRICS)
    del metrics["5_3_fillcell.json"]
    write_metrics(tmp_path, metrics)
    with pytest.raises(LogicError, match="5_3_fillcell"):
        logic.read_metrics(str(tmp_path))


def test_garbled_metrics_file_raises(tmp_path):
    write_metrics(tmp_path, METRICS)
    with open(tmp_path / "6_report.json", "w") as handle:
        handle.write('{"finish__timing__drv__max_slew": 2,')
    with pytest.raises(LogicError, match="not JSON"):
        logic.read_metrics(str(tmp_path))


# BENCH LOGS
def test_failures_of_bench_log():
    assert logic.bench_failures(BENCH_LOG) == 7


def test_short_comparison_counts_as_failure():
    assert logic.bench_failures(BENCH_LOG.replace("compared = 4096", "compared = 4095")) == 8


def test_bench_log_without_end_line_raises():
    with pytest.raises(LogicError, match="end"):
        logic.bench_failures(BENCH_LOG.replace("dcf_tb done\n", ""))


def test_bench_log_without_count_raises():
    with pytest.raises(LogicError, match="mismatches"):
        logic.bench_failures(BENCH_LOG.replace("mismatches = 7\n", ""))


def test_unknown_outputs_of_reset_log():
    assert logic.unknown_outputs(RESET_LOG) == 5


def test_reset_log_without_end_line_raises():
    with pytest.raises(LogicError):
        logic.unknown_outputs(RESET_LOG.replace("dcf_reset_tb done\n", ""))


def test_reset_log_with_few_clocks_raises():
    with pytest.raises(LogicError, match="fewer"):
        logic.unknown_outputs(RESET_LOG.replace("checked = 72", "checked = 10"))

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import flow_bench  # noqa: E402

STA_OUTPUT = """\
OpenROAD 26Q2
slack slow max
Group                                    Slack
----------------------------------------------
asynchronous                           76.7046
clk                                    28.4667

slack slow min
Group                                    Slack
----------------------------------------------
asynchronous                            0.5372
clk                                     0.6902

slack fast max
Group                                    Slack
----------------------------------------------
asynchronous                           76.8497
clk                                    29.9913

slack fast min
Group                                    Slack
----------------------------------------------
asynchronous                            0.2462
clk                                    -0.2104

power typical
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           8.519205e-06 8.039648e-08 9.349650e-08 8.693098e-06  49.1%
Clock                5.018329e-06 3.265961e-06 7.051956e-11 8.284361e-06  46.8%
------------------------------------------------------------------------
Total                1.381630e-05 3.802386e-06 9.401703e-08 1.771270e-05 100.0%
                            78.0%        21.5%         0.5%
"""

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 37.
[INFO DRT-0199]   Number of violations = 2.
"""

DRC_REPORT = """\
violation type: Short
    srcs: net12 net13
    bbox = ( 10.1, 2.3 ) - ( 10.4, 2.5 ) on Layer met1
violation type: EOL
    srcs: net40
    bbox = ( 20.1, 2.3 ) - ( 20.4, 2.5 ) on Layer met2
"""


def slack_part(text=STA_OUTPUT):
    return text.partition("power typical\n")[0]


def test_slacks_take_the_worst_group():
    slacks = flow_bench.parse_slacks(slack_part())
    assert slacks[("slow", "max")] == 28.4667
    assert slacks[("slow", "min")] == 0.5372
    assert slacks[("fast", "max")] == 29.9913
    assert slacks[("fast", "min")] == -0.2104


def test_missing_corner_fails():
    text = slack_part().split("slack fast min")[0]
    with pytest.raises(flow_bench.FlowError, match="no min slack report for the fast corner"):
        flow_bench.parse_slacks(text)


def test_unread_slack_line_fails():
    text = slack_part().replace("clk                                    29.9913", "clk  INF")
    with pytest.raises(flow_bench.FlowError, match="unread line"):
        flow_bench.parse_slacks(text)


def test_empty_slack_table_fails():
    text = slack_part().replace(
        "asynchronous                           76.7046\nclk                                    28.4667\n", "")
    with pytest.raises(flow_bench.FlowError, match="slow max slack report has no table"):
        flow_bench.parse_slacks(text)


def test_power_total():
    assert flow_bench.parse_power(STA_OUTPUT) == pytest.approx(17.7127e-6)


@pytest.mark.parametrize("broken", [
    STA_OUTPUT.replace("power typical\n", ""),
    STA_OUTPUT.replace("Total                1.381630e-05", "Sum 1.381630e-05"),
    STA_OUTPUT.replace("1.771270e-05 100.0%", "nan 100.0%"),
    STA_OUTPUT.replace("1.771270e-05 100.0%", "0.000000e+00 100.0%"),
])
def test_broken_power_report_fails(broken):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.parse_power(broken)


def test_route_violations_from_last_iteration():
    assert flow_bench.route_violations(ROUTE_LOG, DRC_REPORT) == 2


def test_clean_route_has_an_empty_report():
    log = ROUTE_LOG.replace("= 2.", "= 0.")
    assert flow_bench.route_violations(log, "") == 0


def test_route_count_missing_fails():
    with pytest.raises(flow_bench.FlowError, match="no violation count"):
        flow_bench.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_route_log_and_report_disagree_fails():
    with pytest.raises(flow_bench.FlowError, match="lists 2"):
        flow_bench.route_violations(ROUTE_LOG.replace("= 2.", "= 0."), DRC_REPORT)


def test_missing_file_fails(tmp_path):
    with pytest.raises(flow_bench.FlowError, match="cannot read"):
        flow_bench.read_text(tmp_path / "5_2_route.log")


def test_stale_results_fail(tmp_path):
    final = tmp_path / "6_final.odb"
    final.write_text("db")
    source = tmp_path / "sar_ctrl.sv"
    source.write_text("module")
    os.utime(final, (1000, 1000))
    os.utime(source, (2000, 2000))
    with pytest.raises(flow_bench.FlowError, match="older than"):
        flow_bench.check_fresh(tmp_path, [source])
    os.utime(final, (3000, 3000))
    flow_bench.check_fresh(tmp_path, [source])


def test_missing_results_fail(tmp_path):
    with pytest.raises(flow_bench.FlowError, match="missing"):
        flow_bench.check_fresh(tmp_path, [])


def test_liberty_from_config(tmp_path, monkeypatch):
    liberty = tmp_path / "slow.lib"
    liberty.write_text("library")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    config = "export CORNERS = slow fast\nexport SLOW_LIB_FILES = $(PDK_ROOT)/slow.lib\n"
    assert flow_bench.expand(flow_bench.make_variable(config, "SLOW_LIB_FILES")) == str(liberty)
    with pytest.raises(flow_bench.FlowError, match="FAST_LIB_FILES"):
        flow_bench.make_variable(config, "FAST_LIB_FILES")
    with pytest.raises(flow_bench.FlowError, match="not found"):
        flow_bench.expand("$(PDK_ROOT)/fast.lib")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(flow_bench.FlowError, match="PDK_ROOT is not set"):
        flow_bench.expand("$(PDK_ROOT)/slow.lib")

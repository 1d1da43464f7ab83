import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from flow import (FlowError, logic_cells, make_variables, route_violations, run_step,  # noqa: E402
                  total_power_w, unrouted_nets, worst_slack)

CASES = Path(__file__).parent / "cases"
MEASURE = (CASES / "flow_measure.log").read_text()
ROUTE = (CASES / "flow_route.log").read_text()


def test_known_report():
    assert worst_slack(MEASURE, "max") == pytest.approx(24.5)
    assert worst_slack(MEASURE, "min") == pytest.approx(0.1875)
    assert total_power_w(MEASURE) == pytest.approx(8.0e-5)
    assert logic_cells(MEASURE) == (104, pytest.approx(1250.5))
    assert unrouted_nets(MEASURE) == 2


def test_negative_slack_keeps_its_sign():
    report = MEASURE.replace("worst slack min 0.1875", "worst slack min -0.0420")
    assert worst_slack(report, "min") == pytest.approx(-0.042)
    assert worst_slack(report, "max") == pytest.approx(24.5)


def setup_slack(report):
    return worst_slack(report, "max")


def hold_slack(report):
    return worst_slack(report, "min")


@pytest.mark.parametrize("parse, line", [(setup_slack, "worst slack max 24.5000"),
                                         (hold_slack, "worst slack min 0.1875"),
                                         (total_power_w, "Total                5.6000e-05"),
                                         (logic_cells, "logic cells 104"),
                                         (unrouted_nets, "unrouted nets 2")])
def test_missing_line_fails(parse, line):
    report = "\n".join(text for text in MEASURE.splitlines() if not text.startswith(line))
    with pytest.raises(FlowError):
        parse(report)


@pytest.mark.parametrize("parse, old, new", [(setup_slack, "max 24.5000", "max 24.5.00"),
                                             (setup_slack, "max 24.5000", "max INF"),
                                             (hold_slack, "min 0.1875", "min nan"),
                                             (total_power_w, "8.0000e-05 100.0%", "8.00x0e-05 100.0%"),
                                             (unrouted_nets, "unrouted nets 2", "unrouted nets -1"),
                                             (logic_cells, "logic cells 104", "logic cells 1O4")])
def test_garbled_number_fails(parse, old, new):
    assert old in MEASURE
    with pytest.raises(FlowError):
        parse(MEASURE.replace(old, new))


def test_repeated_slack_line_fails():
    with pytest.raises(FlowError):
        worst_slack(MEASURE + "worst slack max 30.0000\n", "max")


def test_route_violations_of_last_iteration():
    assert route_violations(ROUTE) == 4


def test_route_violations_with_clean_last_iteration():
    log = ROUTE.replace("Number of violations = 4.", "Number of violations = 0.")
    assert route_violations(log) == 0


def test_unfinished_route_fails():
    with pytest.raises(FlowError):
        route_violations(ROUTE.replace("[INFO DRT-0198] Complete detail routing.\n", ""))


def test_route_without_count_fails():
    log = "\n".join(line for line in ROUTE.splitlines() if "DRT-0199" not in line)
    with pytest.raises(FlowError):
        route_violations(log)


def test_garbled_route_count_fails():
    with pytest.raises(FlowError):
        route_violations(ROUTE.replace("= 4.", "= four."))


def test_make_variables():
    output = "SLOW_LIB_FILES: /lib/slow.lib\nRESULTS_DIR: /run/results \n"
    values = make_variables(output, ["SLOW_LIB_FILES", "RESULTS_DIR"])
    assert values == {"SLOW_LIB_FILES": ["/lib/slow.lib"], "RESULTS_DIR": ["/run/results"]}


def test_empty_make_variable_fails():
    with pytest.raises(FlowError):
        make_variables("SLOW_LIB_FILES: \nRESULTS_DIR: /run\n", ["SLOW_LIB_FILES", "RESULTS_DIR"])


def test_step_output_goes_to_its_log(tmp_path):
    log = tmp_path / "step.log"
    assert run_step(["sh", "-c", "echo routed"], log, 10) == "routed\n"
    assert log.read_text() == "routed\n"


def test_failed_step_fails(tmp_path):
    with pytest.raises(FlowError):
        run_step(["sh", "-c", "exit 3"], tmp_path / "step.log", 10)


def test_step_time_out_fails(tmp_path):
    with pytest.raises(FlowError, match="timed out"):
        run_step(["sleep", "30"], tmp_path / "step.log", 0.5)

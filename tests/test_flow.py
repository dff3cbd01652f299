import json
import os
import subprocess
import sys

import pytest

import flow

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


# route violations

def test_drc_report_counts_each_violation():
    assert flow.count_drc_report(case("flow_route_drc.rpt")) == 2


def test_report_and_metrics_agree():
    assert flow.route_violations(case("flow_route_drc.rpt"), case("flow_route.json")) == 2


def test_empty_report_is_zero_only_with_metrics(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    assert flow.route_violations(report, metrics) == 0

    # an empty report beside a count of two is a broken run, never a clean one
    with pytest.raises(flow.FlowError, match="lists 0 violations"):
        flow.route_violations(report, case("flow_route.json"))


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no detailed-route DRC report"):
        flow.route_violations(tmp_path / "5_route_drc.rpt", case("flow_route.json"))


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError, match="unreadable line 5"):
        flow.count_drc_report(case("flow_route_drc_garbled.rpt"))


def test_cut_drc_report_fails(tmp_path):
    lines = open(case("flow_route_drc.rpt")).read().splitlines()
    report = tmp_path / "cut.rpt"
    report.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(flow.FlowError, match="whole violations"):
        flow.count_drc_report(report)


def test_missing_or_garbled_metrics_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="no metrics file"):
        flow.read_metric(tmp_path / "none.json", "detailedroute__route__drc_errors")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.read_metric(garbled, "detailedroute__route__drc_errors")
    wrong = tmp_path / "wrong.json"
    wrong.write_text(json.dumps({"detailedroute__route__drc_errors": "ERR"}))
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.read_metric(wrong, "detailedroute__route__drc_errors")
    with pytest.raises(flow.FlowError, match="has no"):
        flow.read_metric(case("flow_route.json"), "finish__design__instance__count")


# slack

SLACK = ("setup_slack_ns", "hold_slack_ns")


def corner_slack(name):
    text = open(case(name)).read()
    flow.check_setup_clean(text)
    return flow.read_tagged(text, SLACK)


def test_known_slack_per_corner():
    slow = corner_slack("flow_sta_slow.log")
    fast = corner_slack("flow_sta_fast.log")
    assert slow == {"setup_slack_ns": pytest.approx(797.5826), "hold_slack_ns": pytest.approx(0.5259)}
    assert fast == {"setup_slack_ns": pytest.approx(799.1709), "hold_slack_ns": pytest.approx(0.1388)}


def test_worst_corner_in_both_orders():
    slow = corner_slack("flow_sta_slow.log")
    fast = corner_slack("flow_sta_fast.log")
    for by_corner in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert flow.worst(by_corner, "setup_slack_ns") == (pytest.approx(797.5826), "slow")
        assert flow.worst(by_corner, "hold_slack_ns") == (pytest.approx(0.1388), "fast")


def test_negative_slack_is_the_worst():
    by_corner = {"slow": {"hold_slack_ns": 0.2}, "fast": {"hold_slack_ns": -0.05}}
    assert flow.worst(by_corner, "hold_slack_ns") == (-0.05, "fast")
    assert flow.worst(dict(reversed(by_corner.items())), "hold_slack_ns") == (-0.05, "fast")


def test_no_corner_fails():
    with pytest.raises(flow.FlowError, match="no corner"):
        flow.worst({}, "setup_slack_ns")


def test_unclocked_register_fails():
    with pytest.raises(flow.FlowError, match="unclocked"):
        flow.check_setup_clean(open(case("flow_sta_unclocked.log")).read())


def test_missing_check_setup_fails():
    with pytest.raises(flow.FlowError, match="no check_setup section"):
        flow.check_setup_clean("jalir setup_slack_ns 1.0\njalir hold_slack_ns 1.0\n")


def test_missing_garbled_or_repeated_slack_fails():
    with pytest.raises(flow.FlowError, match="no hold_slack_ns"):
        flow.read_tagged("jalir setup_slack_ns 1.0\n", SLACK)
    with pytest.raises(flow.FlowError, match="unreadable value"):
        flow.read_tagged("jalir setup_slack_ns 1.O\njalir hold_slack_ns 1.0\n", SLACK)
    with pytest.raises(flow.FlowError, match="printed twice"):
        flow.read_tagged("jalir setup_slack_ns 1.0\njalir setup_slack_ns 2.0\njalir hold_slack_ns 1.0\n", SLACK)
    with pytest.raises(flow.FlowError, match="is nan"):
        flow.read_tagged("jalir setup_slack_ns nan\njalir hold_slack_ns 1.0\n", SLACK)


# power

def test_known_total_and_leakage():
    total, leakage = flow.total_power(case("flow_power.json"))
    assert total == pytest.approx(2.4e-6)
    assert leakage == pytest.approx(1.3e-6)


def test_power_without_total_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no total power"):
        flow.total_power(case("flow_power_no_total.json"))
    with pytest.raises(flow.FlowError, match="no power report"):
        flow.total_power(tmp_path / "power.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(open(case("flow_power.json")).read()[:-40])
    with pytest.raises(flow.FlowError, match="no total power"):
        flow.total_power(garbled)


def test_swapped_leakage_fails(tmp_path):
    report = json.load(open(case("flow_power.json")))
    report["Total"]["total"], report["Total"]["leakage"] = report["Total"]["leakage"], report["Total"]["total"]
    swapped = tmp_path / "swapped.json"
    swapped.write_text(json.dumps(report))
    with pytest.raises(flow.FlowError, match="exceeds the total"):
        flow.total_power(swapped)


def test_nominal_voltage(tmp_path):
    liberty = tmp_path / "cells.lib"
    liberty.write_text('library ("cells") {\n    nom_temperature : 100.0;\n    nom_voltage : 1.95;\n}\n')
    assert flow.nominal_voltage(liberty) == pytest.approx(1.95)
    liberty.write_text('library ("cells") {\n    nom_temperature : 100.0;\n}\n')
    with pytest.raises(flow.FlowError, match="no nom_voltage"):
        flow.nominal_voltage(liberty)


def test_power_window_vcd():
    flow.check_vcd(case("flow_window.vcd"))
    with pytest.raises(flow.FlowError, match="unknown value"):
        flow.check_vcd(case("flow_window_unknown.vcd"))


def test_empty_or_missing_vcd_fails(tmp_path):
    empty = tmp_path / "empty.vcd"
    empty.write_text("$timescale 1ps $end\n$enddefinitions $end\n")
    with pytest.raises(flow.FlowError, match="no value changes"):
        flow.check_vcd(empty)
    with pytest.raises(flow.FlowError, match="no VCD"):
        flow.check_vcd(tmp_path / "none.vcd")


# sequencer parameters and the power-down window

def flow_config(tmp_path, line):
    config = tmp_path / "config.mk"
    config.write_text("export DESIGN_NAME = jalir_sequencer\n" + line + "\nexport CORE_UTILIZATION = 30\n")
    return config


def test_parameters_of_the_project_config():
    config = os.path.join(os.path.dirname(__file__), "..", "flow", "config.mk")
    assert flow.top_parameters(config) == {"N_COLUMNS": 8, "SLOT_CYCLES": 10}


def test_parameters_override_the_defaults(tmp_path):
    config = flow_config(tmp_path, "export VERILOG_TOP_PARAMS = SLOT_CYCLES 2 N_COLUMNS 3")
    assert flow.top_parameters(config) == {"N_COLUMNS": 3, "SLOT_CYCLES": 2}


def test_window_known_answers():
    # the default frame's PD rises at 430, so cycles 431 to 999
    assert flow.powerdown_window({"N_COLUMNS": 1, "SLOT_CYCLES": 10}) == 569
    assert flow.powerdown_window({"N_COLUMNS": 8, "SLOT_CYCLES": 10}) == 499
    assert flow.powerdown_window({"N_COLUMNS": 8, "SLOT_CYCLES": 2}) == 563
    assert flow.powerdown_window({"N_COLUMNS": 2, "SLOT_CYCLES": 8}) == 563


def test_window_that_leaves_no_power_down_fails():
    assert flow.powerdown_window({"N_COLUMNS": 57, "SLOT_CYCLES": 10}) == 9
    with pytest.raises(flow.FlowError, match="no power-down window"):
        flow.powerdown_window({"N_COLUMNS": 58, "SLOT_CYCLES": 10})


@pytest.mark.parametrize("line, words", [
    ("", "0 times"),
    ("export VERILOG_TOP_PARAMS = N_COLUMNS 8\nexport VERILOG_TOP_PARAMS = N_COLUMNS 4", "2 times"),
    ("export VERILOG_TOP_PARAMS = N_COLUMNS", "pairs"),
    ("export VERILOG_TOP_PARAMS =", "pairs"),
    ("export VERILOG_TOP_PARAMS = N_COLUMN 8", "no parameter N_COLUMN"),
    ("export VERILOG_TOP_PARAMS = N_COLUMNS eight", "not a whole number"),
    ("export VERILOG_TOP_PARAMS = N_COLUMNS 0", "not a whole number"),
])
def test_garbled_parameters_fail(tmp_path, line, words):
    with pytest.raises(flow.FlowError, match=words):
        flow.top_parameters(flow_config(tmp_path, line))


def test_missing_config_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no flow config"):
        flow.top_parameters(tmp_path / "config.mk")


# the script itself

def test_script_without_flow_prints_no_figure(tmp_path):
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "noflow"), PDK_ROOT=str(tmp_path / "nokit"))
    script = os.path.join(os.path.dirname(__file__), "..", "tools", "flow.py")
    result = subprocess.run([sys.executable, script, str(tmp_path / "out")],
                            capture_output=True, text=True, env=env, timeout=60)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "no Liberty" in result.stderr

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_reports", ROOT / "flow" / "reports.py")
reports = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reports)


def case(name):
    return (CASES / name).read_text()


def reversed_tables(text):
    """The same report with the rows of every endpoint table in the opposite order."""
    result = []
    table = []
    in_table = False
    for line in text.splitlines():
        if in_table and line.strip():
            table.append(line)
            continue
        if in_table:
            result.extend(reversed(table))
            table = []
            in_table = False
        result.append(line)
        in_table = line.startswith("-----")
    result.extend(reversed(table))
    return "\n".join(result) + "\n"


# Timing

def test_met_report_gives_the_least_slack_of_every_group():
    assert reports.timing(case("logic_timing_met.rpt")) == (20.0, 13.541, 0.953)


def test_violated_report_gives_negative_slack():
    assert reports.timing(case("logic_timing_violated.rpt")) == (2.0, -0.21, -0.041)


@pytest.mark.parametrize("name", ["logic_timing_met.rpt", "logic_timing_violated.rpt"])
def test_row_order_does_not_change_the_worst(name):
    text = case(name)
    turned = reversed_tables(text)
    assert turned != text
    assert reports.timing(turned) == reports.timing(text)


def test_garbled_row_fails():
    with pytest.raises(reports.ReportError, match="unreadable setup line"):
        reports.timing(case("logic_timing_garbled.rpt"))


def test_missing_section_fails():
    text = case("logic_timing_met.rpt")
    with pytest.raises(reports.ReportError, match="sections"):
        reports.timing(text[:text.index("== hold")])


def test_section_without_endpoints_fails():
    text = case("logic_timing_met.rpt")
    hold = text.index("== hold")
    with pytest.raises(reports.ReportError, match="no hold endpoints"):
        reports.timing(text[:hold] + "== hold\nNo paths found.\n== end\n")


def test_setup_warnings_fail():
    text = case("logic_timing_met.rpt").replace("== checks\n", "== checks\nWarning: There are 2 unconstrained endpoints.\n")
    with pytest.raises(reports.ReportError, match="unconstrained"):
        reports.timing(text)


def test_slack_against_its_verdict_fails():
    text = case("logic_timing_met.rpt").replace("13.541 (MET)", "13.541 (VIOLATED)")
    with pytest.raises(reports.ReportError, match="disagree"):
        reports.timing(text)


# Routing

def test_route_count_is_the_last_iteration():
    assert reports.route_violations(case("logic_route.log"), "") == 0


def test_route_report_entries_count():
    report = "violation type: Short\n\tsrcs: net:a net:b\nviolation type: Metal Spacing\n\tsrcs: net:c\n"
    assert reports.route_violations(case("logic_route.log"), report) == 2
    assert reports.route_violations("[INFO DRT-0199]   Number of violations = 3.\n", report) == 3


def test_route_log_without_count_fails():
    with pytest.raises(reports.ReportError, match="no violation count"):
        reports.route_violations("[INFO DRT-0194] Start detail routing.\n", "")


def test_garbled_route_report_fails():
    with pytest.raises(reports.ReportError, match="lists no violation"):
        reports.route_violations(case("logic_route.log"), "Short on met1 somewhere\n")


# Slow corner at both temperatures

@pytest.mark.parametrize("hot, cold", [((13.5, 0.95), (12.0, 1.2)), ((12.0, 1.2), (13.5, 0.95))])
def test_slow_figures_take_the_worse_library_in_either_order(hot, cold):
    figures = reports.slow_figures(hot, cold)
    assert (figures["setup_slack_slow_ns"], figures["hold_slack_slow_ns"]) == (12.0, 0.95)
    assert (figures["setup_slack_slow_hot_ns"], figures["hold_slack_slow_hot_ns"]) == hot
    assert (figures["setup_slack_slow_cold_ns"], figures["hold_slack_slow_cold_ns"]) == cold


def test_slow_figures_keep_a_negative_slack():
    figures = reports.slow_figures((13.5, 0.95), (-0.2, -0.04))
    assert (figures["setup_slack_slow_ns"], figures["hold_slack_slow_ns"]) == (-0.2, -0.04)


# Whole parser

def test_main_prints_the_figures(tmp_path, capsys):
    metrics = tmp_path / "6_report.json"
    metrics.write_text(json.dumps({"finish__design__instance__count__stdcell": 213,
                                   "finish__design__instance__area__stdcell": 2379.78,
                                   "finish__design__die__area": 3976.56}))
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    arguments = ["--slow-hot", str(CASES / "logic_timing_met.rpt"), "--slow-cold", str(CASES / "logic_timing_violated.rpt"),
                 "--fast", str(CASES / "logic_timing_met.rpt"),
                 "--route-log", str(CASES / "logic_route.log"), "--route-report", str(report),
                 "--metrics", str(metrics), "--seconds", "81"]
    assert reports.main(arguments) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_slow_ns = -0.210",
        "hold_slack_slow_ns = -0.041",
        "setup_slack_slow_hot_ns = 13.541",
        "hold_slack_slow_hot_ns = 0.953",
        "setup_slack_slow_cold_ns = -0.210",
        "hold_slack_slow_cold_ns = -0.041",
        "setup_slack_fast_ns = 13.541",
        "hold_slack_fast_ns = 0.953",
        "route_violations = 0",
    ]

    report.unlink()
    assert reports.main(arguments) == 1
    assert capsys.readouterr().out == ""

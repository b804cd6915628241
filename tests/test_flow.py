import json

import pytest

from akesil import flow

SLACK = """[INFO ODB-0227] LEF file: sg13g2_tech.lef
worst slack max {setup}
worst slack min {hold}
"""


def metrics(**values):
    return json.dumps(values)


def top_figures(violations=0, setup=1.0, hold=0.2, setup_fast=3.0, hold_slow=0.4):
    return {"violations": violations, "setup_slack_ns": setup, "hold_slack_ns": hold,
            "setup_slack_fast_ns": setup_fast, "hold_slack_slow_ns": hold_slow,
            "cells": 100, "area_um2": 1000.0}


# SLACK LINES

def test_slack_read():
    assert flow.parse_slack(SLACK.format(setup="1.2345", hold="-0.0210"), "tx_top") == {
        "max": 1.2345, "min": -0.021}


def test_negative_setup_keeps_its_sign():
    assert flow.parse_slack(SLACK.format(setup="-0.5000", hold="0.1000"), "tx_top")["max"] == -0.5


def test_missing_hold_line_fails():
    with pytest.raises(flow.FlowError, match="no min slack"):
        flow.parse_slack("worst slack max 0.5\n", "tx_top")


def test_empty_report_fails():
    with pytest.raises(flow.FlowError, match="no max slack"):
        flow.parse_slack("", "tx_top")


def test_unconstrained_slack_fails():
    with pytest.raises(flow.FlowError, match="out of range"):
        flow.parse_slack(SLACK.format(setup="INF", hold="0.1"), "tx_top")


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.parse_slack(SLACK.format(setup="0.5", hold="n/a"), "tx_top")
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.parse_slack("worst slack max 0.5 ns\nworst slack min 0.1\n", "tx_top")


def test_repeated_slack_line_fails():
    with pytest.raises(flow.FlowError, match="second max"):
        flow.parse_slack(SLACK.format(setup="0.5", hold="0.1") + "worst slack max 0.7\n", "tx_top")


# METRICS

def test_metrics_read():
    text = metrics(detailedroute__route__drc_errors=3, other="x")
    assert flow.parse_metrics(text, "route", [flow.ROUTE_VIOLATIONS]) == {flow.ROUTE_VIOLATIONS: 3}


def test_missing_metric_fails():
    with pytest.raises(flow.FlowError, match="no detailedroute"):
        flow.parse_metrics(metrics(other=1), "route", [flow.ROUTE_VIOLATIONS])


def test_metric_that_is_not_a_number_fails():
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.parse_metrics(metrics(detailedroute__route__drc_errors="3"), "route",
                           [flow.ROUTE_VIOLATIONS])


def test_garbled_metrics_fail():
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.parse_metrics('{"detailedroute__route__drc_errors": ', "route", [flow.ROUTE_VIOLATIONS])


# COMBINED FIGURES

def test_violations_are_summed():
    figures = flow.combine({"tx_top": top_figures(violations=2), "rx_top": top_figures(violations=5)})
    assert figures["violations"] == 7


@pytest.mark.parametrize("first, second", [(0.3, -0.1), (-0.1, 0.3)])
def test_worst_setup_taken_in_both_orders(first, second):
    figures = flow.combine({"tx_top": top_figures(setup=first), "rx_top": top_figures(setup=second)})
    assert figures["setup_slack_ns"] == -0.1


@pytest.mark.parametrize("first, second", [(0.05, 0.2), (0.2, 0.05)])
def test_worst_hold_taken_in_both_orders(first, second):
    figures = flow.combine({"tx_top": top_figures(hold=first), "rx_top": top_figures(hold=second)})
    assert figures["hold_slack_ns"] == 0.05


@pytest.mark.parametrize("first, second", [(1.5, -0.2), (-0.2, 1.5)])
def test_worst_setup_at_the_fast_corner_taken_in_both_orders(first, second):
    figures = flow.combine({"tx_top": top_figures(setup_fast=first), "rx_top": top_figures(setup_fast=second)})
    assert figures["setup_slack_fast_ns"] == -0.2
    assert figures["setup_slack_ns"] == 1.0


@pytest.mark.parametrize("first, second", [(0.3, -0.04), (-0.04, 0.3)])
def test_worst_hold_at_the_slow_corner_taken_in_both_orders(first, second):
    figures = flow.combine({"tx_top": top_figures(hold_slow=first), "rx_top": top_figures(hold_slow=second)})
    assert figures["hold_slack_slow_ns"] == -0.04
    assert figures["hold_slack_ns"] == 0.2


def test_missing_corner_slack_fails():
    partial = top_figures()
    del partial["hold_slack_slow_ns"]
    with pytest.raises(flow.FlowError, match="hold_slack_slow_ns"):
        flow.combine({"tx_top": top_figures(), "rx_top": partial})


def test_missing_top_fails():
    with pytest.raises(flow.FlowError, match="rx_top"):
        flow.combine({"tx_top": top_figures()})


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read(tmp_path / "5_2_route.json")


def test_figures_from_reports(tmp_path):
    logs, _ = flow.folders(tmp_path, "tx_top")
    logs.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(metrics(detailedroute__route__drc_errors=4))
    (logs / "6_report.json").write_text(metrics(finish__design__instance__count=512,
                                                finish__design__instance__area=3810.04))
    slacks = {"slow": {"max": 1.5, "min": 0.4}, "fast": {"max": 2.5, "min": 0.1}}
    figures = flow.figures_of("tx_top", tmp_path, slacks)
    assert figures["violations"] == 4
    assert figures["setup_slack_ns"] == 1.5
    assert figures["hold_slack_ns"] == 0.1
    assert figures["setup_slack_fast_ns"] == 2.5
    assert figures["hold_slack_slow_ns"] == 0.4
    assert figures["cells"] == 512

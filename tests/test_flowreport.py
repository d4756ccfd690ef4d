"""onilck/flowreport.py: the flow bench's figures from reports with known answers, the worst of
unequal corners in both orders, negative slack, and missing or garbled reports, which must fail."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from onilck import flowreport  # noqa: E402
from onilck.flowreport import FlowReportError  # noqa: E402


def timing(corner, setup, hold, paths=True):
    text = f"corner: {corner}\n== setup ==\nworst slack {setup}\n== hold ==\nworst slack {hold}\n"
    if paths:
        text += ("== paths ==\nStartpoint: u_a (rising edge-triggered flip-flop clocked by clk)\n"
                 "   5.1234   slack (MET)\n")
    return text


DRC_TWO = """violation type: Short
    srcs: net:n1 net:n2
    bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer Metal2
violation type: Metal2 spacing
    srcs: net:n3 inst:u7
    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2
"""

UNROUTED_ONE = "unrouted net: _123_\nsignal nets checked: 2900\nunrouted nets: 1\n"
UNROUTED_NONE = "signal nets checked: 2900\nunrouted nets: 0\n"


def write_run(tmp_path, slow=("5.5", "0.31"), fast=("6.75", "0.12"), drc="", unrouted=UNROUTED_NONE):
    (tmp_path / "6_timing_slow.rpt").write_text(timing("slow", *slow))
    (tmp_path / "6_timing_fast.rpt").write_text(timing("fast", *fast))
    (tmp_path / "5_route_drc.rpt").write_text(drc)
    (tmp_path / "5_route_unrouted.rpt").write_text(unrouted)
    return tmp_path


def test_known_answer(tmp_path):
    fig = flowreport.collect(write_run(tmp_path))
    assert fig["setup_slack_ns"] == 5.5 and fig["setup_corner"] == "slow"
    assert fig["hold_slack_ns"] == 0.12 and fig["hold_corner"] == "fast"
    assert fig["violations"] == 0
    assert flowreport.figure_lines(fig) == ["setup_slack_ns = 5.5000", "hold_slack_ns = 0.1200",
                                            "violations = 0"]


def test_worst_slow_then_fast(tmp_path):
    # slow worse in both
    fig = flowreport.collect(write_run(tmp_path, slow=("1.25", "0.05"), fast=("2.5", "0.2")))
    assert (fig["setup_slack_ns"], fig["setup_corner"]) == (1.25, "slow")
    assert (fig["hold_slack_ns"], fig["hold_corner"]) == (0.05, "slow")
    # fast worse in both
    fig = flowreport.collect(write_run(tmp_path, slow=("2.5", "0.2"), fast=("1.25", "0.05")))
    assert (fig["setup_slack_ns"], fig["setup_corner"]) == (1.25, "fast")
    assert (fig["hold_slack_ns"], fig["hold_corner"]) == (0.05, "fast")


def test_negative_slack_printed(tmp_path):
    fig = flowreport.collect(write_run(tmp_path, slow=("-0.4321", "0.2"), fast=("3.0", "-0.0123")))
    assert fig["setup_slack_ns"] == -0.4321
    assert fig["hold_slack_ns"] == -0.0123
    lines = flowreport.figure_lines(fig)
    assert lines[0] == "setup_slack_ns = -0.4321" and lines[1] == "hold_slack_ns = -0.0123"


def test_violations_add_drc_and_unrouted(tmp_path):
    fig = flowreport.collect(write_run(tmp_path, drc=DRC_TWO, unrouted=UNROUTED_ONE))
    assert (fig["drc_markers"], fig["unrouted_nets"], fig["violations"]) == (2, 1, 3)


def test_main_prints_and_exits(tmp_path, capsys):
    assert flowreport.main([str(write_run(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == ["setup_slack_ns = 5.5000",
                                                    "hold_slack_ns = 0.1200", "violations = 0"]


@pytest.mark.parametrize("name", ["6_timing_slow.rpt", "6_timing_fast.rpt", "5_route_drc.rpt",
                                  "5_route_unrouted.rpt"])
def test_missing_report_fails(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(FlowReportError):
        flowreport.collect(tmp_path)
    assert flowreport.main([str(tmp_path)]) == 1


def test_missing_report_fails_from_command_line(tmp_path):
    write_run(tmp_path)
    (tmp_path / "6_timing_fast.rpt").unlink()
    r = subprocess.run([sys.executable, "-m", "onilck.flowreport", str(tmp_path)], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode != 0 and r.stdout == ""


@pytest.mark.parametrize("text", [
    "corner: slow\n== setup ==\nworst slack 1.0\n",                               # no hold
    "corner: slow\n== hold ==\nworst slack 1.0\n",                                # no setup
    "== setup ==\nworst slack 1.0\n== hold ==\nworst slack 0.1\n",                # no corner
    "corner: fast\n== setup ==\nworst slack 1.0\n== hold ==\nworst slack 0.1\n",  # wrong corner
    "corner: slow\n== setup ==\nworst slack 1.0\nworst slack 0.5\n== hold ==\nworst slack 0.1\n",
    "corner: slow\n== setup ==\nworst slack INF\n== hold ==\nworst slack 0.1\n",  # no number
    "corner: slow\n== setup ==\nworst slack 1.0\n== hold ==\nworst slack 1e+30\n",  # no path
    "corner: slow\n== setup ==\nworst slack 1.0 ns\n== hold ==\nworst slack 0.1\n",
    "corner: slow\n== setup ==\nwrost slack 1.0\n== hold ==\nworst slack 0.1\n",
    "",
])
def test_garbled_timing_fails(text):
    with pytest.raises(FlowReportError):
        flowreport.parse_timing(text, "slow")


@pytest.mark.parametrize("text", [
    "srcs: net:n1\n",                                       # a body with no marker
    "violation type: Short\n    srcs: n1\n    something else\n",
    "Number of violations = 3\n",
])
def test_garbled_drc_fails(text):
    with pytest.raises(FlowReportError):
        flowreport.parse_drc(text)


def test_empty_drc_is_zero():
    assert flowreport.parse_drc("") == 0
    assert flowreport.parse_drc(DRC_TWO) == 2


@pytest.mark.parametrize("text", [
    "",                                                         # nothing
    "signal nets checked: 10\n",                                # no total
    "unrouted nets: 0\n",                                       # no checked line
    "signal nets checked: 10\nunrouted nets: 2\nunrouted net: a\n",  # name after the total
    "unrouted net: a\nsignal nets checked: 10\nunrouted nets: 2\n",  # counts disagree
    "signal nets checked: 0\nunrouted nets: 0\n",               # nothing checked
    "signal nets checked: 10\nunrouted nets: x\n",
])
def test_garbled_unrouted_fails(text):
    with pytest.raises(FlowReportError):
        flowreport.parse_unrouted(text)


def test_corners_must_be_slow_and_fast():
    with pytest.raises(FlowReportError):
        flowreport.worst({"slow": {"setup": 1.0, "hold": 0.1}})

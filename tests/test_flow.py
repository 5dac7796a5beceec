"""Tests of tools/flow_report.py: figures of the wake-up timer's OpenROAD run."""

import contextlib
import io
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools.flow_report import (FlowReportError, count_route_violations, figures,  # noqa: E402
                               main, read_timing)

PATH = """Startpoint: en_sync$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: ready$_DFFE_PN0P_ (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: min
             0.2350   data required time
            -0.6190   data arrival time
-------------------------------------------------------------
             0.3840   slack (MET)
"""


def timing_report(corner, setup, hold):
    return (f"corner {corner}\n"
            f"liberty /lib/sg13g2_stdcell_{corner}.lib\n"
            "parasitics /run/6_final.spef\n"
            "Found 1 unannotated drivers.\n"
            " clkload0/Y\n"
            "Found 0 partially unannotated drivers.\n"
            f"worst slack max {setup}\n"
            f"worst slack min {hold}\n" + PATH)


def violation(kind, layer):
    return (f"violation type: {kind}\n"
            "\tsrcs: net7 net9 \n"
            f"\tbbox = ( 12.48, 20.16 ) - ( 12.96, 20.58 ) on Layer {layer}\n")


def route_log(*counts):
    lines = ["[INFO DRT-0195] Start 0th optimization iteration."]
    for count in counts:
        lines.append(f"    Completing 100% with {count} violations.")
        lines.append(f"[INFO DRT-0199]   Number of violations = {count}.")
    return "\n".join(lines) + "\n"


def write(path, text):
    path.write_text(text)
    return path


@pytest.fixture
def run(tmp_path):
    """A clean run: slack differs between corners and between setup and hold."""
    return {
        "slow": write(tmp_path / "timing_slow.rpt", timing_report("slow", "3.2143", "0.3758")),
        "fast": write(tmp_path / "timing_fast.rpt", timing_report("fast", "3.6122", "0.1273")),
        "drc": write(tmp_path / "5_route_drc.rpt", ""),
        "log": write(tmp_path / "5_2_route.log", route_log(0)),
    }


def cli(run):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = main(["--slow", str(run["slow"]), "--fast", str(run["fast"]),
                     "--drc", str(run["drc"]), "--route-log", str(run["log"])])
    return code, out.getvalue(), err.getvalue()


# Timing reports

def test_known_report_read_back(run):
    assert read_timing(run["slow"], "slow") == (3.2143, 0.3758)
    assert read_timing(run["fast"], "fast") == (3.6122, 0.1273)


def test_negative_slack_stays_negative(tmp_path):
    report = write(tmp_path / "t.rpt", timing_report("slow", "-0.4210", "-0.0350"))
    assert read_timing(report, "slow") == (-0.421, -0.035)


def test_wrong_corner_fails(run):
    with pytest.raises(FlowReportError, match="corner fast"):
        read_timing(run["slow"], "fast")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowReportError, match="no such file"):
        read_timing(tmp_path / "absent.rpt", "slow")


@pytest.mark.parametrize("setup, hold", [("abc", "0.1"), ("0.1", "nan"), ("1e30", "0.1"),
                                         ("0.1", "INF")])
def test_unreadable_slack_fails(tmp_path, setup, hold):
    report = write(tmp_path / "t.rpt", timing_report("slow", setup, hold))
    with pytest.raises(FlowReportError):
        read_timing(report, "slow")


def test_garbled_slack_line_fails(tmp_path):
    text = timing_report("slow", "1.0", "0.2").replace("worst slack max 1.0", "worst slack max")
    with pytest.raises(FlowReportError, match="unreadable"):
        read_timing(write(tmp_path / "t.rpt", text), "slow")


def test_missing_hold_fails(tmp_path):
    text = timing_report("slow", "1.0", "0.2").replace("worst slack min 0.2\n", "")
    with pytest.raises(FlowReportError, match="hold"):
        read_timing(write(tmp_path / "t.rpt", text), "slow")


def test_repeated_setup_fails(tmp_path):
    text = timing_report("slow", "1.0", "0.2") + "worst slack max 0.9\n"
    with pytest.raises(FlowReportError, match="setup"):
        read_timing(write(tmp_path / "t.rpt", text), "slow")


def test_empty_report_fails(tmp_path):
    with pytest.raises(FlowReportError):
        read_timing(write(tmp_path / "t.rpt", ""), "slow")


# Routing violations

def test_clean_route_counts_zero(run):
    assert count_route_violations(run["drc"], run["log"]) == 0


def test_violations_counted(tmp_path):
    drc = write(tmp_path / "drc.rpt", violation("Short", "Metal2") + violation("EOL", "Metal3")
                + violation("Cut Spacing", "Via1"))
    log = write(tmp_path / "route.log", route_log(3))
    assert count_route_violations(drc, log) == 3


@pytest.mark.parametrize("counts", [(7, 2), (2, 7)])
def test_last_iteration_counts(tmp_path, counts):
    drc = write(tmp_path / "drc.rpt", violation("Short", "Metal2") * counts[-1])
    log = write(tmp_path / "route.log", route_log(*counts))
    assert count_route_violations(drc, log) == counts[-1]


def test_report_and_log_disagree_fails(tmp_path):
    drc = write(tmp_path / "drc.rpt", violation("Short", "Metal2"))
    log = write(tmp_path / "route.log", route_log(0))
    with pytest.raises(FlowReportError, match="lists 1"):
        count_route_violations(drc, log)


def test_missing_drc_report_fails(run, tmp_path):
    with pytest.raises(FlowReportError, match="no such file"):
        count_route_violations(tmp_path / "absent.rpt", run["log"])


def test_log_without_count_fails(run, tmp_path):
    log = write(tmp_path / "route.log", "[INFO DRT-0195] Start 0th optimization iteration.\n")
    with pytest.raises(FlowReportError, match="DRT-0199"):
        count_route_violations(run["drc"], log)


def test_garbled_count_fails(run, tmp_path):
    log = write(tmp_path / "route.log", "[INFO DRT-0199]   Number of violations = many.\n")
    with pytest.raises(FlowReportError, match="unreadable"):
        count_route_violations(run["drc"], log)


# Whole run

def test_figures_in_order(run):
    assert figures(run["slow"], run["fast"], run["drc"], run["log"]) == [
        ("setup_slack_slow_ns", 3.2143), ("hold_slack_slow_ns", 0.3758),
        ("setup_slack_fast_ns", 3.6122), ("hold_slack_fast_ns", 0.1273),
        ("route_violations", 0)]


def test_swapped_corners_fail(run):
    with pytest.raises(FlowReportError, match="corner slow"):
        figures(run["fast"], run["slow"], run["drc"], run["log"])


def test_cli_prints_figures(run):
    code, out, err = cli(run)
    assert code == 0, err
    assert out.splitlines() == [
        "setup_slack_slow_ns = 3.2143", "hold_slack_slow_ns = 0.3758",
        "setup_slack_fast_ns = 3.6122", "hold_slack_fast_ns = 0.1273",
        "route_violations = 0"]


def test_cli_fails_without_a_report(run):
    run["fast"].unlink()
    code, out, err = cli(run)
    assert code != 0
    assert out == ""
    assert "timing_fast.rpt" in err


# Parasitics and constraint checks
def test_a_driver_without_parasitics_fails(tmp_path):
    text = timing_report("slow", "1.0", "0.2").replace("Found 1 unannotated drivers.\n clkload0/Y\n",
                                                       "Found 2 unannotated drivers.\n clkload0/Y\n count[0]/Q\n")
    with pytest.raises(FlowReportError, match="count"):
        read_timing(write(tmp_path / "t.rpt", text), "slow")


def test_partly_annotated_driver_fails(tmp_path):
    text = timing_report("slow", "1.0", "0.2").replace("Found 0 partially", "Found 1 partially")
    with pytest.raises(FlowReportError, match="partly"):
        read_timing(write(tmp_path / "t.rpt", text), "slow")


def test_report_without_annotation_fails(tmp_path):
    text = timing_report("slow", "1.0", "0.2").replace("Found 0 partially unannotated drivers.\n", "")
    with pytest.raises(FlowReportError, match="annotation"):
        read_timing(write(tmp_path / "t.rpt", text), "slow")


def test_constraint_warning_fails(tmp_path):
    text = timing_report("slow", "1.0", "0.2").replace("worst slack max", "Warning: There is 1 unconstrained endpoint.\nworst slack max")
    with pytest.raises(FlowReportError, match="unconstrained"):
        read_timing(write(tmp_path / "t.rpt", text), "slow")

"""Summary reading of the timer bench, on Icarus output with known answers."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("timer", ROOT / "benches" / "timer.py")
timer = importlib.util.module_from_spec(spec)
spec.loader.exec_module(timer)

BENCH_OUTPUT = """FAIL at 32552 ps: READY rose on CLK edge 2
timer_tb: READY rose in 170 of 300 bursts
timer_tb summary: bursts = 300, checks = 3781, failures = 12
benches/timer_tb.sv:177: $finish called at 13466029 (1ps)
"""

RESET_OUTPUT = """timer_reset summary: samples = 15680, unknowns = 7
benches/timer_reset.sv:138: $finish called at 147050 (1ps)
"""


# Self-checking bench

def test_bench_summary_is_read_back_in_order():
    assert timer.read_bench(BENCH_OUTPUT) == (3781, 12)


def test_bench_without_summary_fails():
    text = BENCH_OUTPUT.replace("timer_tb summary", "timer_tb partial")
    with pytest.raises(timer.TimerError, match="no 'timer_tb summary' line"):
        timer.read_bench(text)


@pytest.mark.parametrize("line", [
    "timer_tb summary: bursts = 300, checks = 37x1, failures = 0",
    "timer_tb summary: bursts = 300, checks = 3781",
    "timer_tb summary: bursts = 300, failures = 0, checks = 3781",
    "timer_tb summary: bursts = 300, checks = 3781, failures = -1",
])
def test_garbled_bench_summary_fails(line):
    text = BENCH_OUTPUT.replace("timer_tb summary: bursts = 300, checks = 3781, failures = 12", line)
    with pytest.raises(timer.TimerError, match="unreadable"):
        timer.read_bench(text)


def test_bench_with_no_checks_fails():
    text = "timer_tb summary: bursts = 300, checks = 0, failures = 0\n"
    with pytest.raises(timer.TimerError, match="0 checks"):
        timer.read_bench(text)


def test_two_bench_summaries_fail():
    with pytest.raises(timer.TimerError, match="2 'timer_tb summary' lines"):
        timer.read_bench(BENCH_OUTPUT + BENCH_OUTPUT)


def test_more_failures_than_checks_fail():
    with pytest.raises(timer.TimerError):
        timer.read_bench("timer_tb summary: bursts = 300, checks = 12, failures = 3781\n")


# Reset test

def test_reset_summary_is_read_back_in_order():
    assert timer.read_reset(RESET_OUTPUT) == (15680, 7)


def test_reset_without_summary_fails():
    with pytest.raises(timer.TimerError, match="no 'timer_reset summary' line"):
        timer.read_reset(BENCH_OUTPUT)


def test_garbled_reset_summary_fails():
    text = RESET_OUTPUT.replace("unknowns = 7", "unknowns = x")
    with pytest.raises(timer.TimerError, match="unreadable"):
        timer.read_reset(text)


def test_reset_with_no_samples_fails():
    with pytest.raises(timer.TimerError, match="no samples"):
        timer.read_reset("timer_reset summary: samples = 0, unknowns = 0\n")


def test_more_unknowns_than_samples_fail():
    with pytest.raises(timer.TimerError, match="unknowns out of"):
        timer.read_reset("timer_reset summary: samples = 7, unknowns = 15680\n")


# Tools

def test_missing_tool_fails(tmp_path):
    with pytest.raises(timer.TimerError, match="did not start"):
        timer.run(["iverilog-missing", "-g2012"], tmp_path / "missing.log")


def test_failing_tool_fails(tmp_path):
    with pytest.raises(timer.TimerError, match="exited with 1"):
        timer.run(["python3", "-c", "import sys; sys.exit(1)"], tmp_path / "failing.log")


def test_bench_without_signoff_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(timer.TimerError, match="SIGNOFF_DIR"):
        timer.main()

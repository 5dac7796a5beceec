#!/usr/bin/env python3
"""Timer bench: the wake-up timer's self-checking bench and reset test in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = "rtl/wake_timer.sv"
BENCH = ("timer_tb", "benches/timer_tb.sv")
RESET = ("timer_reset", "benches/timer_reset.sv")
NUMBER = r"(\d+)"
BENCH_SUMMARY = re.compile(rf"timer_tb summary: bursts = {NUMBER}, checks = {NUMBER}, failures = {NUMBER}")
RESET_SUMMARY = re.compile(rf"timer_reset summary: samples = {NUMBER}, unknowns = {NUMBER}")


class TimerError(Exception):
    pass


# Summaries

def summary(text, pattern, prefix):
    """The numbers of the one line that starts with prefix, which must match pattern whole."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(prefix)]
    if not lines:
        raise TimerError(f"no '{prefix}' line in the output")
    if len(lines) > 1:
        raise TimerError(f"{len(lines)} '{prefix}' lines in the output")
    match = pattern.fullmatch(lines[0])
    if match is None:
        raise TimerError(f"unreadable line: {lines[0]}")
    return tuple(int(value) for value in match.groups())


def read_bench(text):
    """(checks, failures) from the self-checking bench's output."""
    bursts, checks, failures = summary(text, BENCH_SUMMARY, "timer_tb summary")
    if bursts == 0 or checks == 0:
        raise TimerError(f"the bench made {checks} checks in {bursts} bursts")
    if failures > checks:
        raise TimerError(f"{failures} failures out of {checks} checks")
    return checks, failures


def read_reset(text):
    """(samples, unknowns) from the reset test's output."""
    samples, unknowns = summary(text, RESET_SUMMARY, "timer_reset summary")
    if samples == 0:
        raise TimerError("the reset test took no samples")
    if unknowns > samples:
        raise TimerError(f"{unknowns} unknowns out of {samples} samples")
    return samples, unknowns


# Icarus

def run(command, log):
    """Run command from the project root, keep its output in log, and return its standard output."""
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    except OSError as error:
        raise TimerError(f"{command[0]} did not start: {error}") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TimerError(f"{' '.join(command)} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(top, source, folder):
    image = folder / f"{top}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), RTL, source], folder / f"{top}.compile.log")
    return run(["vvp", "-n", str(image)], folder / f"{top}.log")


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise TimerError("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    checks, failures = read_bench(simulate(*BENCH, folder))
    samples, unknowns = read_reset(simulate(*RESET, folder))

    print(f"timer: {checks} checks, {samples} reset samples", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except TimerError as error:
        print(f"timer: {error}", file=sys.stderr)
        sys.exit(1)

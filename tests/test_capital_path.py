"""A copy of the project under a folder with capital letters, which ngspice lowercases in d_cosim lines."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ["signoff", "sim", "signoff/upconverter.toml", "conv", "--corner", "tt", "--samples", "0", "--schematic"]


@pytest.fixture(scope="module")
def copy(tmp_path_factory):
    target = tmp_path_factory.mktemp("capital") / "Work" / "UpConverter"
    shutil.copytree(ROOT, target, ignore=shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache"))
    built = subprocess.run(["make", "rtl", "model"], cwd=target, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    return target


def run_bench(folder):
    return subprocess.run(BENCH, cwd=folder, capture_output=True, text=True, timeout=1800,
                          env=dict(os.environ, PYTHONDONTWRITEBYTECODE="1"))


def test_a_short_bench_runs_with_its_timer_from_a_path_with_capitals(copy):
    # The schematic core misses cg_typ, because the balun is tuned to the drawn
    # core's capacitance, so signoff's exit code is not the test here.
    done = run_bench(copy)
    run = copy / "build" / "signoff" / "upconverter.sim.conv" / "spec" / "conv" / "tt"
    command, log = (run / "command.log").read_text(), (run / "conv_run.log").read_text()
    assert "cg_db = " in command and "# cpu" in command, done.stdout + done.stderr
    assert "cg_db=" in done.stdout
    assert (run / "wake_timer.vvp").read_bytes() == (copy / "build" / "rtl" / "wake_timer.vvp").read_bytes()
    assert "Unable to open" not in log and "mismatched XSPICE" not in log


def test_the_same_bench_without_the_timer_image_fails_and_says_why(copy):
    (copy / "build" / "rtl" / "wake_timer.vvp").unlink()
    done = run_bench(copy)
    command = (copy / "build" / "signoff" / "upconverter.sim.conv" / "spec" / "conv" / "tt" / "command.log").read_text()
    assert done.returncode != 0 or "cg_db=" not in done.stdout
    assert "Icarus image" in command and "is missing" in command

"""Ringing figures of the kick bench, on waveforms with known answers."""

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("kick", ROOT / "benches" / "kick.py")
kick = importlib.util.module_from_spec(spec)
spec.loader.exec_module(kick)

PERIOD = kick.PERIOD
# A ring at 30/39 of the LO frequency starts each window at the same phase,
# because the windows lie 39 LO periods apart.
RING_HZ = 30 / 39 / PERIOD
SPACING = (kick.LATE[0] - kick.EARLY[0]) * PERIOD


def time_points(seed, stop=kick.STOP):
    """Irregular steps of 0.05 to 0.1 ps, different for each seed."""
    steps = np.random.default_rng(seed).uniform(0.05e-12, 0.1e-12, int(stop / 0.05e-12) + 10)
    points = np.concatenate([[0.0], np.cumsum(steps)])
    return points[points <= stop + 0.2e-12]


def lo_drive(time_axis):
    """Emitter and tie voltages of the LO alone, far larger than any ring."""
    phase = 2 * np.pi * time_axis / PERIOD
    common = 0.9 + 0.3 * np.sin(phase) + 0.1 * np.sin(2 * phase + 0.4)
    return {"time": time_axis, "v(xdut.emit_p)": common + 0.05 * np.sin(phase), "v(xdut.emit_n)": common - 0.05 * np.sin(phase),
            "v(xdut.tie)": 1.6 + 0.04 * np.sin(2 * phase)}


def ring(time_axis, decay_db, amplitude=5e-3):
    """A ring starting at the kick whose envelope changes by decay_db from window to window."""
    tau = SPACING / (-decay_db / 20 * math.log(10))
    after = np.clip(time_axis - kick.KICK_AT, 0, None)
    return np.where(time_axis > kick.KICK_AT, amplitude * np.exp(-after / tau) * np.sin(2 * np.pi * RING_HZ * after), 0)


def runs(decay_db, tie_decay_db=-10.0):
    off = lo_drive(time_points(1))
    on = lo_drive(time_points(2))
    common = ring(on["time"], decay_db)
    for name in kick.EMITTERS:
        on[name] = on[name] + common
    on[kick.TIE] = on[kick.TIE] + ring(on["time"], tie_decay_db, 1e-3)
    return off, on


@pytest.mark.parametrize("decay_db", [-30.0, -12.0])
def test_a_decaying_ring_reads_its_decay(decay_db):
    figures, _ = kick.ring_figures(*runs(decay_db))
    assert figures["ring_decay_db"] == pytest.approx(decay_db, abs=0.5)
    assert figures["tie_decay_db"] == pytest.approx(-10.0, abs=0.5)


def test_the_early_peak_is_the_ring_at_the_start_of_its_window():
    figures, _ = kick.ring_figures(*runs(-30.0))
    tau = SPACING / (30 / 20 * math.log(10))
    assert figures["ring_early_mv"] == pytest.approx(5.0 * math.exp(-kick.EARLY[0] * PERIOD / tau), rel=0.05)


def test_a_growing_ring_reads_positive():
    figures, _ = kick.ring_figures(*runs(6.0))
    assert figures["ring_decay_db"] == pytest.approx(6.0, abs=0.5)


def test_swapped_runs_give_the_same_figures():
    off, on = runs(-30.0)
    straight, (_, emitters, _) = kick.ring_figures(off, on)
    swapped, (_, reversed_emitters, _) = kick.ring_figures(on, off)
    assert swapped["ring_decay_db"] == pytest.approx(straight["ring_decay_db"], abs=1e-9)
    assert swapped["ring_early_mv"] == pytest.approx(straight["ring_early_mv"], abs=1e-12)
    assert np.allclose(reversed_emitters, -emitters)


def test_the_difference_removes_the_lo_on_different_time_points():
    off, on = runs(-30.0)
    grid, emitters, _ = kick.difference(off, on, kick.KICK_AT, kick.STOP - PERIOD)
    # The ring's kink at the kick is left out. A straight line between the points errs by 0.5 mV.
    after = grid > kick.KICK_AT + 1e-12
    assert np.max(np.abs(emitters - ring(grid, -30.0))[after]) < 1e-5


def test_resample_is_exact_for_a_cubic():
    time_axis = time_points(3, 20e-12)
    grid = np.linspace(1e-12, 19e-12, 500)

    def cubic(t):
        return 2 + 3e12 * t - 4e24 * t ** 2 + 5e35 * t ** 3

    assert kick.resample(time_axis, cubic(time_axis), grid) == pytest.approx(cubic(grid), rel=1e-9)


def test_window_peak_takes_the_magnitude():
    time_axis = np.linspace(0, 10e-12, 101)
    values = np.where(time_axis > 6e-12, 0.5, -2.0)
    assert kick.window_peak(time_axis, values, 0, 5e-12) == 2.0
    assert kick.window_peak(time_axis, values, 7e-12, 10e-12) == 0.5


@pytest.mark.parametrize("early, late, expected", [(2e-3, 1e-3, -6.0206), (1e-3, 2e-3, 6.0206), (1e-3, 1e-4, -20.0)])
def test_decay_of_known_peaks(early, late, expected):
    assert kick.decay_db(early, late) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("early, late", [(0.0, 1e-3), (1e-3, 0.0), (float("nan"), 1e-3)])
def test_a_decay_without_both_peaks_fails(early, late):
    with pytest.raises(kick.BenchError, match="no decay"):
        kick.decay_db(early, late)


def test_a_run_that_stops_before_the_late_window_fails():
    off, on = runs(-30.0)
    short = {name: values[on["time"] < kick.KICK_AT + 200e-12] for name, values in on.items()}
    with pytest.raises(kick.BenchError, match="the run covers"):
        kick.ring_figures(off, short)


def test_the_windows_are_whole_lo_periods_after_the_kick():
    assert kick.KICK_AT == pytest.approx(0.3e-9, rel=1e-9)
    assert kick.LATE[0] * PERIOD == pytest.approx(0.3e-9, rel=1e-9)
    assert (kick.EARLY[1] - kick.EARLY[0]) * PERIOD == pytest.approx(0.143e-9, abs=1e-12)
    assert kick.STOP >= kick.KICK_AT + kick.LATE[1] * PERIOD


# Waveform files

def write_run(path, wave):
    names = ["time", *kick.SAVES]
    rows = [" ".join(names)] + [" ".join(f"{value:.11e}" for value in row) for row in zip(*(wave[name] for name in names))]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_a_written_run_reads_back(tmp_path):
    wave = lo_drive(time_points(1, 5e-12))
    found = kick.read_run(write_run(tmp_path / "kick_on.txt", wave))
    assert found[kick.TIE] == pytest.approx(wave[kick.TIE], abs=1e-10)


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(kick.BenchError, match="no such file"):
        kick.read_run(tmp_path / "kick_on.txt")


@pytest.mark.parametrize("damage", ["word", "short_row", "no_tie", "header_only"])
def test_a_garbled_run_fails(tmp_path, damage):
    path = write_run(tmp_path / "kick_on.txt", lo_drive(time_points(1, 5e-12)))
    lines = path.read_text().splitlines()
    if damage == "word":
        lines[20] = lines[20].replace(lines[20].split()[2], "garbage")
    elif damage == "short_row":
        lines[20] = " ".join(lines[20].split()[:-1])
    elif damage == "no_tie":
        lines = [" ".join(line.split()[:-1]) for line in lines]
    elif damage == "header_only":
        lines = lines[:1]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(kick.BenchError):
        kick.read_run(path)


def test_kick_bench_outside_signoff_fails(tmp_path):
    environment = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "kick.py")], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr and " = " not in done.stdout

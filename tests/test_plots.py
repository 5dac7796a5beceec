"""Readers of the datasheet plots, on logs with known contents."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools import plots  # noqa: E402


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def sweep_log(points):
    return "".join(f"# LO {116 + 6 * number} GHz: cg {3.0 + number:.3f} dB, drift 0.015 dB\n" for number in range(points))


def test_sweep_points_give_rf_frequency_and_gain(tmp_path):
    log = write(tmp_path / "command.log", sweep_log(10) + "bw_ghz = 39.9\n")
    rf, gain = plots.sweep_points(log)
    assert rf[:2] == pytest.approx([114.0, 120.0])
    assert gain[-1] == pytest.approx(12.0)


def test_a_sweep_with_a_missing_point_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="not 10"):
        plots.sweep_points(write(tmp_path / "command.log", sweep_log(9)))


def test_model_and_two_tone_lines_are_read_as_the_model_bench_prints_them(tmp_path):
    log = write(tmp_path / "model" / "tt" / "command.log",
                "# model at -20.0 dBm: cg 8.105 dB, +0.0001 dB from the transistors, LO at RF -50.15 dBm\n"
                "# two-tone: 138.0 GHz -12.00 dBm\n# two-tone: 137.9 GHz -12.02 dBm\n"
                "# two-tone: 138.1 GHz -56.56 dBm\n# two-tone: 137.8 GHz -56.58 dBm\n")
    rows = plots.matches(log.read_text().splitlines(), plots.MODEL_LINE, log)
    assert rows == [{"pif": -20.0, "cg": 8.105}]
    tones = plots.matches(log.read_text().splitlines(), plots.TWO_TONE_LINE, log, 4)
    assert [row["f"] for row in tones] == [138.0, 137.9, 138.1, 137.8]
    assert tones[2]["p"] == pytest.approx(-56.56)


def test_compress_points_keep_their_order(tmp_path):
    log = write(tmp_path / "command.log", "# pif -20.0 dBm: cg 7.665 dB, drift 0.022 dB\n"
                "# compress_4: gain drift 0.071 dB, run again after 1.25 ns of settling\n"
                "# pif -5.0 dBm: cg 5.247 dB, drift 0.025 dB\n")
    assert plots.compress_points(log) == ([-20.0, -5.0], [7.665, 5.247])


def test_a_log_without_the_lines_fails(tmp_path):
    log = write(tmp_path / "command.log", "op1db_dbm = -0.74\n")
    with pytest.raises(plots.PlotError, match="holds no line"):
        plots.compress_points(log)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.sweep_points(tmp_path / "command.log")


def test_wake_traces_split_by_burst(tmp_path):
    path = write(tmp_path / "wake_trace.csv", "burst,after_en_ns,gain_db,final_db,ready_ns\n"
                 "1,0.5,-20.0,7.1,10.2\n1,0.75,6.5,7.1,10.2\n2,0.5,3.0,7.1,15.1\n")
    traces = plots.wake_traces(path)
    assert traces[1]["time"] == pytest.approx([0.5, 0.75])
    assert traces[2]["gain"] == pytest.approx([3.0])
    assert traces[2]["ready"] == pytest.approx(15.1)


def test_a_garbled_wake_trace_fails(tmp_path):
    path = write(tmp_path / "wake_trace.csv", "burst,after_en_ns,gain_db,final_db,ready_ns\n1,0.5,x,7.1,10.2\n")
    with pytest.raises(plots.PlotError, match="garbled"):
        plots.wake_traces(path)


def test_two_tone_plot_needs_the_model_log(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.plot_two_tone(tmp_path, tmp_path, "a test")

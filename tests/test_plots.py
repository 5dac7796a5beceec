"""Readers of the datasheet plots, on curves with known contents."""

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


def sweep_curve(points):
    rows = "".join(f"{116 + 6 * number:.4f},{114 + 6 * number:.4f},{3.0 + number:.4f}\n" for number in range(points))
    return "lo_ghz,rf_ghz,cg_db\n" + rows


def test_sweep_curve_gives_rf_frequency_and_gain(tmp_path):
    curve = plots.read_curve(write(tmp_path / "sweep_curve.csv", sweep_curve(10)), ("rf_ghz", "cg_db"), 10)
    assert curve["rf_ghz"][:2] == pytest.approx([114.0, 120.0])
    assert curve["cg_db"][-1] == pytest.approx(12.0)


def test_a_sweep_with_a_missing_point_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="not 10"):
        plots.read_curve(write(tmp_path / "sweep_curve.csv", sweep_curve(9)), ("rf_ghz", "cg_db"), 10)


def test_compress_curve_keeps_its_order(tmp_path):
    path = write(tmp_path / "compress_curve.csv", "pif_dbm,cg_db,pout_dbm\n-20.0,7.665,-12.335\n-5.0,5.247,0.247\n")
    curve = plots.read_curve(path, ("pif_dbm", "cg_db", "pout_dbm"))
    assert curve["pif_dbm"] == [-20.0, -5.0]
    assert curve["pout_dbm"] == pytest.approx([-12.335, 0.247])


def test_a_curve_without_its_column_fails(tmp_path):
    path = write(tmp_path / "two_tone.csv", "rf_ghz,power\n138.0,-12.0\n")
    with pytest.raises(plots.PlotError, match="no column power_dbm"):
        plots.read_curve(path, ("rf_ghz", "power_dbm"))


def test_an_empty_curve_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no row"):
        plots.read_curve(write(tmp_path / "model_drives.csv", "pif_dbm,model_cg_db\n"), ("pif_dbm", "model_cg_db"))


def test_a_missing_curve_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_curve(tmp_path / "sweep_curve.csv", ("rf_ghz",))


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


def test_two_tone_plot_needs_the_model_curve(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.plot_two_tone(tmp_path, tmp_path, "a test")


def test_two_tone_plot_takes_four_tones(tmp_path):
    write(tmp_path / "model" / "tt" / "two_tone.csv",
          "rf_ghz,power_dbm\n138.0,-12.0\n137.9,-12.02\n138.1,-56.56\n")
    with pytest.raises(plots.PlotError, match="3 rows, not 4"):
        plots.plot_two_tone(tmp_path, tmp_path, "a test")

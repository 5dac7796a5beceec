import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "cascode_post.py"
spec = importlib.util.spec_from_file_location("cascode_post", SCRIPT)
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

FREQ = np.logspace(9, math.log10(400e9), 521)


def write(path, emit, line, emit2=None, line2=None):
    """A wrdata file as the deck writes it, from complex impedances on FREQ.

    The doubled route moves by default only the top point of the emitter curve, clear of every figure.
    """
    if emit2 is None:
        emit2 = np.array(emit, dtype=complex)
        emit2[-1] += 1e-3j
    line2 = line if line2 is None else line2
    columns = [FREQ, emit.real, emit.imag, line.real, line.imag, emit2.real, emit2.imag, line2.real, line2.imag]
    rows = [" ".join(post.COLUMNS)] + [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")
    return path


def run(path, capsys):
    code = post.main(["cascode_post.py", str(path)])
    out, err = capsys.readouterr()
    return code, out, err


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line and not line.startswith("#"))}


# Series resonance
def test_linear_resonance_reads_back_exactly():
    reactance = 0.5 * (FREQ - 123.4e9) / 1e9
    resistance = 2.0 + 0.03 * FREQ / 1e9
    found = post.crossings(FREQ, reactance, resistance)
    assert len(found) == 1
    assert found[0][0] == pytest.approx(123.4e9, rel=1e-12)
    assert found[0][1] == pytest.approx(2.0 + 0.03 * 123.4, rel=1e-12)


def test_lc_resonance_through_the_script(tmp_path, capsys):
    omega = 2 * math.pi * FREQ
    inductance, capacitance = 40e-12, 40e-15
    emit = 3.0 + 1j * omega * inductance
    line = 4.0 + 1 / (1j * omega * capacitance)
    code, out, err = run(write(tmp_path / "z.txt", emit, line), capsys)
    assert code == 0, err
    values = figures(out)
    assert values["margin_ohm"] == pytest.approx(7.0, abs=1e-9)
    assert values["margin_double_ohm"] == pytest.approx(7.0, abs=1e-9)
    assert values["emit_re_min_ohm"] == pytest.approx(3.0, abs=1e-9)
    resonance = 1 / (2 * math.pi * math.sqrt(inductance * capacitance)) / 1e9
    found = [float(ghz) for ghz in re.findall(r"crosses zero at (\S+) GHz", out)]
    assert found == pytest.approx([resonance] * 2, rel=1e-3)


# Two crossings pick the smaller real part
@pytest.mark.parametrize("low, high", [(5.0, 2.0), (2.0, 5.0)])
def test_two_crossings_pick_smaller(tmp_path, capsys, low, high):
    reactance = (FREQ - 50e9) * (FREQ - 200e9) / 1e20
    resistance = np.where(FREQ < 120e9, low, high)
    emit = 1.0 + 0j + 0 * FREQ
    line = (resistance - 1.0) + 1j * reactance
    code, out, err = run(write(tmp_path / "z.txt", emit, line), capsys)
    assert code == 0, err
    assert out.count("crosses zero") == 4
    assert figures(out)["margin_ohm"] == pytest.approx(2.0, abs=1e-12)


# No crossing
def test_no_crossing_gives_no_margin(tmp_path, capsys):
    emit = 6.0 + 1j * 2 * math.pi * FREQ * 20e-12
    line = 5.0 + 1j * 2 * math.pi * FREQ * 10e-12
    code, out, err = run(write(tmp_path / "z.txt", emit, line), capsys)
    assert code == 0, err
    values = figures(out)
    assert "margin_ohm" not in values and "margin_double_ohm" not in values
    assert "never crosses zero" in out and "cannot decide" in out
    assert values["emit_re_min_ohm"] == pytest.approx(6.0)


def test_lowest_emitter_resistance_and_its_frequency(tmp_path, capsys):
    emit = 8.0 - 10.0 * np.exp(-((FREQ - 130e9) / 20e9) ** 2) + 1j * 5.0
    line = 5.0 - 1j * 5.0 * FREQ / 200e9
    code, out, err = run(write(tmp_path / "z.txt", emit, line, emit2=emit - 1.0), capsys)
    assert code == 0, err
    values = figures(out)
    index = int(np.argmin(emit.real))
    assert values["emit_re_min_ohm"] == pytest.approx(emit.real[index], abs=1e-4)
    assert values["emit_re_min_ghz"] == pytest.approx(FREQ[index] / 1e9, abs=1e-3)
    assert values["emit_re_min_double_ohm"] == pytest.approx(emit.real[index] - 1.0, abs=1e-4)
    assert values["emit_re_min_ohm"] < 0


# Bad files fail loudly
def test_missing_file_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment, timeout=60)
    assert done.returncode != 0
    assert post.DATA in done.stderr and "=" not in done.stdout


def test_empty_file_fails(tmp_path, capsys):
    path = tmp_path / "z.txt"
    path.write_text("")
    code, out, err = run(path, capsys)
    assert code != 0
    assert "empty" in err and "=" not in out


@pytest.mark.parametrize("damage", ["word", "short_row", "nan", "truncated", "header", "complex"])
def test_garbled_file_fails(tmp_path, capsys, damage):
    omega = 2 * math.pi * FREQ
    path = write(tmp_path / "z.txt", 3.0 + 1j * omega * 40e-12, 4.0 + 1 / (1j * omega * 40e-15))
    lines = path.read_text().splitlines()
    if damage == "word":
        lines[100] = lines[100].replace(lines[100].split()[3], "garbage")
    elif damage == "short_row":
        lines[100] = " ".join(lines[100].split()[:-1])
    elif damage == "nan":
        lines[100] = lines[100].replace(lines[100].split()[1], "nan")
    elif damage == "truncated":
        lines = lines[:300]
    elif damage == "header":
        lines[0] = lines[0].replace("line_im", "line_x")
    elif damage == "complex":
        lines[0] = lines[0].replace("emit_im", "emit_re")
    path.write_text("\n".join(lines) + "\n")
    code, out, err = run(path, capsys)
    assert code != 0
    assert "cascode_post:" in err and "=" not in out


# A route change that never took
def test_identical_routes_fail(tmp_path, capsys):
    omega = 2 * math.pi * FREQ
    emit = 3.0 + 1j * omega * 40e-12
    line = 4.0 + 1 / (1j * omega * 40e-15)
    code, out, err = run(write(tmp_path / "z.txt", emit, line, emit2=emit, line2=line), capsys)
    assert code != 0
    assert "never changed" in err and "=" not in out


def test_a_change_in_the_line_curve_alone_counts(tmp_path, capsys):
    omega = 2 * math.pi * FREQ
    emit = 3.0 + 1j * omega * 40e-12
    line = 4.0 + 1 / (1j * omega * 40e-15)
    code, out, err = run(write(tmp_path / "z.txt", emit, line, emit2=emit, line2=line + 0.5), capsys)
    assert code == 0, err
    assert figures(out)["margin_double_ohm"] == pytest.approx(7.5, abs=1e-9)


def test_signoff_dir_is_the_default(tmp_path, monkeypatch, capsys):
    omega = 2 * math.pi * FREQ
    write(tmp_path / post.DATA, 3.0 + 1j * omega * 40e-12, 4.0 + 1 / (1j * omega * 40e-15))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["cascode_post.py"]) == 0
    assert figures(capsys.readouterr().out)["margin_ohm"] == pytest.approx(7.0, abs=1e-9)


# The driver's table from its two runs
driver_spec = importlib.util.spec_from_file_location("cascode", ROOT / "benches" / "cascode.py")
driver = importlib.util.module_from_spec(driver_spec)
driver_spec.loader.exec_module(driver)


def route_run(emit, line, freq=FREQ):
    return {"frequency": freq, "emit_re": emit.real, "emit_im": emit.imag, "line_re": line.real, "line_im": line.imag}


def test_the_runs_fill_their_own_columns(tmp_path, capsys):
    omega = 2 * math.pi * FREQ
    estimated = route_run(3.0 + 1j * omega * 40e-12, 4.0 + 1 / (1j * omega * 40e-15))
    doubled = route_run(2.0 + 1j * omega * 80e-12, 5.0 + 1 / (1j * omega * 40e-15))
    path = tmp_path / post.DATA
    driver.write_table(path, driver.merge([("estimated", estimated), ("doubled", doubled)]))
    data = post.read(path)
    assert data["emit_re"] == pytest.approx(3.0) and data["emit2_re"] == pytest.approx(2.0)
    assert data["line_re"] == pytest.approx(4.0) and data["line2_re"] == pytest.approx(5.0)
    assert data["emit2_im"] == pytest.approx(omega * 80e-12, rel=1e-9)
    code, out, err = run(path, capsys)
    assert code == 0, err
    values = figures(out)
    assert values["margin_ohm"] == pytest.approx(7.0, abs=1e-9)
    assert values["margin_double_ohm"] == pytest.approx(7.0, abs=1e-9)
    assert values["emit_re_min_double_ohm"] == pytest.approx(2.0, abs=1e-9)


def test_runs_on_other_frequencies_fail():
    omega = 2 * math.pi * FREQ
    emit, line = 3.0 + 1j * omega * 40e-12, 4.0 + 1 / (1j * omega * 40e-15)
    with pytest.raises(driver.BenchError, match="other frequencies"):
        driver.merge([("estimated", route_run(emit, line)), ("doubled", route_run(emit, line, FREQ * 1.01))])


def test_cascode_bench_outside_signoff_fails(tmp_path):
    environment = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "cascode.py")], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr and " = " not in done.stdout


class SilentDeck:
    """A deck whose ngspice run ends without writing its data."""

    def __init__(self, folder):
        self.folder, self.control, self.runs = folder, ["op"], []

    def run(self, name, params, control):
        self.runs.append((name, params, control))
        return "no data written\n"


def test_a_run_that_wrote_no_impedances_fails(tmp_path):
    (tmp_path / "cascode_doubled.txt").write_text("left from an earlier run\n")
    deck = SilentDeck(tmp_path)
    with pytest.raises(driver.BenchError, match="cascode_doubled.txt"):
        driver.run_route(deck, 2, "doubled")
    assert deck.runs == [("cascode_doubled", {"tie_scale": 2}, ["set route_data = cascode_doubled.txt", "op"])]

#!/usr/bin/env python3
"""Kick bench: common-mode ringing at the T3/T4 emitters after a short pulse, LO on, tie routes placed."""

import math
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import bench  # noqa: E402
from bench import DRIVE, STIMULUS, BenchError, show, transient, write_curve  # noqa: E402
from tools.tones import ToneError, read_wrdata  # noqa: E402

PERIOD = 1 / DRIVE["flo"]
KICK_AT = 42 * PERIOD
# Windows in LO periods after the kick
EARLY = (3, 23)
LATE = (42, 62)
STOP = KICK_AT + (LATE[1] + 1) * PERIOD
MAXSTEP = "0.1p"
GRID_STEP = PERIOD / 100
IF_OFF_DBM = -200.0

# 1 mA for 1 ps puts 1 fC into each emitter node and lifts their common mode by
# about 20 mV for that picosecond. At tt the early peak doubled within 5 % from
# 0.5 mA to 1 mA, so the response is near linear, and it stands some 60 dB over
# the floor of the difference, about 0.5 uV.
KICK_AMPS = 1e-3

# The LTE tolerance is lifted so that every step is the 0.1 ps maximum but at the
# breakpoints, which both runs share. The runs then take the same time points and
# their step errors cancel in the difference. With the usual step control the
# time points parted at the kick and left about 0.07 mV in the late window, as
# much as the ringing there.
STEP_OPTIONS = ".options trtol=1e3"

EMITTERS = ("v(xdut.emit_p)", "v(xdut.emit_n)")
TIE = "v(xdut.tie)"
SAVES = [*EMITTERS, TIE]


# Measurement

def read_run(path):
    """Waveforms of one run, which must hold every saved vector."""
    try:
        wave = read_wrdata(path)
    except ToneError as error:
        raise BenchError(str(error)) from None
    missing = [name for name in SAVES if name not in wave]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    if len(wave["time"]) < 4:
        raise BenchError(f"{path}: fewer than four time points")
    return wave


def resample(time_axis, values, grid):
    """values at the grid times, from a cubic through the four nearest samples.

    Where the runs' time points differ, a straight line between 0.1 ps steps
    would leave about half a percent of the LO's second harmonic at the
    emitters in the difference, more than the late ringing.
    """
    if grid[0] < time_axis[0] or grid[-1] > time_axis[-1]:
        raise BenchError(f"the run covers {time_axis[0]:.4g} to {time_axis[-1]:.4g} s, "
                         f"not {grid[0]:.4g} to {grid[-1]:.4g} s")
    first = np.clip(np.searchsorted(time_axis, grid) - 2, 0, len(time_axis) - 4)
    points = first[:, None] + np.arange(4)
    times, samples = time_axis[points], values[points]
    result = np.zeros_like(grid)
    for own in range(4):
        weight = np.ones_like(grid)
        for other in range(4):
            if other != own:
                weight *= (grid - times[:, other]) / (times[:, own] - times[:, other])
        result += weight * samples[:, own]
    return result


def common_mode(wave):
    return (wave[EMITTERS[0]] + wave[EMITTERS[1]]) / 2


def difference(off, on, start, stop):
    """(grid, emitter common mode, tie) of the kicked run less the quiet one, on a grid from start to stop."""
    grid = start + np.arange(int(round((stop - start) / GRID_STEP)) + 1) * GRID_STEP
    emitters = resample(on["time"], common_mode(on), grid) - resample(off["time"], common_mode(off), grid)
    tie = resample(on["time"], on[TIE], grid) - resample(off["time"], off[TIE], grid)
    return grid, emitters, tie


def window_peak(time_axis, values, first, last):
    inside = (time_axis >= first) & (time_axis <= last)
    if inside.sum() < 10:
        raise BenchError(f"fewer than ten points from {first:.4g} to {last:.4g} s")
    return float(np.max(np.abs(values[inside])))


def decay_db(early, late):
    """Late peak over early peak in dB, negative for ringing that dies away."""
    if not (early > 0 and late > 0 and math.isfinite(early) and math.isfinite(late)):
        raise BenchError(f"no decay from peaks of {early:.4g} and {late:.4g} V")
    return 20 * math.log10(late / early)


def ring_figures(off, on, kick_at=KICK_AT, period=PERIOD):
    """Early peak and decay of the emitter common mode and of the tie, and the difference curves."""
    early = (kick_at + EARLY[0] * period, kick_at + EARLY[1] * period)
    late = (kick_at + LATE[0] * period, kick_at + LATE[1] * period)
    grid, emitters, tie = difference(off, on, kick_at, late[1])
    figures = {}
    for name, values in (("ring", emitters), ("tie", tie)):
        first, last = window_peak(grid, values, *early), window_peak(grid, values, *late)
        figures[f"{name}_early_mv"] = first * 1e3
        figures[f"{name}_late_mv"] = last * 1e3
        figures[f"{name}_decay_db"] = decay_db(first, last)
    return figures, (grid - kick_at, emitters, tie)


# Runs

def run(folder):
    deck = bench.Deck("kick", folder)
    params = STIMULUS | DRIVE | {"pif": IF_OFF_DBM, "tkick": KICK_AT}
    waves = {}
    for tag, amps in (("off", 0.0), ("on", KICK_AMPS)):
        data = folder / f"kick_{tag}.txt"
        data.unlink(missing_ok=True)
        deck.run(f"kick_{tag}", params | {"kick": amps}, transient(MAXSTEP, f"{STOP:.6g}", SAVES, data.name, MAXSTEP),
                 [STEP_OPTIONS])
        waves[tag] = read_run(data)
    if not np.array_equal(waves["off"]["time"], waves["on"]["time"]):
        print("# the two runs took different time points, so their step errors do not cancel")

    figures, (after, emitters, tie) = ring_figures(waves["off"], waves["on"])
    write_curve(folder / "kick_ring.csv", ("t_ps", "emit_cm_mv", "tie_mv"),
                [(when * 1e12, emitter * 1e3, node * 1e3) for when, emitter, node in zip(after, emitters, tie)])
    print(f"# emitters: early {figures['ring_early_mv']:.5f} mV, late {figures['ring_late_mv']:.5f} mV")
    print(f"# tie: early {figures['tie_early_mv']:.5f} mV, late {figures['tie_late_mv']:.5f} mV, "
          f"{figures['tie_decay_db']:.2f} dB")
    show("ring_early_mv", figures["ring_early_mv"])
    show("ring_decay_db", figures["ring_decay_db"])


def main():
    started = time.process_time()
    try:
        run(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except BenchError as error:
        print(f"kick: {error}", file=sys.stderr)
        return 1
    bench.print_cpu(started)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Wake bench: power-down, two EN bursts with the timer in the run, and the settled gain.

The final gain comes from a run settled as conv's is. One transient then runs
with the timer acting in it: operation, 9.7 ns of power-down, a burst with EN
rising 60 ps before a CLK edge, a 2 ns gap with CLK stopped, and a second burst
with EN rising 60 ps after a CLK edge. The first burst gives the earliest READY,
against which the settled gain is judged, and the second the latest. The LO runs
from 1 ns before each EN rise to the end of that burst's gain trace, so ngspice
can take long steps in power-down and while the timer counts. Each trace must
end with the gain held within 1 dB of the final gain for 1 ns, or the run
repeats with longer traces.
"""

import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench  # noqa: E402
import steady  # noqa: E402
from bench import DRIVE, STIMULUS, BenchError, show, transient  # noqa: E402
from tools.tones import ToneError, read_wrdata, tone_powers  # noqa: E402

WINDOW = 0.5e-9
STEP = 0.25e-9
WITHIN_DB = 1.0
HOLD = 1e-9
FLO, FIF, PIF = DRIVE["flo"], DRIVE["fif"], DRIVE["pif"]

EDGE1 = 10e-9
EDGE2 = 40e-9
# EN ramps start 60 ps before edge1 and 60 ps after edge2 (75 ps ramps against
# CLK's 75 ps), so burst 1 gives the earliest READY and burst 2 the latest.
EN_SHIFT = (-60e-12, 60e-12)
LO_LEAD = 1.0e-9
# The held LO starts once CLK has stopped, because an LO on across the last CLK
# edge of operation stalls ngspice (timestep too small in the mirror's cascode unit).
LO_HELD_FROM = 2.7e-9
TRACES = (7.75e-9, 5.85e-9)
TRACE_MAX = 24e-9
TRACE_MORE = 4e-9
READY_WAIT = 17e-9
# The settled run takes 0.2 ps, not conv's 0.1 ps. The trace's own step reads the
# gain as a 0.2 ps run does, 0.18 dB under a 0.1 ps run, and the band is relative.
MAXSTEP = "0.2p"
CLK_PERIOD = 5e-9
# CLK stops 0.15 ns after EN falls into power-down, so no clock edge lands in the
# first nanoseconds of power-down. The 2.5 ns edge there stalled ngspice at ff_hot
# (timestep too small in a mirror reference unit, whose emitter then floats).
CLK_STOP = 0.35e-9
GUARD = (1.5e-12, 120e-12)
GUARD_STEP = 3e-12


class WakeError(Exception):
    pass


# Timeline

def timeline(traces, held=False):
    """Deck parameters for bursts at CLK edges EDGE1 and EDGE2, traced for traces[0] and traces[1].

    With held, the LO stays on from early power-down to the end of burst 2's trace.
    """
    lo2_off = EDGE2 + traces[1]
    edges = {"edge1": EDGE1, "edge2": EDGE2, "en1": EDGE1 + EN_SHIFT[0], "en2": EDGE2 + EN_SHIFT[1]}
    if held:
        return DRIVE | edges | {"lo_lead": edges["en1"] - LO_HELD_FROM, "lo1_off": lo2_off, "lo2_off": lo2_off}
    return DRIVE | edges | {"lo_lead": LO_LEAD, "lo1_off": EDGE1 + traces[0], "lo2_off": lo2_off}


# Measurement

def rising_edges(time_axis, values, level):
    """Times where values cross level going up, linearly interpolated."""
    above = values >= level
    index = np.flatnonzero(~above[:-1] & above[1:])
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time_axis[index] + share * (time_axis[index + 1] - time_axis[index])


def gain_trace(wave, start, stop):
    """(window ends, conversion gain in dB) for windows stepped from start until stop."""
    ends, gains = [], []
    first = start
    while first + WINDOW <= stop + 1e-15:
        power = tone_powers(wave, "v(rf)", first, WINDOW, 50.0, {"rf": FLO - FIF})
        ends.append(first + WINDOW)
        gains.append(power["rf"] - PIF)
        first += STEP
    if len(gains) < 2:
        raise WakeError(f"burst from {start * 1e9:.2f} ns holds fewer than two windows")
    return np.array(ends), np.array(gains)


def settle_time(ends, gains, final, start):
    """Time after start from which every window lies within WITHIN_DB of final, None if the last does not."""
    outside = np.flatnonzero(np.abs(gains - final) > WITHIN_DB)
    if outside.size == 0:
        return ends[0] - start
    if outside[-1] == len(gains) - 1:
        return None
    return ends[outside[-1] + 1] - start


def clock_lead(enable, clocks):
    later = clocks[clocks > enable]
    if later.size == 0:
        raise WakeError(f"no CLK edge after EN at {enable * 1e9:.3f} ns")
    return later[0] - enable


def vector(wave, name):
    if name not in wave:
        raise WakeError(f"the waveform has no {name}")
    return wave[name]


def measure(wave, vddl, final, stops):
    """Wake-up time, READY and margin of each burst, traced from its EN rise to its stop."""
    time_axis = vector(wave, "time")
    enables, readies, clocks = (rising_edges(time_axis, vector(wave, name), vddl / 2)
                                for name in ("v(en)", "v(ready)", "v(clk)"))
    if len(enables) != len(stops):
        raise WakeError(f"expected {len(stops)} EN bursts, found {len(enables)}")
    bursts = []
    for number, (start, stop) in enumerate(zip(enables, stops)):
        ends, gains = gain_trace(wave, start, stop)
        wake = settle_time(ends, gains, final, start)
        held = 0.0 if wake is None else ends[-1] - start - wake
        after = readies[readies > start]
        if after.size == 0 or (number + 1 < len(enables) and after[0] > enables[number + 1]):
            raise WakeError(f"READY never rose in burst {number + 1}")
        bursts.append({"enable": start, "wake": wake, "held": held, "ready": after[0] - start,
                       "lead": clock_lead(start, clocks), "last_db": gains[-1], "ends": ends - start, "gains": gains})
    return bursts


def summary(bursts):
    late = [number + 1 for number, burst in enumerate(bursts) if burst["wake"] is None]
    if late:
        raise WakeError(f"burst {late[0]} never comes within {WITHIN_DB} dB of the final gain")
    return {"t_wake_ns": max(burst["wake"] for burst in bursts) * 1e9,
            "ready_margin_ns": min(burst["ready"] - burst["wake"] for burst in bursts) * 1e9,
            "ready_latest_ns": max(burst["ready"] for burst in bursts) * 1e9}


def short_traces(bursts):
    """Bursts whose gain has not stayed within the band for HOLD before its trace ends."""
    return [number + 1 for number, burst in enumerate(bursts) if burst["held"] < HOLD - 1e-15]


def longer_traces(traces, bursts):
    """Traces for a repeat run: a settled burst gets the hold it lacked and 0.5 ns more, an unsettled one TRACE_MORE."""
    longer = []
    for trace, burst in zip(traces, bursts):
        if burst["wake"] is None:
            trace += TRACE_MORE
        elif burst["held"] < HOLD - 1e-15:
            trace += HOLD - burst["held"] + 0.5e-9
        longer.append(trace)
    return tuple(longer)


# Runs

def lo_windows(params):
    return [(params["en1"] - 50e-12 - params["lo_lead"], params["lo1_off"] + 50e-12),
            (params["en2"] - 50e-12 - params["lo_lead"], params["lo2_off"] + 50e-12)]


def logic_transitions(params, stop):
    """Start times of every EN and CLK ramp, the CLK only while its gate is on."""
    edge1, edge2 = params["edge1"], params["edge2"]
    enables = [0.2e-9, CLK_STOP, params["en1"], edge2 - 2.06e-9, params["en2"]]
    running = [(0.0, CLK_STOP), (edge1 - 0.45e-9, edge2 - 2.1e-9), (edge2 - 0.45e-9, stop)]
    clocks = [period * CLK_PERIOD + shift for period in range(int(stop / CLK_PERIOD) + 1) for shift in (0.0, CLK_PERIOD / 2)]
    return sorted(enables + [edge for edge in clocks if any(first <= edge < last for first, last in running)])


def guard_corners(params, stop):
    """PWL corners that hold short steps where the timer sees an edge and the LO is off."""
    corners = set()
    for start in logic_transitions(params, stop):
        for tick in np.arange(GUARD[0], GUARD[1], GUARD_STEP):
            corner = round((start + tick) / 1e-15) * 1e-15
            if 0 < corner < stop and not any(first <= corner <= last for first, last in lo_windows(params)):
                corners.add(corner)
    return sorted(corners)


def guard_source(corners):
    points = [f"{corner:.6g} {index % 2}m" for index, corner in enumerate(corners)]
    lines = ["vguard guard 0 pwl(0 0m"]
    lines += ["+ " + " ".join(points[first:first + 8]) for first in range(0, len(points), 8)]
    lines[-1] += ")"
    return lines + ["rguard guard 0 1meg"]


def wake_run(deck, params, tag):
    saves = ["v(rf)", "v(en)", "v(clk)", "v(ready)", "v(xdut.coll_p)", "v(xdut.coll_n)", f"v({deck.mid})",
             "v(xdut.vcas)"]
    stop = max(params["edge2"] + READY_WAIT, params["lo2_off"] + 0.5e-9)
    # The timer's Icarus image cannot step back, so a step that ngspice rejects
    # after the timer has seen an edge is an error (time reversal in the shim).
    # PWL corners every 3 ps for 120 ps after each EN and CLK edge keep the steps
    # short there, where the LO is off and the steps would otherwise be long. They
    # sit 1.5 ps off the sources' own corners, since two breakpoints at one time
    # stalled the mirror's cascode unit (timestep too small at the 2.5 ns CLK edge).
    extra = guard_source(guard_corners(params, stop)) + [".options reltol=1e-3"]
    # The step is left to the truncation error, which holds 0.16 ps with the
    # LO on (0.3 ps at most) and lets the LO-off stretches run at up to 20 ps.
    control = transient("1p", f"{stop:.6g}", saves, f"{tag}_wave.txt", "20p")
    deck.run(tag, STIMULUS | params, control, extra)
    wave = read_wrdata(deck.folder / f"{tag}_wave.txt")
    vce = max(float(np.max(vector(wave, name))) for name in saves[4:7])
    return wave, vce, float(np.max(vector(wave, "v(xdut.vcas)")))


def settled_point(folder):
    """Gain, drift and largest voltages of a run settled the way conv's is, at the wake drive."""
    deck = steady.Deck("conv", folder, MAXSTEP)
    saves = ["v(rf)", "v(xdut.coll_p)", "v(xdut.coll_n)", f"v({deck.mid})", "v(xdut.vcas)"]
    wave = deck.settled(DRIVE, "final", saves)
    first, _ = steady.conversion(wave, DRIVE, steady.SETTLE)
    gain, _ = steady.conversion(wave, DRIVE, steady.SETTLE + steady.DRIFT_GAP)
    return {"cg_db": gain, "drift_db": gain - first, "vce": max(float(np.max(vector(wave, name))) for name in saves[1:4]),
            "vcas": float(np.max(vector(wave, "v(xdut.vcas)")))}


def report(bursts):
    for number, burst in enumerate(bursts):
        if burst["wake"] is None:
            settled = f"gain not within {WITHIN_DB} dB by the end of its trace"
        else:
            settled = f"gain within {WITHIN_DB} dB after {burst['wake'] * 1e9:.2f} ns and held {burst['held'] * 1e9:.2f} ns"
        print(f"# burst {number + 1}: EN at {burst['enable'] * 1e9:.3f} ns, {burst['lead'] * 1e12:.0f} ps before the next CLK edge, "
              f"{settled}, READY after {burst['ready'] * 1e9:.2f} ns, last window {burst['last_db']:.2f} dB")


def write_traces(path, bursts, final):
    """Gain of every window against its end after EN, for the datasheet's wake-up plot."""
    lines = ["burst,after_en_ns,gain_db,final_db,ready_ns"]
    for number, burst in enumerate(bursts):
        lines += [f"{number + 1},{end * 1e9:.4f},{gain:.4f},{final:.4f},{burst['ready'] * 1e9:.4f}"
                  for end, gain in zip(burst["ends"], burst["gains"])]
    path.write_text("\n".join(lines) + "\n")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    held = os.environ.get("WAKE_LO_HELD") == "1"
    started = time.process_time()
    try:
        vddl = float(os.environ["SIGNOFF_VDDL"])
    except (KeyError, ValueError) as error:
        print(f"wake: SIGNOFF_VDDL missing or not a number: {error}", file=sys.stderr)
        return 1
    try:
        point = settled_point(folder)
        show("drift_db", point["drift_db"])
        settled = steady.drift_ok(point, "final")
        deck = steady.Deck("wake", folder, MAXSTEP)
        traces = TRACES
        while True:
            params = timeline(traces, held)
            wave, vce, vcas = wake_run(deck, params, "wake")
            if not settled:
                break
            bursts = measure(wave, vddl, point["cg_db"], [EDGE1 + traces[0], EDGE2 + traces[1]])
            report(bursts)
            late = short_traces(bursts)
            if not late:
                break
            if max(traces) + TRACE_MORE > TRACE_MAX:
                raise WakeError(f"burst {late[0]} holds its gain for less than {HOLD * 1e9:.1f} ns "
                                f"in a {traces[late[0] - 1] * 1e9:.2f} ns trace")
            traces = longer_traces(traces, bursts)
            print(f"# burst {late[0]} settled late in its trace, so the run repeats with traces of "
                  f"{traces[0] * 1e9:.2f} and {traces[1] * 1e9:.2f} ns")
        if settled:
            write_traces(folder / "wake_trace.csv", bursts, point["cg_db"])
            show("cg_final_db", point["cg_db"])
            show("vce_ce_max_v", max(vce, point["vce"]))
            show("vcas_max_v", max(vcas, point["vcas"]))
            for name, value in summary(bursts).items():
                show(name, value)
    except (BenchError, ToneError, WakeError) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    bench.print_cpu(started)
    return 0


if __name__ == "__main__":
    sys.exit(main())

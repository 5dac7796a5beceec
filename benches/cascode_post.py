#!/usr/bin/env python3
"""Figures of the cascode bench from the impedances that its runs wrote."""

import math
import os
import sys
from pathlib import Path

import numpy as np

DATA = "cascode_z.txt"
BAND = (1e9, 400e9)
STEP = 10 ** (1 / 100)
# figure tag, emitter and line columns, route
ROUTES = (("", "emit", "line", "estimated route"), ("double_", "emit2", "line2", "doubled route"))
COLUMNS = ("frequency", "emit_re", "emit_im", "line_re", "line_im",
           "emit2_re", "emit2_im", "line2_re", "line2_im")


class DataError(Exception):
    pass


def read(path, columns=COLUMNS):
    """{column: array} from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise DataError(f"{path}: cannot read: {error}") from None
    if not lines:
        raise DataError(f"{path}: empty file")
    names = lines[0]
    missing = [name for name in columns if name not in names]
    if missing or len(set(names)) != len(names):
        raise DataError(f"{path}: header {' '.join(names)!r} does not name each of {' '.join(columns)} once")
    if len(lines) < 3:
        raise DataError(f"{path}: fewer than two data rows")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path}: row {number} is garbled: {' '.join(fields)!r}") from None
        if len(values) != len(names) or not all(map(math.isfinite, values)):
            raise DataError(f"{path}: row {number} is garbled: {' '.join(fields)!r}")
        rows.append(values)
    table = np.array(rows)
    data = {name: table[:, index] for index, name in enumerate(names)}

    freq = data["frequency"]
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0) or np.any(freq[1:] / freq[:-1] > STEP * (1 + 1e-6)):
        raise DataError(f"{path}: the frequencies must rise with at least 100 points a decade")
    if freq[0] > BAND[0] * (1 + 1e-6) or freq[-1] < BAND[1] * (1 - 1e-6):
        raise DataError(f"{path}: the sweep runs {freq[0] / 1e9:.3g} to {freq[-1] / 1e9:.3g} GHz, "
                        f"short of {BAND[0] / 1e9:.0f} to {BAND[1] / 1e9:.0f} GHz")
    return data


def check_routes_differ(data):
    """Fails when the doubled route left every impedance as it was, as a change that never took would."""
    for tag, emit, line, label in ROUTES[1:]:
        for base, doubled in ((f"{ROUTES[0][1]}_re", f"{emit}_re"), (f"{ROUTES[0][1]}_im", f"{emit}_im"),
                              (f"{ROUTES[0][2]}_re", f"{line}_re"), (f"{ROUTES[0][2]}_im", f"{line}_im")):
            scale = 1e-9 * (np.max(np.abs(data[base])) + 1.0)
            if np.max(np.abs(data[base] - data[doubled])) > scale:
                return
        raise DataError(f"the {label} impedances repeat those of the {ROUTES[0][3]}, so the route was never changed")


def crossings(freq, reactance, resistance):
    """[(frequency, resistance)] wherever the reactance crosses or touches zero, interpolated linearly."""
    found = []
    for index in range(len(freq)):
        if reactance[index] == 0:
            found.append((freq[index], resistance[index]))
        elif index + 1 < len(freq) and reactance[index] * reactance[index + 1] < 0:
            share = reactance[index] / (reactance[index] - reactance[index + 1])
            found.append((freq[index] + share * (freq[index + 1] - freq[index]),
                          resistance[index] + share * (resistance[index + 1] - resistance[index])))
    return found


def route_figures(data, tag, emit, line, label):
    """Figures and log lines for one route inductance."""
    freq = data["frequency"]
    inside = (freq >= BAND[0] * (1 - 1e-6)) & (freq <= BAND[1] * (1 + 1e-6))
    freq = freq[inside]
    emit_re, emit_im = data[f"{emit}_re"][inside], data[f"{emit}_im"][inside]
    line_re, line_im = data[f"{line}_re"][inside], data[f"{line}_im"][inside]

    figures, notes = {}, []
    loop = crossings(freq, emit_im + line_im, emit_re + line_re)
    for where, resistance in loop:
        notes.append(f"# {label}: Im(Z_emit + Z_line) crosses zero at {where / 1e9:.2f} GHz, Re {resistance:.3f} ohm")
    if loop:
        figures[f"margin_{tag}ohm"] = min(resistance for _, resistance in loop)
    else:
        notes.append(f"# {label}: Im(Z_emit + Z_line) never crosses zero in 1-400 GHz, "
                     f"so the loop check cannot decide and margin_{tag}ohm is not given")
    lowest = int(np.argmin(emit_re))
    figures[f"emit_re_min_{tag}ohm"] = emit_re[lowest]
    figures[f"emit_re_min_{tag}ghz"] = freq[lowest] / 1e9
    return figures, notes


def main(argv):
    if len(argv) > 1:
        path = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / DATA
    else:
        print("cascode_post: give the data file or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        data = read(path)
        check_routes_differ(data)
    except DataError as error:
        print(f"cascode_post: {error}", file=sys.stderr)
        return 1
    for route in ROUTES:
        figures, notes = route_figures(data, *route)
        print("\n".join(notes))
        for name, value in figures.items():
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

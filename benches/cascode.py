#!/usr/bin/env python3
"""Cascode bench: common-mode impedance at the T3/T4 emitters, with the tie route as estimated and doubled."""

import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench  # noqa: E402
import cascode_post  # noqa: E402
from bench import BenchError  # noqa: E402

# Route scale, run tag and the columns that the run fills in cascode_z.txt
RUNS = ((1, "estimated", ("emit", "line")), (2, "doubled", ("emit2", "line2")))
RUN_COLUMNS = ("frequency", "emit_re", "emit_im", "line_re", "line_im")


def run_route(deck, scale, tag):
    """Impedances of one run, from the base current search through both AC sweeps."""
    data = deck.folder / f"cascode_{tag}.txt"
    data.unlink(missing_ok=True)
    text = deck.run(f"cascode_{tag}", {"tie_scale": scale}, [f"set route_data = {data.name}"] + deck.control)
    for line in text.splitlines():
        if line.strip().startswith(("base_inject_ua", "collector_ma")):
            print(f"# {tag} route: {line.strip()}")
    try:
        return cascode_post.read(data, RUN_COLUMNS)
    except cascode_post.DataError as error:
        raise BenchError(str(error)) from None


def merge(runs):
    """Columns of cascode_z.txt from the runs, which must share their frequencies."""
    first = runs[0][1]["frequency"]
    columns = {"frequency": first}
    for (_, _, (emit, line)), (tag, data) in zip(RUNS, runs):
        if data["frequency"].shape != first.shape or np.any(np.abs(data["frequency"] / first - 1) > 1e-9):
            raise BenchError(f"the {tag} run swept other frequencies than the {runs[0][0]} run")
        for name, source in ((emit, "emit"), (line, "line")):
            for part in ("re", "im"):
                columns[f"{name}_{part}"] = data[f"{source}_{part}"]
    return columns


def write_table(path, columns):
    names = list(cascode_post.COLUMNS)
    rows = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row)
                                for row in zip(*(columns[name] for name in names))]
    Path(path).write_text("\n".join(rows) + "\n")


def main():
    started = time.process_time()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        deck = bench.Deck("cascode", folder)
        runs = [(tag, run_route(deck, scale, tag)) for scale, tag, _ in RUNS]
        path = folder / cascode_post.DATA
        write_table(path, merge(runs))
    except BenchError as error:
        print(f"cascode: {error}", file=sys.stderr)
        return 1
    code = cascode_post.main(["cascode_post.py", str(path)])
    if code == 0:
        bench.print_cpu(started)
    return code


if __name__ == "__main__":
    sys.exit(main())

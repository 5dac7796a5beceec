#!/usr/bin/env python3
"""Power-down bench: runs benches/pdn.sp, whose own .control block reads the supply currents."""

import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench  # noqa: E402
from bench import DRIVE, STIMULUS, BenchError  # noqa: E402

FIGURES = ("idd_ua", "idd_lo_off_ua", "iddl_ua")
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(text):
    """{name: text} of the figures that the deck printed, each once at most, as ngspice printed them."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match[1] in FIGURES:
            if match[1] in found:
                raise BenchError(f"the deck printed {match[1]} twice")
            try:
                float(match[2])
            except ValueError:
                raise BenchError(f"unreadable figure: {line.strip()}") from None
            found[match[1]] = match[2]
    return found


def main():
    started = time.process_time()
    try:
        deck = bench.Deck("pdn", Path(os.environ.get("SIGNOFF_DIR", ".")))
        text = deck.run("pdn", STIMULUS | DRIVE)
        for line in text.splitlines():
            if line.startswith("pdn: "):
                print(f"# {line[5:]}")
        for name, value in figures(text).items():
            print(f"{name} = {value}")
    except BenchError as error:
        print(f"pdn: {error}", file=sys.stderr)
        return 1
    bench.print_cpu(started)
    return 0


if __name__ == "__main__":
    sys.exit(main())

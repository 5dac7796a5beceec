#!/usr/bin/env python3
"""LO leakage of the worst mismatch sample with one group of devices mismatched at a time."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = ("npn13g2", "cap_cmim", "rppd", "sg13_")

# Every device of circuits/ falls in one group, by its instance name
GROUPS = {
    "t12": lambda name: name.startswith(("xt1_", "xt2_")),
    "t34": lambda name: name.startswith(("xt3_", "xt4_")),
}


def group_of(name):
    return next((group for group, member in GROUPS.items() if member(name)), "rest")


def quiet_others(text, keep):
    """The netlist with mm_ok=0 on every device outside the group keep."""
    out = []
    for line in text.splitlines():
        head, sep, tail = line.partition("$")
        words = head.split()
        if words and words[0].lower().startswith("x") and any(word.lower().startswith(MODELS) for word in words[1:]):
            if group_of(words[0].lower()) != keep:
                line = f"{head.rstrip()} mm_ok=0 {sep}{tail}".rstrip()
        out.append(line)
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("group", choices=[*GROUPS, "rest"])
    parser.add_argument("--corner", default="ff_hot")
    parser.add_argument("--samples", default="20")
    parser.add_argument("--jobs", default="4")
    args = parser.parse_args()

    # The schematic copy: the drawn core's extraction would not carry mm_ok
    copy = ROOT / "build" / "studies" / f"split_{args.group}"
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git"))
    for built in ("rtl", "model"):
        shutil.copytree(ROOT / "build" / built, copy / "build" / built)
    for path in (copy / "circuits").glob("*.sp"):
        path.write_text(quiet_others(path.read_text(), args.group))

    done = subprocess.run(["signoff", "sim", "signoff/upconverter.toml", "conv", "--schematic", "--corner", args.corner,
                           "--samples", args.samples, "-j", args.jobs], cwd=copy, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    found = re.findall(r"lo_dbm=(-?[\d.]+)\.\.(-?[\d.]+)", done.stdout)
    if not found:
        print(f"mismatch_split: no lo_dbm range in the output of the {args.group} run", file=sys.stderr)
        return 1
    print(f"group {args.group} at {args.corner}: LO at the RF port from {found[0][0]} to {found[0][1]} dBm")
    return 0


if __name__ == "__main__":
    sys.exit(main())

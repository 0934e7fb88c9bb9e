# Bench accuracy study

"""Hold the figures of two signoff spec folders against each other, for the accuracy table of the README.

Each run folder of a signoff spec check keeps the figures that pewit/spectrum.py printed in post.log. This
study reads them from an old and a new spec folder of the same extracted netlist, pairs them by bench, run
and the order in which they were printed, and checks each difference against its bound. It first checks that
both folders simulated the same netlist, apart from the title line of cells.spice. The leakage is judged on
the samples named on the command line, and the largest difference over all samples is printed beside them.

Run from the repository root: .venv/bin/python studies/bench_accuracy.py OLD_SPEC NEW_SPEC
[--corner tt --corner slow_hot] [--sample 4 --sample 1 --sample 2]
"""

import argparse
import re
import sys
from pathlib import Path

# Bounds on the difference of each figure, in dB, V, or as a share of the old figure
BOUNDS = {
    "gain_db": (0.05, False),
    "ip1db_dbm": (0.1, False),
    "vce_max_v": (0.005, False),
    "if_bw_ghz": (0.02, True),
    "idd_ma": (0.005, True),
    "lo_leakage_dbc": (0.5, False),
}
BENCHES = ("conversion", "compression", "supply", "ifbw")


def figures(run):
    """The (name, value) pairs that a run's post script printed, in order."""
    path = run / "post.log"
    if not path.is_file():
        raise SystemExit(f"bench_accuracy: {path} is missing")
    found = []
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            try:
                found.append((match.group(1), float(match.group(2))))
            except ValueError:
                raise SystemExit(f"bench_accuracy: {path} has a figure that is not a number: {line}") from None
    if not found:
        raise SystemExit(f"bench_accuracy: {path} holds no figure")
    return found


def same_netlist(old, new):
    """Whether two run folders simulated the same cells, apart from the title line."""
    texts = [(run / "cells.spice").read_text().split("\n", 1)[1] for run in (old, new)]
    return texts[0] == texts[1]


def compare(old, new, place):
    """Rows of (place, figure, old, new, difference, bound, holds) for the bounded figures of two runs."""
    if not same_netlist(old, new):
        raise SystemExit(f"bench_accuracy: {place} simulated two different netlists")
    before, after = figures(old), figures(new)
    if [name for name, _ in before] != [name for name, _ in after]:
        raise SystemExit(f"bench_accuracy: {place} printed other figures in the two folders")
    rows = []
    counts = {}
    for (name, first), (_, second) in zip(before, after):
        counts[name] = counts.get(name, 0) + 1
        if name not in BOUNDS:
            continue
        bound, relative = BOUNDS[name]
        difference = (second - first) / abs(first) if relative else second - first
        rows.append((place, f"{name} {counts[name]}", first, second, difference, bound, relative,
                     abs(difference) <= bound))
    return rows


def line(row):
    place, name, first, second, difference, bound, relative, holds = row
    apart = f"{difference * 100:+.3f}% of {bound * 100:g}%" if relative else f"{difference:+.4f} of {bound:g}"
    return f"| {place} | {name} | {first:.6g} | {second:.6g} | {apart} | {'holds' if holds else 'MOVED'} |"


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("old", type=Path)
    parser.add_argument("new", type=Path)
    parser.add_argument("--corner", action="append")
    parser.add_argument("--sample", action="append", type=int)
    arguments = parser.parse_args()
    corners = arguments.corner or ["tt", "slow_hot"]
    samples = arguments.sample or [4, 1, 2]

    rows = []
    for bench in BENCHES:
        for corner in corners:
            print(f"bench_accuracy: reading {bench} at {corner}", file=sys.stderr)
            rows += compare(arguments.old / bench / corner, arguments.new / bench / corner, f"{bench} {corner}")
    for sample in samples:
        run = f"tt_sample_{sample}"
        print(f"bench_accuracy: reading leakage {run}", file=sys.stderr)
        rows += compare(arguments.old / "leakage" / run, arguments.new / "leakage" / run, f"leakage {run}")

    # Report the largest leakage move over every sample beside the named ones
    every = []
    for run in sorted((arguments.old / "leakage").glob("tt_sample_*")):
        every += compare(run, arguments.new / "leakage" / run.name, f"leakage {run.name}")
    print("| Run | Figure | Old | New | Moved, of its bound | Verdict |")
    print("|---|---|---|---|---|---|")
    for row in rows:
        print(line(row))
    worst = max(every, key=lambda row: abs(row[4]))
    print(f"bench_accuracy: over all {len(every) // 3} leakage samples the largest move is {worst[4]:+.3f} dB, "
          f"{worst[0]} {worst[1]}, {worst[2]:.2f} to {worst[3]:.2f} dBc")
    moved = [row for row in rows if not row[7]]
    print(f"bench_accuracy: {len(rows) - len(moved)} of {len(rows)} figures hold their bounds")
    return 1 if moved else 0


if __name__ == "__main__":
    sys.exit(main())

# IF group search

"""Split the IF points of the bandwidth bench into the fewest groups that can each run as one multi-tone
transient, for the tone plan in pewit/spectrum.py and benches/ifbw.sp.

A group is allowed when no second- or third-order product of its RF tones lands on one of its IFs or on the
LO, as pewit.spectrum.collisions decides. The search places the points in a shuffled order, each in the first
group that stays allowed, over a fixed count of seeded shuffles, and keeps the split with the fewest groups and,
among those, the smallest largest group.

Run from the repository root: .venv/bin/python studies/if_groups.py
"""

import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pewit import spectrum  # noqa: E402

SHUFFLES = 1000
SEED = 1


def split(points, generator):
    """One greedy split of the points in a shuffled order."""
    order = list(points)
    generator.shuffle(order)
    groups = []
    for point in order:
        for group in groups:
            if not spectrum.collisions(group + [point]):
                group.append(point)
                break
        else:
            groups.append([point])
    return sorted((sorted(group) for group in groups), key=lambda group: (-len(group), group))


def main():
    generator = random.Random(SEED)
    best = None
    print(f"if_groups: {SHUFFLES} shuffles of {len(spectrum.IF_POINTS)} IF points, seed {SEED}", flush=True)
    for shuffle in range(SHUFFLES):
        groups = split(spectrum.IF_POINTS, generator)
        score = (len(groups), max(len(group) for group in groups))
        if best is None or score < best[0]:
            best = (score, groups)
            print(f"if_groups: shuffle {shuffle} gives {score[0]} groups of at most {score[1]}", flush=True)
    for group in best[1]:
        print("(" + ", ".join(f"{point:g}" for point in group) + "),")


if __name__ == "__main__":
    main()

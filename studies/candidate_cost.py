# Full candidate cost

"""Evaluate the committed sizing once with the whole evaluation of design/space.toml and print the
processor time of every run, for the optimiser's count budget in the README.

Run from the repository root: .venv/bin/python studies/candidate_cost.py
"""

import collections
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pewit import evaluate, space  # noqa: E402

FOLDER = Path("build/studies/candidate_cost")


def main():
    space_ = space.check_mixer(space.read("design/space.toml"))
    row_list = evaluate.mixer_rows(space_)
    settings = evaluate.settings(space_)
    cores = len(os.sched_getaffinity(0))
    evaluator = evaluate.Evaluator(space_, row_list, FOLDER, cores, settings)
    point = space.mixer_point(evaluator.start)
    print(f"cost: the committed sizing on {cores} cores, corners {', '.join(settings.corners)}, "
          f"{settings.samples} leakage seeds", flush=True)

    # Evaluate the one candidate
    began = time.monotonic()
    try:
        candidate, = evaluator.batch([(1, "cost", point)])
    finally:
        evaluator.close()
    wall = time.monotonic() - began
    if candidate.reason:
        print(f"cost: the committed sizing was rejected: {candidate.reason}")
        return 1

    # Sum the runs by bench
    totals = collections.defaultdict(list)
    for name, place, seconds in candidate.details["times"]:
        totals[name.split("_part")[0]].append(seconds)
        print(f"cost: {name:<12} {place:<10} {seconds:7.1f} s")
    print("cost: bench        runs   processor s")
    for name, values in totals.items():
        print(f"cost: {name:<12} {len(values):4d} {sum(values):11.0f}")
    print(f"cost: all runs {sum(sum(values) for values in totals.values()):.0f} processor s, wall {wall:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Leakage seeds of the pick against signoff

"""Hold the optimiser's 40 leakage seeds of its pick against a full 40-sample signoff sim of the same
schematic, seed by seed.

The evaluator runs the leakage seeds worst first and stops a candidate at the first chunk that misses, so
its seed N must draw the mismatch of signoff's sample N. A pick held every row on the schematic, so all 40
of its seeds ran. This study runs `signoff sim signoff/mixer.toml leakage --schematic` on the candidate's
netlist and compares each seed at each LO point. By default the netlist is the committed one, which must then
be the candidate's. --build names another build folder with the candidate's netlist/mixer.spice, such as the
one that the final stage prepared.

Run from the repository root:
.venv/bin/python studies/seed_check.py build/optimise/trials.jsonl CANDIDATE [--build FOLDER]
"""

import argparse
import json
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pewit import crossings, evaluate  # noqa: E402

ROW = "lo_leakage"
OUT = Path("build/studies/seed_check")
SAMPLES = 40
ALLOWED_DB = 0.01


class SeedError(RuntimeError):
    """Seeds that can't be compared, with the reason."""


def evaluator_seeds(log, count):
    """{seed place: [dBc at each LO point]} of one schematic candidate of a trial log."""
    for line in Path(log).read_text().splitlines():
        entry = json.loads(line)
        if entry["count"] == count and entry["stage"] != "final":
            return entry["figures"].get(ROW, {})
    raise SeedError(f"{log} has no schematic candidate {count}")


def compare(evaluated, signed, samples=SAMPLES):
    """(seed, largest difference in dB) of each seed, and the largest over all. A seed that is missing on
    either side, or that has another count of LO points, fails."""
    found = []
    for seed in range(1, samples + 1):
        place = evaluate.seed_place(seed)
        ours, theirs = evaluated.get(place), signed.get(place)
        if not ours or not theirs:
            raise SeedError(f"{place} is missing from {'the trial log' if not ours else 'signoff'}")
        if len(ours) != len(theirs):
            raise SeedError(f"{place} has {len(ours)} values in the trial log and {len(theirs)} from signoff")
        found.append((seed, max(abs(a - b) for a, b in zip(ours, theirs))))
    return found, max(difference for _, difference in found)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold the pick's leakage seeds against signoff sim.")
    parser.add_argument("log", help="trial log of make optimise")
    parser.add_argument("count", type=int, help="the pick's candidate count")
    parser.add_argument("--build", help="build folder with the candidate's netlist, relative to the root")
    args = parser.parse_args(argv)
    build = ["-D", f"build={args.build}"] if args.build else []
    try:
        evaluated = evaluator_seeds(args.log, args.count)

        # Run every sample of the schematic through signoff
        print(f"seed-check: signoff sim of the leakage bench, {SAMPLES} samples on the schematic", flush=True)
        subprocess.run(["signoff", "sim", "signoff/mixer.toml", "leakage", "--schematic", "--samples",
                        str(SAMPLES), *build, "--out", str(OUT)], stdout=subprocess.DEVNULL)
        signed = crossings.read_values(OUT / "spec" / "values.csv", netlist="schematic").get(ROW, {})
        found, largest = compare(evaluated, signed)
    except (SeedError, crossings.ValuesError) as error:
        print(f"seed-check: {error}", file=sys.stderr)
        return 1
    for seed, difference in found:
        print(f"seed-check: seed {seed:2d} differs by {difference:.4f} dB at most")
    worst = max(evaluated.values(), key=max)
    print(f"seed-check: largest difference {largest:.4f} dB over {len(found)} seeds, allowed {ALLOWED_DB} dB; "
          f"the worst seed read {max(worst):.2f} dBc")
    return 0 if largest <= ALLOWED_DB else 1


if __name__ == "__main__":
    sys.exit(main())

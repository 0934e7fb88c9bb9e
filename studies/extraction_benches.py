# Benches on an extracted netlist

"""Run the project's benches on any extracted netlist of the mixer, as the optimiser's evaluator runs them.

signoff sim simulates only the netlist that Magic extracts from the layout. This study takes any file that
holds `.subckt mixer ... .ends` with the mixer's ports and signoff's net names, such as klayout-pex's netlist
once pewit/extraction.py has named it, and runs each bench on it with the evaluator's decks, .spiceinit and
post step from pewit/evaluate.py, which set up a run as signoff does. Leakage runs only on mismatch samples
at tt, as the lo_leakage row draws them, and the other benches at the corners.

Run from the repository root:
.venv/bin/python studies/extraction_benches.py NETLIST LABEL [--corner tt,slow_hot]
    [--bench conversion,compression,ifbw] [--seeds 1-40] [--jobs 4] [--out build/studies/extraction_benches]

Each run has its folder OUT/LABEL/BENCH/PLACE, such as OUT/kpex/conversion/tt or OUT/kpex/leakage/tt_sample_32,
and the figures go to OUT/LABEL/values.csv in the order that they were printed. A run whose ngspice or post
step fails is named, no values.csv is written, and the script exits with status 1.
"""

import argparse
import csv
import re
import shutil
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pewit import evaluate, hand  # noqa: E402

CONFIG = ROOT / "signoff" / "mixer.toml"
OUT = Path("build/studies/extraction_benches")
CELL = "mixer"

CORNERS = ("tt", "slow_hot")
BENCHES = ("conversion", "compression", "ifbw")
KNOWN_BENCHES = ("conversion", "compression", "ifbw", "leakage", "supply")
LEAKAGE = "leakage"
SAMPLE_CORNER = "tt"
SEEDS = "1-40"
JOBS = 4


class StudyError(RuntimeError):
    """A request, netlist or run that gave no figures, with the reason."""


@dataclass(frozen=True)
class Run:
    """One bench at one corner, or at one mismatch sample of the sample corner."""

    bench: str
    corner: str
    seed: int | None = None

    @property
    def place(self):
        return self.corner if self.seed is None else f"{self.corner}_sample_{self.seed}"

    def __str__(self):
        return f"{self.bench}/{self.place}"


# Requests

def corner_names(limits=hand.LIMITS):
    return [entry["name"] for entry in tomllib.loads(Path(limits).read_text())["corner"]]


def ports(config=CONFIG):
    table = tomllib.loads(Path(config).read_text())
    return next(entry["ports"] for entry in table["cell"] if entry["name"] == CELL).split()


def pick(text, known, what):
    """The names of a comma list, each of which must be known."""
    names = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in names if name not in known]
    if unknown or not names:
        raise StudyError(f"unknown {what} {', '.join(unknown) or repr(text)}; known: {', '.join(known)}")
    return names


def seed_list(text):
    """The seeds of a list such as 32, 1-40 or 1-5,32, each 1 or more."""
    found = []
    for part in text.split(","):
        match = re.fullmatch(r"\s*(\d+)\s*(?:-\s*(\d+)\s*)?", part)
        if not match or int(match[1]) < 1 or (match[2] and int(match[2]) < int(match[1])):
            raise StudyError(f"seeds {text!r} are not a list of seeds such as 32, 1-40 or 1-5,32")
        found += range(int(match[1]), int(match[2] or match[1]) + 1)
    return list(dict.fromkeys(found))


def plan(bench_names, corners, seeds):
    """The runs in the order that values.csv lists them."""
    runs = []
    for bench in bench_names:
        if bench == LEAKAGE:
            runs += [Run(bench, SAMPLE_CORNER, seed) for seed in seeds]
        else:
            runs += [Run(bench, corner) for corner in corners]
    return runs


def subcircuit(text, where, expected=None):
    """The mixer's subcircuit of a netlist, from .subckt to .ends, which must have the cell's ports."""
    found = re.findall(rf"(?ims)^\.subckt[ \t]+{CELL}[ \t].*?^\.ends\b[^\n]*", text)
    if len(found) != 1:
        raise StudyError(f"{where} holds {len(found)} subcircuits {CELL}, not one")
    given = re.sub(r"\n\+", " ", found[0]).split("\n")[0].split()[2:]
    expected = ports() if expected is None else expected
    if [port.lower() for port in given] != [port.lower() for port in expected]:
        raise StudyError(f"{where}: {CELL} has the ports {' '.join(given)}, not {' '.join(expected)}")
    return found[0]


# Runs

def simulate(run, text, folder):
    """Run one bench in its own folder with the evaluator's deck and return its figures."""
    shutil.rmtree(folder, ignore_errors=True)
    try:
        deck = evaluate.deck(run.bench, hand.corner(run.corner), evaluate.kit() / "models", run.seed,
                             evaluate.spice_options())
        evaluate.ngspice(folder, run.bench, deck, text + "\n")
        return evaluate.post(run.bench, folder, run.place)
    except (evaluate.Rejected, evaluate.EvaluationError, hand.HandError) as error:
        raise StudyError(f"{run}: {error}") from None


def measure(run, text, out):
    print(f"extraction_benches: {run} started", flush=True)
    began = time.monotonic()
    try:
        found = simulate(run, text, out / run.bench / run.place)
    except StudyError:
        print(f"extraction_benches: {run} failed after {time.monotonic() - began:.0f} s", flush=True)
        raise
    print(f"extraction_benches: {run} done in {time.monotonic() - began:.0f} s, {len(found)} figures", flush=True)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlist", type=Path, help="file that holds .subckt mixer ... .ends")
    parser.add_argument("label", help="name of the output folder, such as magic or kpex")
    parser.add_argument("--corner", default=",".join(CORNERS), help="corners of every bench but leakage")
    parser.add_argument("--bench", default=",".join(BENCHES))
    parser.add_argument("--seeds", help=f"leakage samples at tt, such as 32 or 1-40 (default {SEEDS})")
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)

    # Check the request before any run starts
    try:
        bench_names = pick(args.bench, KNOWN_BENCHES, "bench")
        corners = pick(args.corner, corner_names(), "corner")
        if args.seeds and LEAKAGE not in bench_names:
            raise StudyError(f"--seeds are samples of the {LEAKAGE} bench, which --bench leaves out")
        seeds = seed_list(args.seeds or SEEDS)
        if not re.fullmatch(r"[\w.+-]+", args.label):
            raise StudyError(f"label {args.label!r} is not a folder name of letters, digits and _ . + -")
        if args.jobs < 1:
            raise StudyError("--jobs must be 1 or more")
        netlist = args.netlist.resolve()
        text = subcircuit(netlist.read_text(errors="replace"), netlist)
    except (StudyError, OSError) as error:
        print(f"extraction_benches: {error}", file=sys.stderr)
        return 2
    runs = plan(bench_names, corners, seeds)
    out = (ROOT / args.out / args.label).resolve()
    out.mkdir(parents=True, exist_ok=True)
    (out / "values.csv").unlink(missing_ok=True)
    print(f"extraction_benches: {len(runs)} runs of {netlist} on {args.jobs} workers into {out}", flush=True)

    # Run the benches side by side
    results, failed = {}, []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {run: pool.submit(measure, run, text, out) for run in runs}
        for run, future in futures.items():
            try:
                results[run] = future.result()
            except StudyError as error:
                failed.append(str(error))
    if failed:
        print("extraction_benches: no values.csv, since these runs failed:", file=sys.stderr)
        print("\n".join(f"  {line}" for line in failed), file=sys.stderr)
        return 1

    # Write the figures in the order of the runs and of their printing
    with open(out / "values.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["bench", "corner", "figure", "value"])
        for run in runs:
            writer.writerows([run.bench, run.place, name, f"{value:.6g}"] for name, value in results[run])
    print(f"extraction_benches: wrote {out / 'values.csv'}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

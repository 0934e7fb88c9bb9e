# Leakage step study

"""Rerun leakage samples of a signoff spec check with a larger largest step, for the step table of the README.

The leakage deck writes its waveforms on a 0.5 ps grid, and ngspice's largest internal step is the last field
of its tran line. This study sets that field to each step of the sweep in a copy of each chosen sample's deck,
reruns it with studies/bench_cost.py, which reads the run's processor time from the kernel, and measures the
copy with pewit.spectrum as signoff's post step does. It prints each figure beside the same sample's figure at
the first step of the sweep.

Run from the repository root: .venv/bin/python studies/leakage_step.py SPEC [--samples tt_sample_15,...]
[--steps 0.5,1,1.5,2] [--workers 6] [--out build/studies/leakage_step]
"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pewit import evaluate  # noqa: E402
from studies import bench_cost  # noqa: E402

TRAN = re.compile(r"^(\s*tran 0\.5p 2n 0 )(\S+)$", flags=re.M)
SAMPLES = "fast_cold_sample_15,tt_sample_15,slow_hot_sample_15,fast_cold_sample_28,tt_sample_2"
STEPS = "0.5,1,1.5,2"
LO_GHZ = (23, 35, 47)


class StudyError(RuntimeError):
    """A run folder, deck or run that gave no figures, with the reason."""


def rewritten(deck, step):
    """The deck with the largest step of its tran line set to step picoseconds."""
    text, count = TRAN.subn(lambda match: f"{match.group(1)}{step:g}p", deck)
    if count != 1:
        raise StudyError(f"the deck has {count} lines 'tran 0.5p 2n 0 STEP', not one")
    return text


def run(spec, out, sample, step):
    """(processor seconds, [dBc at each LO point]) of one sample at one largest step."""
    source = spec / "leakage" / sample
    if not (source / "run.sp").is_file() or not (source / "cells.spice").is_file():
        raise StudyError(f"{source} lacks run.sp or cells.spice")
    scratch = out / f"{step:g}p"
    seconds = bench_cost.rerun(scratch, "leakage", source, rewritten((source / "run.sp").read_text(), step))
    try:
        figures = evaluate.post("leakage", scratch / "leakage" / sample, f"{sample} {step:g}p")
    except evaluate.Rejected as error:
        raise StudyError(str(error)) from None
    values = [value for name, value in figures if name == "lo_leakage_dbc"]
    if len(values) != len(LO_GHZ):
        raise StudyError(f"{sample} at {step:g} ps: {len(values)} leakage figures, not {len(LO_GHZ)}")
    return seconds, values


def table(samples, steps, results):
    lines = ["| Sample | Largest step | Processor time | LO 23 GHz | LO 35 GHz | LO 47 GHz |", "|---|---|---|---|---|---|"]
    for sample in samples:
        _, first = results[(sample, steps[0])]
        for step in steps:
            seconds, values = results[(sample, step)]
            cells = [f"{value:.3f}" + ("" if step == steps[0] else f" ({value - base:+.3f})")
                     for value, base in zip(values, first)]
            lines.append(f"| {sample} | {step:g} ps | {seconds:.1f} s | " + " | ".join(cells) + " |")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("spec", type=Path)
    parser.add_argument("--samples", default=SAMPLES)
    parser.add_argument("--steps", default=STEPS)
    parser.add_argument("--workers", type=int, default=6)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "studies" / "leakage_step")
    args = parser.parse_args()
    samples = [name for name in args.samples.split(",") if name]
    try:
        steps = [float(step) for step in args.steps.split(",")]
    except ValueError:
        print(f"leakage_step: steps {args.steps!r} are not numbers", file=sys.stderr)
        return 1
    jobs = [(sample, step) for sample in samples for step in steps]
    print(f"leakage_step: {len(jobs)} runs from {args.spec}, {args.workers} at a time", flush=True)

    def one(job):
        result = run(args.spec, args.out, *job)
        print(f"leakage_step: {job[0]} at {job[1]:g} ps, {result[0]:.1f} s, "
              + ", ".join(f"{value:.3f}" for value in result[1]) + " dBc", flush=True)
        return job, result

    try:
        with ThreadPoolExecutor(args.workers) as pool:
            results = dict(pool.map(one, jobs))
    except StudyError as error:
        print(f"leakage_step: {error}", file=sys.stderr)
        return 1
    text = "\n".join(table(samples, steps, results)) + "\n"
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "table.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Bench cost study

"""Run every deck of a signoff spec folder again, one at a time on each worker, and report the processor time
that each run takes, for the bench cost table of the README.

signoff keeps each run's deck and netlist in its own folder under build/signoff/mixer/spec, but no processor
time. This study copies each run folder's run.sp and cells.spice into a scratch folder, runs ngspice there with
one thread, and reads the processor time (user and system) that the kernel reports for the run. It also prints
the wall time of the original run, read from its folder's file times, as a second reading of the same cost.

Run from the repository root after signoff has run: .venv/bin/python studies/bench_cost.py SPEC_FOLDER
[--workers 8] [--out build/studies/bench_cost]
"""

import argparse
import os
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pewit import evaluate  # noqa: E402

BENCHES = ("conversion", "supply", "compression", "ifbw", "leakage")
RUN_SECONDS = 3600


def run_folders(spec):
    """Every run folder of the spec folder, as (bench, run) pairs in a fixed order."""
    found = []
    for bench in BENCHES:
        runs = sorted(path for path in (spec / bench).glob("*") if (path / "run.sp").is_file())
        if not runs:
            raise SystemExit(f"bench_cost: {spec / bench} holds no run folder with a run.sp")
        found += [(bench, run) for run in runs]
    return found


def original_seconds(run):
    """Wall time of the original run, from its netlist's file time to its log's."""
    began = (run / "cells.spice").stat().st_mtime
    return (run / "run.log").stat().st_mtime - began


def rerun(scratch, bench, run, deck=None):
    """Processor seconds of one run of the folder's deck, or of deck in its place, with its netlist beside it."""
    folder = scratch / bench / run.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(run / "cells.spice", folder / "cells.spice")
    (folder / "run.sp").write_text((run / "run.sp").read_text() if deck is None else deck)
    (folder / ".spiceinit").write_text(evaluate.spiceinit(evaluate.kit()))
    with open(folder / "run.out", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, env=dict(os.environ, OMP_NUM_THREADS="1"))

        # Reap the child with wait4, which returns its processor time, and kill it if it runs too long
        late = threading.Event()
        timer = threading.Timer(RUN_SECONDS, lambda: (late.set(), process.kill()))
        timer.start()
        _, status, usage = os.wait4(process.pid, 0)
        timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    if late.is_set() or process.returncode != 0:
        raise SystemExit(f"bench_cost: ngspice failed or ran past {RUN_SECONDS} s on {bench}/{run.name}, "
                         f"see {folder / 'run.out'}")
    seconds = usage.ru_utime + usage.ru_stime
    print(f"bench_cost: {bench}/{run.name} took {seconds:.1f} processor-seconds", flush=True)
    return seconds


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("spec", type=Path)
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "studies" / "bench_cost")
    arguments = parser.parse_args()
    runs = run_folders(arguments.spec)
    print(f"bench_cost: running {len(runs)} decks of {arguments.spec} on {arguments.workers} workers", flush=True)
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        seconds = list(pool.map(lambda job: rerun(arguments.out, *job), runs))

    # Sum the runs of each bench
    print("| Bench | Runs | Processor time per run | Processor time | Original wall time |")
    print("|---|---|---|---|---|")
    total = 0.0
    for bench in BENCHES:
        mine = [(second, run) for (name, run), second in zip(runs, seconds) if name == bench]
        times = [second for second, _ in mine]
        walls = sum(original_seconds(run) for _, run in mine)
        total += sum(times)
        print(f"| {bench} | {len(times)} | {min(times):.0f} to {max(times):.0f} s | {sum(times):.0f} s | {walls:.0f} s |")
    print(f"| All | {len(runs)} | | {total:.0f} s | |")


if __name__ == "__main__":
    main()

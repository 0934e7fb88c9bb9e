# Bench step and settling study

"""Sweep the transient step and the settling time of the single-tone benches on the extracted layout, for the
step and settling table of the README.

It reads the run folders of a signoff spec check made with the decks of before the multi-tone IF sweep
(commit 82b00e8, whose decks all ran at 0.25 ps with 1 ns of settling), copies each chosen run's run.sp and
cells.spice, rewrites its tran line, and measures the figures with pewit.spectrum at the step and settling of
the copy. Conversion runs at 20 and 44 GHz and the compression deck at -30, -12 and -11 dBm, at tt and slow_hot.
The leakage runs at tt on sample 4, the worst, and on samples 2 and 36, which lie 20 dB under the row.

Run from the repository root: .venv/bin/python studies/bench_steps.py OLD_SPEC [--workers 8]
[--out build/studies/bench_steps]
"""

import argparse
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pewit import evaluate, spectrum  # noqa: E402

# Steps in ps and settling times in ns, the first being the old decks'
GRID = [(0.25, 1.0), (0.4, 1.0), (0.5, 1.0), (0.625, 1.0), (1.0, 1.0), (0.5, 0.75), (0.5, 0.5), (0.5, 0.35),
        (0.5, 0.25), (0.25, 0.5), (0.5, 1.5), (0.5, 2.0)]
LEAKAGE_SAMPLES = (4, 2, 36)


def cases():
    """(name, source run, line edits) of every run of the sweep."""
    found = []
    for step, settle in GRID:
        tran = (r"^tran .*$", f"tran {step}p {settle + 1}n 0 {step}p")
        for corner in ("tt", "slow_hot"):
            found.append((f"conversion {corner} {step} {settle}", f"conversion/{corner}",
                          [(r"^foreach rf .*$", "foreach rf 20 44"), tran]))
            # Drop the deck's own gain reading, which takes fixed sample numbers, so that it runs all three powers
            found.append((f"compression {corner} {step} {settle}", f"compression/{corner}",
                          [(r"^foreach power .*$", "foreach power -30 -12 -11"), tran,
                           (r"^let t = time.*$", "let t = time[0,1]"), (r"^let vif = .*$", "let vif = t"),
                           (r"^let vrf = .*$", "let vrf = t"), (r"^let aif = .*$", "let aif = 1"),
                           (r"^let arf = .*$", "let arf = 1")]))
        for sample in LEAKAGE_SAMPLES:
            found.append((f"leakage sample_{sample} {step} {settle}", f"leakage/tt_sample_{sample}", [tran]))
    return found


def run(spec, out, name, source, edits):
    folder = out / name.replace(" ", "_")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    text = (spec / source / "run.sp").read_text()
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        if count != 1:
            raise SystemExit(f"bench_steps: {source}/run.sp has no single line for {pattern!r}")
    (folder / "run.sp").write_text(text)
    shutil.copy(spec / source / "cells.spice", folder)
    (folder / ".spiceinit").write_text(evaluate.spiceinit(evaluate.kit()))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    (folder / "run.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SystemExit(f"bench_steps: ngspice failed on {name}, see {folder / 'run.out'}")
    print(f"bench_steps: ran {name}", flush=True)
    return folder


def pins(folder, name, settle, step):
    wave = spectrum.window(spectrum.read_wave(folder / name), settle, spectrum.WINDOW, step)
    return wave, wave["v(if_p)"] - wave["v(if_n)"], wave["v(rf_p)"] - wave["v(rf_n)"]


def gain(intermediate, radio, rf_ghz, step):
    return spectrum.decibels(abs(spectrum.tone(intermediate, 3e9, step)) / abs(spectrum.tone(radio, rf_ghz * 1e9, step)))


def figures(folder, name, step, settle):
    """The figures of one run, as words for the table."""
    step, settle = step * 1e-12, settle * 1e-9
    if name.startswith("conversion"):
        words = []
        for rf in (20, 44):
            wave, intermediate, radio = pins(folder, f"conversion_{rf}.txt", settle, step)
            words.append(f"gain {rf} GHz {gain(intermediate, radio, rf, step):.4f} dB")
        words.append(f"idd {-np.mean(wave['i(vvcc)']) * 1e3:.5f} mA")
        return words
    if name.startswith("compression"):
        gains = {power: gain(*pins(folder, f"compression_{power}.txt", settle, step)[1:], 30, step)
                 for power in (-30, -12, -11)}
        wave = pins(folder, "compression_-11.txt", settle, step)[0]
        vce = max(float(np.max(wave[collector] - wave[emitter])) for _, collector, emitter in spectrum.DEVICES)
        below, above = gains[-30] - gains[-12], gains[-30] - gains[-11]
        return [f"P1dB {-12 + (1 - below) / (above - below):.4f} dBm", f"vce {vce:.5f} V"]
    words = []
    for rf in (20, 32, 44):
        _, intermediate, _ = pins(folder, f"leakage_{rf}.txt", settle, step)
        leak = abs(spectrum.tone(intermediate, (rf + 3) * 1e9, step)) / abs(spectrum.tone(intermediate, 3e9, step))
        words.append(f"LO {rf + 3} GHz {20 * math.log10(leak):.3f} dBc")
    return words


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("spec", type=Path)
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "studies" / "bench_steps")
    arguments = parser.parse_args()
    jobs = cases()
    print(f"bench_steps: {len(jobs)} runs on {arguments.workers} workers", flush=True)
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        folders = list(pool.map(lambda job: run(arguments.spec, arguments.out, *job), jobs))
    for (name, _, _), folder in zip(jobs, folders):
        step, settle = (float(word) for word in name.split()[-2:])
        print(f"{name:36s} " + ", ".join(figures(folder, name, step, settle)))


if __name__ == "__main__":
    main()

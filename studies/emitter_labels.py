# Emitter label study

"""Run the compression bench on the extracted layout with text labels on inner nets, for the planted-fault
section of the README.

When a layout fails LVS, signoff names only the nets labelled in the top cell, and the compression bench
probes nine inner nets. This study labels those nets on copies of the clean layout at fast_cold and shows how
far the input P1dB that Magic's extraction gives then moves. One more copy carries the emitter degeneration
short as well, at tt, to show that the bench runs there once the nets are labelled. The label points were read
from the layout of the committed sizing, so another sizing needs new points.

Run from the repository root after make netlist: .venv/bin/python studies/emitter_labels.py
"""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pewit import evaluate  # noqa: E402
from pewit.layout import rules  # noqa: E402

FOLDER = ROOT / "build" / "studies" / "emitter_labels"

# Label points as (net, metal layer, x, y) in um
OTHERS = [("c1", 30, -3.0, 95.03), ("c2", 50, 3.0, 94.13), ("k_n", 30, -12.0, 83.795), ("k_p", 30, 12.0, 83.795),
          ("ld_n", 30, 6.0, 107.0), ("ld_p", 30, -6.0, 107.0), ("nf", 30, -6.0, 136.25)]
STRAPS = OTHERS + [("e1", 30, -11.903, 74.5), ("e2", 30, 11.903, 74.5)]

# Each variant as its labels, the fault patch applied to its copy and the corner
SHORT = "tests/faults/emitter_degeneration_short.patch"
VARIANTS = {
    "none": ([], None, "fast_cold"),
    "others only": (OTHERS, None, "fast_cold"),
    "first emitter plates": (OTHERS + [("e1", 10, -9.0, 74.493), ("e2", 10, 3.0, 74.493)], None, "fast_cold"),
    "strap middles": (STRAPS, None, "fast_cold"),
    "RE top heads": (OTHERS + [("e1", 10, -17.75, 74.95), ("e2", 10, 17.75, 74.95)], None, "fast_cold"),
    "strap middles, emitter short": (STRAPS, SHORT, "tt"),
}


def copy_tree(folder):
    """A copy of the sources with the committed netlist, so that signoff sim runs there."""
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(ROOT, folder, ignore=shutil.ignore_patterns(".git", ".venv", "build"))
    (folder / "build" / "netlist").mkdir(parents=True)
    shutil.copy(ROOT / "build" / "netlist" / "mixer.spice", folder / "build" / "netlist")


def draw(folder, labels):
    """Draw the committed sizing in the copy and add the labels to its top cell."""
    gds = folder / "build" / "gds" / "mixer.gds"
    gds.parent.mkdir(parents=True)
    done = evaluate.generate("design/mixer.toml", gds, root=folder)
    if done.returncode != 0:
        raise SystemExit(f"labels: the layout of {folder} failed: {done.stderr.strip()}")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    for net, layer, x, y in labels:
        top.shapes(layout.layer(layer, rules.TEXT)).insert(db.DText(net, x, y))
    layout.write(str(gds))


def run(name):
    """The input P1dB of one variant, in dBm."""
    labels, patch, corner = VARIANTS[name]
    folder = FOLDER / re.sub(r"\W+", "_", name)
    copy_tree(folder)

    # Plant the fault before drawing, as signoff's faults check does
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / patch)], cwd=folder, check=True)
    draw(folder, labels)
    print(f"labels: {name}: drawn, running the compression bench at {corner}", flush=True)
    environment = dict(os.environ, PATH=f"{ROOT / '.venv' / 'bin'}{os.pathsep}{os.environ['PATH']}")
    done = subprocess.run(["signoff", "sim", "signoff/mixer.toml", "compression", "--corner", corner,
                           "--out", str(folder / "sim")], cwd=folder, env=environment, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    found = re.search(rf"compression {corner}: ip1db_dbm=(\S+),", done.stdout)
    if not found:
        raise SystemExit(f"labels: {name}: no ip1db_dbm in the output of signoff sim, see {folder / 'sim'}")
    print(f"labels: {name}: {float(found.group(1)):.2f} dBm", flush=True)
    return float(found.group(1))


def main():
    if not (ROOT / "build" / "netlist" / "mixer.spice").is_file():
        raise SystemExit("labels: build/netlist/mixer.spice is missing; run make netlist first")
    FOLDER.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(len(VARIANTS)) as pool:
        figures = dict(zip(VARIANTS, pool.map(run, VARIANTS)))

    # Print the table
    print("\n| Labels on e1 and e2 | Corner | Input P1dB |\n|---|---|---|")
    for name, value in figures.items():
        print(f"| {name} | {VARIANTS[name][2]} | {value:.2f} dBm |")


if __name__ == "__main__":
    sys.exit(main())

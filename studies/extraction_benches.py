# Benches on an extracted netlist

"""Run the project's benches on any extracted netlist of the mixer, as signoff runs them on Magic's.

signoff sim simulates only the netlist that Magic extracts from the layout. This study takes any file that
holds `.subckt mixer ... .ends` with the mixer's ports and signoff's net names, such as klayout-pex's netlist
once pewit/extraction.py has named it, and writes each run's run.sp, cells.spice and .spiceinit as signoff
writes them. It runs ngspice and the bench's post script in the run's own folder and collects every figure
that the post script prints, so that the figures of two extractions can be set side by side. Leakage runs
only on mismatch samples at tt, as the lo_leakage row draws them, and the other benches at the corners.

Run from the repository root:
.venv/bin/python studies/extraction_benches.py NETLIST LABEL [--corner tt,slow_hot]
    [--bench conversion,compression,ifbw] [--seeds 1-40] [--jobs 4] [--out build/studies/extraction_benches]

Each run has its folder OUT/LABEL/BENCH/PLACE, such as OUT/kpex/conversion/tt or OUT/kpex/leakage/tt_sample_32,
and the figures go to OUT/LABEL/values.csv in the order that they were printed. A run whose ngspice or post
script fails is named, no values.csv is written, and the script exits with status 1.
"""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "mixer.toml"
LIMITS = ROOT / "signoff" / "mixer.limits.toml"
OUT = Path("build/studies/extraction_benches")
CELL = "mixer"

CORNERS = ("tt", "slow_hot")
BENCHES = ("conversion", "compression", "ifbw")
LEAKAGE = "leakage"
SAMPLE_CORNER = "tt"
SEEDS = "1-40"
JOBS = 4

# Stop a run after three hours, since one that takes so long has hung. The slowest bench takes minutes.
RUN_SECONDS = 3 * 3600

# Kit model files, which the header loads in place of the deck's own
KIT_MODELS = re.compile(r"/libs\.tech/|corner(MOS[lh]v|RES|CAP|HBT|DIO)\.lib$|^(diodes|sg13g2_\w+)\.lib$")

# ngspice log lines that void a run
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such vector|Unable to open|^Too (few|many) parameters for subcircuit")
FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*")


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


# Project settings

def corners(limits=LIMITS):
    """{name: [[corner]] entry} of the limits file."""
    return {entry["name"]: entry for entry in tomllib.loads(Path(limits).read_text())["corner"]}


def benches(config=CONFIG):
    """{name: [[bench]] entry} of signoff's configuration."""
    return {entry["name"]: entry for entry in tomllib.loads(Path(config).read_text())["bench"]}


def spice_options(config=CONFIG):
    return tomllib.loads(Path(config).read_text()).get("spice", {}).get("options", "")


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


def plan(bench_names, corner_names, seeds):
    """The runs in the order that values.csv lists them."""
    runs = []
    for bench in bench_names:
        if bench == LEAKAGE:
            runs += [Run(bench, SAMPLE_CORNER, seed) for seed in seeds]
        else:
            runs += [Run(bench, corner) for corner in corner_names]
    return runs


# Run decks

def corner_title(corner):
    """The corner as signoff words it on the deck's first line."""
    others = [f"{part} {corner[part]}" for part in ("res", "cap", "hbt") if corner.get(part, "typ") != "typ"]
    return ", ".join([corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C", *others])


def header(corner, seed=None, root=None, options=None):
    """The lines of run.sp before the deck: title, kit models, seed and options, temperature and supply.

    A seed draws that mismatch sample, from the mismatch sections of every library but the diodes'."""
    root = root or os.environ["PDK_ROOT"]
    options = spice_options() if options is None else options
    models = f"{root}/ihp-sg13g2/libs.tech/ngspice/models"
    mismatch = "_mismatch" if seed is not None else ""
    process = corner["process"]
    sections = {"MOSlv": f"mos_{process}{mismatch}", "MOShv": f"mos_{process}{mismatch}",
                "RES": f"res_{corner.get('res', 'typ')}{mismatch}", "CAP": f"cap_{corner.get('cap', 'typ')}{mismatch}",
                "HBT": f"hbt_{corner.get('hbt', 'typ')}{mismatch}",
                "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    return [f"* run at {corner_title(corner)}",
            *(f".lib {models}/corner{name}.lib {section}" for name, section in sections.items()),
            f".include {models}/sg13g2_bondpad.lib",
            f".option seed={seed or 1} {options}",
            f".temp {corner['temp']}",
            *parameters(corner),
            ".include cells.spice"]


def parameters(corner):
    return [f".param vdd={corner['vdd']}", *(f".param {name}={value}" for name, value in corner.get("params", {}).items())]


def deck_lines(path, top=True):
    """The deck's lines as signoff reads them: the project's includes written in, less its title, comments,
    indentation, .end, model libraries and the include of the mixer's own netlist."""
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), Path(path).read_text(errors="replace"))
    lines = [line.strip() for line in text.split("\n")]
    if top and lines and not lines[0].startswith("."):
        lines = lines[1:]
    text = "\n".join(re.sub(r"\s+(\$\s|;).*", "", line) for line in lines if line and line[0] != "*")
    for line in text.replace("\n+", " ").split("\n"):
        match = re.match(r"""\.(inc\w*|lib)\s+['"]?([^'"\s]+)""", line, re.I)
        if not match:
            if line.lower() not in ("", ".end"):
                yield line
            continue
        name = os.path.expandvars(match[2])
        if match[1].lower() == "lib" or KIT_MODELS.search(name) or Path(name).name == f"{CELL}.spice":
            continue
        other = Path(path).parent / name
        if not other.is_file():
            raise StudyError(f"{path}: there is no file {name} to include")
        yield from deck_lines(other, top=False)


def flat_nodes(text):
    """Write an inner node xdut.x1.n as xdut.x1_n, since the extracted mixer is flat."""
    for instance in re.findall(rf"(?im)^(x\S*)[ \t].*[ \t]{CELL}(?!\S)", text):
        text = re.sub(rf"(?i)(?<![\w.])({re.escape(instance)}\.)((?:x[\w\[\]]*\.)+)",
                      lambda match: match[1] + match[2].replace(".", "_"), text)
    return text


def run_deck(deck, corner, seed=None, root=None, options=None):
    """The text of run.sp for a bench's deck. The corner's supply comes again after the deck, where signoff
    puts it, since the last .param of a name wins and the decks hold their own vdd for running by hand."""
    body = flat_nodes("\n".join(deck_lines(deck)))
    return "\n".join([*header(corner, seed, root, options), body, *parameters(corner), ".end"]) + "\n"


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


def cells(bench, netlist, text):
    return f"* The cells of bench {bench}, {CELL} from {netlist}\n{text}\n"


def spiceinit(root=None):
    """signoff's .spiceinit, one thread first.

    Write signoff's start-up file rather than the kit's, since its numdgt=10 makes wrdata write 11 digits
    in place of 9, and the spectra are taken from those files."""
    root = root or os.environ["PDK_ROOT"]
    osdi = sorted(Path(root, "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                      *(f"osdi {path}" for path in osdi), f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]) + "\n"


# Logs and figures

def log_errors(text):
    """The lines of an ngspice log that void its run."""
    return [line.strip()[:200] for line in text.split("\n") if ERROR.search(line)]


def figures(text, run):
    """(name, value as printed) of each line of the post script's output. A line that is not name = number,
    or no line at all, fails the run."""
    found = []
    for line in text.split("\n"):
        if not line.strip():
            continue
        match = FIGURE.fullmatch(line)
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise StudyError(f"{run}: the post script printed {line.strip()!r}, not name = number")
        found.append((match[1], match[2]))
    if not found:
        raise StudyError(f"{run}: the post script printed no figures")
    return found


# Runs

def simulate(run, netlist, text, folder, corner_table, bench_table):
    """Run one bench in its own folder and return its figures."""
    corner = corner_table[run.corner]
    bench = bench_table[run.bench]

    # Empty the folder first, since the post script would read data files that an earlier run left
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(run_deck(ROOT / bench["deck"], corner, run.seed))
    (folder / "cells.spice").write_text(cells(run.bench, netlist, text))
    (folder / ".spiceinit").write_text(spiceinit())

    # Run ngspice with stdout line-buffered, as signoff does, so that a message on stderr can't split a number
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    with open(folder / "run.log", "w") as log:
        try:
            done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                  stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=RUN_SECONDS)
        except subprocess.TimeoutExpired:
            raise StudyError(f"{run}: ngspice ran past {RUN_SECONDS} s") from None
    output = (folder / "run.log").read_text(errors="replace")
    if errors := log_errors(output):
        raise StudyError(f"{run}: ngspice printed {errors[0]!r}; see {folder / 'run.log'}")
    if done.returncode != 0:
        raise StudyError(f"{run}: ngspice exited with {done.returncode}; see {folder / 'run.log'}")
    temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", output)}
    if temperatures != {float(corner["temp"])}:
        raise StudyError(f"{run}: ngspice ran at {sorted(temperatures) or 'no'} C, not {corner['temp']} C")

    # Run the post script from the repository root, with the venv's python3 first on PATH as make has it
    told = {"dir": folder, "netlist": folder / "cells.spice", "corner": run.corner, "seed": run.seed or "",
            **{part: corner.get(part, "typ") for part in ("process", "res", "cap", "hbt")},
            "vdd": corner["vdd"], "temp": corner["temp"], **corner.get("params", {})}
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1",
                       PATH=f"{Path(sys.executable).parent}{os.pathsep}{os.environ.get('PATH', '')}",
                       **{f"SIGNOFF_{name.upper()}": str(value) for name, value in told.items()})
    try:
        done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", bench["post"]], cwd=ROOT, env=environment,
                              capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise StudyError(f"{run}: the post script ran past {RUN_SECONDS} s") from None
    (folder / "post.log").write_text(done.stdout)
    (folder / "post.err").write_text(done.stderr)
    if done.returncode != 0:
        last = [line for line in done.stderr.strip().split("\n") if line.strip()]
        raise StudyError(f"{run}: the post script exited with {done.returncode}: {last[-1] if last else 'no message'}")
    return figures(done.stdout, run)


def measure(run, netlist, text, out, corner_table, bench_table):
    print(f"extraction_benches: {run} started", flush=True)
    began = time.monotonic()
    try:
        found = simulate(run, netlist, text, out / run.bench / run.place, corner_table, bench_table)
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
        corner_table, bench_table = corners(), benches()
        bench_names = pick(args.bench, list(bench_table), "bench")
        corner_names = pick(args.corner, list(corner_table), "corner")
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
    runs = plan(bench_names, corner_names, seeds)
    out = (ROOT / args.out / args.label).resolve()
    out.mkdir(parents=True, exist_ok=True)
    (out / "values.csv").unlink(missing_ok=True)
    print(f"extraction_benches: {len(runs)} runs of {netlist} on {args.jobs} workers into {out}", flush=True)

    # Run the benches side by side
    results, failed = {}, []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {run: pool.submit(measure, run, netlist, text, out, corner_table, bench_table) for run in runs}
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
            writer.writerows([run.bench, run.place, name, value] for name, value in results[run])
    print(f"extraction_benches: wrote {out / 'values.csv'}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

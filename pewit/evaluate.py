# Optimiser candidate evaluation

"""Evaluates mixer candidates for the optimiser on the schematic, cheapest step first.

Each candidate is mapped onto a sizing, screened by the hand model, drawn by the layout generator for its
area, rendered into its own folder and simulated with the project's benches and pewit/spectrum.py. tt
runs first, slow_hot and fast_cold only for a candidate that holds every row at tt, and the leakage
seeds only for one that holds every other row at all three corners. Each run is a fresh ngspice process
with one thread, in a folder of its own, and the runs of a batch of candidates share one pool of
workers. A candidate that fails a step keeps the reason in the trial log and is infeasible.

The decks are set up as signoff sets up its schematic runs: the same model sections, the mismatch
sections and `.option seed=N` for seed N, the options of [spice] in signoff/mixer.toml, and the same
.spiceinit, so that seed N here draws the mismatch of signoff's sample N.
"""

import math
import multiprocessing
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import agreement, design, hand, netlist, rows, space, spectrum

ROOT = Path(__file__).parent.parent
BENCHES = ROOT / "benches"
LAYOUT = ROOT / "pewit" / "layout" / "mixer.py"
CONFIG = ROOT / "signoff" / "mixer.toml"
LIMITS = ROOT / "signoff" / "mixer.limits.toml"

# A run that takes this long has hung or the machine is overloaded, and the optimiser stops, since
# marking the candidate infeasible would make the search depend on the machine's speed
RUN_SECONDS = 3600
LAYOUT_SECONDS = 900

LAYOUT_PLACE = "layout"
SCREEN_PLACE = "hand"
AREA_FIGURE = "mixer.area_um2"
LEAKAGE_BENCH = "leakage"
HAND_RF_GHZ = (20, 44)


class EvaluationError(RuntimeError):
    """A tool, kit or file that every candidate needs is missing, or a run hung. The optimiser stops."""


class Rejected(Exception):
    """A candidate that goes no further, with the reason for the trial log."""


def seed_place(seed):
    return f"seed {seed}"


@dataclass(frozen=True)
class Settings:
    """What the evaluator runs. A smoke run narrows the corners and the seeds, never the rows."""

    corners: tuple
    samples: int
    leakage_chunk: int
    ifbw_parts: int
    screen: dict
    least_vce: float
    seeds: int = 0

    @property
    def seed_count(self):
        return self.seeds or self.samples


def settings(space_, smoke=False):
    """The evaluation settings of a mixer space file, or those of a smoke run: tt and two seeds."""
    table = space_.table.get("evaluation")
    if not isinstance(table, dict):
        raise space.SpaceError(f"{space_.path}: no [evaluation] table")
    corners = table.get("corners")
    if not isinstance(corners, list) or not corners or corners[0] != "tt":
        raise space.SpaceError(f"{space_.path}: evaluation.corners must be a list that starts with tt")
    least_vce = space.number(table.get("least_vce"), f"{space_.path}: evaluation.least_vce")
    for key in ("samples", "leakage_chunk", "ifbw_parts"):
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise space.SpaceError(f"{space_.path}: evaluation.{key} is {value!r}, not a count")
    screen = {name: entry.get("screen") for name, entry in space_.table.get("rows", {}).items()
              if "screen" in entry}
    for name, value in screen.items():
        space.number(value, f"{space_.path}: rows.{name}.screen")
    return Settings(("tt",) if smoke else tuple(corners), table["samples"], table["leakage_chunk"],
                    table["ifbw_parts"], screen, least_vce, 2 if smoke else 0)


def mixer_rows(space_, limits=LIMITS):
    """The binding rows of the specification with the places that the evaluator judges them at and the
    margins and scales of the space file. A row with corners is judged at those of them that the
    space's evaluation names, a row with samples at that many seeds, and the area at the layout."""
    table = space_.table.get("rows")
    if not isinstance(table, dict):
        raise space.SpaceError(f"{space_.path}: no [rows] table")
    evaluated = space_.table.get("evaluation", {}).get("corners", [])

    def places(spec):
        if spec["figure"] == AREA_FIGURE:
            return (LAYOUT_PLACE,)
        if spec.get("samples"):
            return tuple(seed_place(seed) for seed in range(1, spec["samples"] + 1))
        return tuple(corner for corner in spec.get("corners", evaluated) if corner in evaluated)

    margins, scales = {}, {}
    for name, entry in table.items():
        if not isinstance(entry, dict) or "margin" not in entry or "scale" not in entry:
            raise space.SpaceError(f"{space_.path}: rows.{name} needs a margin and a scale")
        margins[name], scales[name] = entry["margin"], entry["scale"]
    try:
        return rows.binding_rows(limits, places, margins, scales, family_margins(space_))
    except rows.RowError as error:
        raise space.SpaceError(str(error)) from None


def family_margins(space_):
    """{row: [((name, value) pairs, margin)]} from the [[family]] entries of a space file. Each entry names
    values of the space's variables, each inside its range, and the margins that candidates taking all of
    them get in place of the rows' own."""
    found = {}
    variables = {variable.name: variable for variable in space_.variables}
    for index, entry in enumerate(space_.table.get("family", []), start=1):
        where = f"{space_.path}: family {index}"
        if not isinstance(entry, dict) or set(entry) != {"values", "margins"}:
            raise space.SpaceError(f"{where} must hold values and margins and nothing else")
        values, margins = entry["values"], entry["margins"]
        if not isinstance(values, dict) or not values or not isinstance(margins, dict) or not margins:
            raise space.SpaceError(f"{where}: values and margins must be tables with entries")
        for name, value in values.items():
            variable = variables.get(name)
            if variable is None:
                raise space.SpaceError(f"{where}: {name} is not a variable of the space")
            space.number(value, f"{where}: values.{name}")
            if variable.clip(value) != value:
                raise space.SpaceError(f"{where}: {name} = {value} is not a value of the variable")
        match = tuple(sorted(values.items()))
        for row, margin in margins.items():
            found.setdefault(row, []).append((match, margin))
    return found


def spice_options(config=CONFIG):
    try:
        return tomllib.loads(Path(config).read_text())["spice"]["options"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise EvaluationError(f"{config}: can't read [spice] options: {error}") from None


# Decks

def header(conditions, models, seed=None, options="klu"):
    """The model sections, seed, options and temperature of a run, in signoff's order."""
    mismatch = "_mismatch" if seed else ""
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{conditions.mos}{mismatch}",
        f".lib {models}/cornerMOShv.lib mos_{conditions.mos}{mismatch}",
        f".lib {models}/cornerRES.lib res_{conditions.res}{mismatch}",
        f".lib {models}/cornerCAP.lib cap_{conditions.cap}{mismatch}",
        f".lib {models}/cornerHBT.lib hbt_{conditions.hbt}{mismatch}",
        f".lib {models}/cornerDIO.lib dio_{conditions.mos}",
        f".option seed={seed or 1} {options}",
        f".temp {conditions.celsius:g}",
    ])


def deck(bench, conditions, models, seed=None, options="klu", loop=None):
    """A project bench at a corner, with a seed for a mismatch sample and, optionally, its foreach list
    replaced by loop, such as ("group", ["1", "5"])."""
    replacements = []
    if loop:
        variable, points = loop
        replacements.append((rf"^foreach {variable} .*$", f"foreach {variable} {' '.join(points)}"))
    try:
        return agreement.project_deck(BENCHES / f"{bench}.sp", conditions, models, replacements,
                                      header(conditions, models, seed, options))
    except agreement.AgreementError as error:
        raise EvaluationError(str(error)) from None


def spiceinit(base):
    return "\n".join([
        "set num_threads=1",
        "set ng_nomodcheck",
        "set norefvalue",
        "set numdgt=10",
        *(f"osdi {base}/osdi/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")),
        "",
    ])


def kit():
    try:
        return agreement.kit()
    except agreement.AgreementError as error:
        raise EvaluationError(str(error)) from None


def ngspice(folder, name, text, netlist_text):
    """Run one deck in its own folder, with the candidate's netlist beside it, and return the seconds taken."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(kit()))
    (folder / "mixer.spice").write_text(netlist_text)
    (folder / f"{name}.sp").write_text(text)
    began = time.monotonic()
    try:
        agreement.batch(folder, name, RUN_SECONDS)
    except agreement.RunFailed:
        raise Rejected(f"ngspice failed on {folder.name}/{name}.sp, see {name}.out") from None
    except agreement.AgreementError as error:
        raise EvaluationError(str(error)) from None
    return time.monotonic() - began


def generate(sizing, output, root=ROOT):
    """Run the layout generator of a tree on a sizing, and return the finished process."""
    # Give each drawing its own temporary folder, since the kit's PCell library writes and deletes files of
    # fixed names there as it loads, and candidates are drawn side by side
    scratch = Path(output).parent / "klayout_tmp"
    scratch.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ.get('PDK_ROOT', '')}/ihp-sg13g2/libs.tech/klayout",
                       TMPDIR=str(scratch))
    try:
        return subprocess.run(["klayout", "-zz", "-r", str(Path(root) / LAYOUT.relative_to(ROOT)), "-rd",
                               f"sizing={sizing}", "-rd", f"output={output}"], capture_output=True, text=True,
                              timeout=LAYOUT_SECONDS, env=environment, stdin=subprocess.DEVNULL, cwd=root)
    except FileNotFoundError:
        raise EvaluationError("klayout is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise EvaluationError(f"the layout of {sizing} ran past {LAYOUT_SECONDS} s") from None


def draw(sizing, output):
    """The drawn area in um2 of a sizing, from the layout generator's own report of the cell's box."""
    done = generate(sizing, output)
    text = done.stdout + done.stderr
    Path(output).with_suffix(".out").write_text(text)
    return layout_area(text, done.returncode)


def layout_area(text, returncode=0):
    """The area from the generator's 'layout: wrote PATH, W x H um, A um2' line, or the reason it drew none."""
    width, height = layout_size(text, returncode)
    return width * height


def layout_size(text, returncode=0):
    """W and H in um from the generator's 'layout: wrote PATH, W x H um, A um2' line, or the reason it drew none."""
    found = re.findall(r"^layout: wrote \S+, (\S+) x (\S+) um, \S+ um2$", text, flags=re.M)
    if returncode != 0 or len(found) != 1:
        lines = [line.strip() for line in text.strip().splitlines() if line.strip()]
        last = lines[-1] if lines else "no output"
        raise Rejected(last if last.startswith("layout:") else f"layout: {last}")
    try:
        width, height = (float(value) for value in found[0])
    except ValueError:
        raise Rejected(f"layout: the size {found[0]} is not a number") from None
    if not (width > 0 and height > 0 and math.isfinite(width * height)):
        raise Rejected(f"layout: the size {width} x {height} um is not an area")
    return width, height


def post(bench, folder, place):
    """The figures that pewit/spectrum.py prints for a run folder, as signoff's post script runs it."""
    done = subprocess.run([sys.executable, "-m", "pewit.spectrum", bench], capture_output=True, text=True,
                          cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(folder)), stdin=subprocess.DEVNULL)
    (Path(folder) / "post.log").write_text(done.stdout + done.stderr)
    return printed_figures(done.stdout, done.stderr, done.returncode, f"{place} {bench}")


def printed_figures(stdout, stderr, returncode, where):
    """(name, value) pairs of 'name = value' lines. A failed script, an unparsed line or no figure rejects."""
    if returncode != 0:
        lines = [line for line in stderr.strip().splitlines() if line.strip()]
        raise Rejected(f"{where}: {lines[-1] if lines else f'spectrum exited with {returncode}'}")
    figures = []
    for line in stdout.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise Rejected(f"{where}: unparsed line {line.strip()!r}")
        figures.append((match.group(1), value))
    if not figures:
        raise Rejected(f"{where}: printed no figures")
    return figures


# Hand screen

def hand_figures(mixer, conditions):
    """The hand model's figure for each row that it estimates, at one corner."""
    gains = [hand.estimate(mixer, conditions, rf * 1e9) for rf in HAND_RF_GHZ]
    op = gains[0].op
    return {
        "conversion_gain": min(estimate.gain_db for estimate in gains),
        "input_p1db": hand.compression(mixer, conditions).ip1db_dbm,
        "supply_current": op.supply_current * 1e3,
        "if_bandwidth": gains[0].if_pole / 1e9,
        "hbt_vce": op.vce_max,
        "least_vce": min(op.vce.values()),
    }


def screen(mixer, row_list, settings_, details):
    """Reject a candidate whose hand figure misses a row's limit by more than the row's screen allowance,
    or one with a device near saturation by hand."""
    found = {}
    for corner in settings_.corners:
        try:
            figures = hand_figures(mixer, hand.corner(corner))
        except hand.HandError as error:
            raise Rejected(f"screen: hand model at {corner}: {error}") from None
        found[corner] = figures
        for row in row_list:
            if row.name not in figures or row.name not in settings_.screen:
                continue
            allowance = settings_.screen[row.name]
            bound = row.limit - allowance if row.sense == "min" else row.limit + allowance
            value = figures[row.name]
            if (value < bound) if row.sense == "min" else (value > bound):
                details["hand"] = found
                raise Rejected(f"screen: {row.name} {value:.4g} by hand at {corner}, past {bound:.4g}")
        if figures["least_vce"] < settings_.least_vce:
            details["hand"] = found
            raise Rejected(f"screen: the least VCE by hand at {corner} is {figures['least_vce']:.3g} V, under "
                           f"{settings_.least_vce:g} V")
    details["hand"] = found


# Evaluator

def prepare(point, start, lowest_common_mode, row_list, settings_):
    """Map a point onto a sizing table and screen it by hand. This runs in a worker process, since the
    hand model is pure Python and would hold one core for every candidate of a batch in turn.

    Returns the table, what the log keeps (the clipped variables as drawn and the hand figures) and the
    screen's reason, empty where the candidate passed. A point that can't be mapped is rejected."""
    try:
        table, drawn = space.mixer_sizing(point, start, lowest_common_mode)
    except space.SpaceError as error:
        raise Rejected(f"mapping: {error}") from None
    details = {"drawn": drawn}
    try:
        screen(design.build(table, "candidate"), row_list, settings_, details)
    except Rejected as reason:
        return table, details, str(reason)
    return table, details, ""


class Evaluator:
    """Evaluates batches of candidates of one optimiser run under folder, sharing cores among their runs."""

    def __init__(self, space_, row_list, folder, cores, settings_):
        self.space = space_
        self.start = space.start_table(space_)
        self.rows = row_list
        self.folder = Path(folder).resolve()
        self.settings = settings_
        self.cores = cores
        self.models = kit() / "models"
        self.options = spice_options()
        self.seed_worst = {}
        self.lowest_common_mode = next(variable.low for variable in space_.variables
                                       if variable.name == "lo_common_mode")
        self.mapper = None

    def close(self):
        if self.mapper is not None:
            self.mapper.shutdown()
            self.mapper = None

    def seed_order(self):
        """The seeds with the worst leakage over the candidates so far first, then the rest in order."""
        seeds = range(1, self.settings.samples + 1)
        return sorted(seeds, key=lambda seed: (-self.seed_worst.get(seed, -math.inf), seed))

    def batch(self, requests):
        """Evaluate (count, stage, point) requests side by side, with one seed order taken at the start."""
        order = self.seed_order()
        if self.mapper is None:
            self.mapper = ProcessPoolExecutor(max_workers=self.cores, mp_context=multiprocessing.get_context("spawn"))
        with ThreadPoolExecutor(max_workers=self.cores) as pool:
            self.pool = pool
            with ThreadPoolExecutor(max_workers=max(1, len(requests))) as candidates:
                found = list(candidates.map(lambda request: self.candidate(*request, order), requests))
        for candidate in found:
            for place, values in candidate.figures.get("lo_leakage", {}).items():
                seed = int(place.split()[-1])
                self.seed_worst[seed] = max(self.seed_worst.get(seed, -math.inf), *values)
        return found

    def candidate(self, count, stage, point, order):
        candidate = rows.Candidate(count, stage, dict(point))
        candidate.details = {"times": []}
        folder = self.folder / f"candidate_{count:04d}"
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        try:
            self.evaluate(candidate, folder, order)
        except Rejected as reason:
            candidate.reason = str(reason)
        return candidate

    def evaluate(self, candidate, folder, order):
        details = candidate.details

        # Map the point onto a sizing file and screen it by hand
        began = time.monotonic()
        table, found, screened = self.mapper.submit(prepare, candidate.values, self.start, self.lowest_common_mode,
                                                    self.rows, self.settings).result()
        details.update(found)
        details["times"].append(("screen", SCREEN_PLACE, time.monotonic() - began))
        sizing = design.write(table, folder / "sizing.toml", [
            f"Candidate {candidate.count} of an optimiser run, stage {candidate.stage}",
            "Written by pewit/evaluate.py from the point in the trial log.",
        ])
        details["sizing"] = str(sizing)
        if screened:
            raise Rejected(screened)

        # Draw the layout for the area
        began = time.monotonic()
        area = self.pool.submit(draw, sizing, folder / "mixer.gds").result()
        details["times"].append(("layout", LAYOUT_PLACE, time.monotonic() - began))
        candidate.area = area
        candidate.add("core_area", LAYOUT_PLACE, area)
        self.stop_if_missed(candidate, (LAYOUT_PLACE,))

        # Simulate tt, then the other corners
        text = netlist.render(sizing)
        self.corners(candidate, folder, text, self.settings.corners[:1])
        self.stop_if_missed(candidate, self.settings.corners[:1])
        if len(self.settings.corners) > 1:
            self.corners(candidate, folder, text, self.settings.corners[1:])
            self.stop_if_missed(candidate, self.settings.corners[1:])

        # Run the leakage seeds, worst first, stopping after the chunk that holds the first miss
        seeds = order[:self.settings.seed_count]
        chunk = self.settings.leakage_chunk
        for start in range(0, len(seeds), chunk):
            places = [seed_place(seed) for seed in seeds[start:start + chunk]]
            self.leakage(candidate, folder, text, seeds[start:start + chunk])
            self.stop_if_missed(candidate, places)

    def stop_if_missed(self, candidate, places):
        """Reject a candidate that misses a row at any of these places, naming the place of each worst figure."""
        missed = []
        for row in rows.for_values(self.rows, candidate.values):
            found = [(value, place) for place in places for value in candidate.figures.get(row.name, {}).get(place, [])]
            if not found:
                continue
            worst = row.worst(value for value, _ in found)
            if not row.holds(worst):
                place = next(place for value, place in found if value == worst)
                missed.append(f"{row.name} {worst:.4g} at {place} against {row.required:.4g}")
        if missed:
            raise Rejected("missed " + "; ".join(missed))

    def collect(self, candidate, runs):
        """Wait for every (name, place, future) run, log its time, and reject the candidate if any failed."""
        failures = []
        for name, place, future in runs:
            try:
                candidate.details["times"].append((name, place, future.result()))
            except Rejected as error:
                failures.append(f"{place}: {error}")
        if failures:
            raise Rejected("; ".join(failures))

    def benches(self):
        """The benches, other than the leakage, that the rows need."""
        names = []
        for row in self.rows:
            bench = row.figure.split(".")[0]
            if row.figure != AREA_FIGURE and bench != LEAKAGE_BENCH and bench not in names:
                names.append(bench)
        return names

    def runs(self, corner, bench):
        """The run folders and decks of one bench at one corner, the IF sweep's groups split into parts."""
        conditions = hand.corner(corner)
        if bench != "ifbw":
            return [(bench, deck(bench, conditions, self.models, options=self.options))]
        groups = [str(number) for number in range(1, len(spectrum.IF_GROUPS) + 1)]
        parts = min(self.settings.ifbw_parts, len(groups))
        return [(f"ifbw_part{index}", deck(bench, conditions, self.models, options=self.options,
                                           loop=("group", groups[index::parts]))) for index in range(parts)]

    def corners(self, candidate, folder, text, corners):
        """Run every bench at these corners side by side and add the rows' figures."""
        runs = [(name, corner, self.pool.submit(ngspice, folder / corner / name, bench, deck_text, text))
                for corner in corners for bench in self.benches() for name, deck_text in self.runs(corner, bench)]
        self.collect(candidate, runs)

        for corner in corners:
            for bench in self.benches():
                bench_folder = folder / corner / bench
                if bench == "ifbw":
                    bench_folder.mkdir(exist_ok=True)
                    for part in range(min(self.settings.ifbw_parts, len(spectrum.IF_GROUPS))):
                        for path in (folder / corner / f"ifbw_part{part}").glob("ifbw_*.txt"):
                            shutil.copy(path, bench_folder / path.name)
                self.measure(candidate, bench, bench_folder, corner)

    def measure(self, candidate, bench, bench_folder, place):
        """Add the figures that pewit/spectrum.py reads from a bench's run folder to the rows that use them."""
        figures = post(bench, bench_folder, place)
        for row in self.rows:
            row_bench, name = row.figure.split(".", 1)
            if row_bench != bench:
                continue
            values = [value for figure, value in figures if figure == name]
            if not values:
                raise Rejected(f"{place} {bench}: printed no {name}")
            for value in values:
                candidate.add(row.name, place, value)

    def leakage(self, candidate, folder, text, seeds):
        conditions = hand.corner("tt")
        runs = []
        for seed in seeds:
            leakage_deck = deck(LEAKAGE_BENCH, conditions, self.models, seed, self.options)
            future = self.pool.submit(ngspice, folder / f"seed_{seed}", LEAKAGE_BENCH, leakage_deck, text)
            runs.append((LEAKAGE_BENCH, seed_place(seed), future))
        self.collect(candidate, runs)

        for seed in seeds:
            self.measure(candidate, LEAKAGE_BENCH, folder / f"seed_{seed}", seed_place(seed))

# Final stage on the extracted layout

"""Judges the least-area schematic-feasible candidates of an optimiser run on their extracted layouts.

Each chosen candidate gets a build folder FINAL/candidate_NNNN with its rendered netlist and the GDS that
the evaluator drew. signoff runs drc, lvs, pex and spec on it, which simulates every bench on the extracted
netlist at the three CI corners, the leakage bench on 40 mismatch samples at each of them. Every binding row is
judged there at its limit. The candidates that hold then run the conversion, compression, supply and ifbw
benches at the four crossings, judged at the limits. The pick is the least-area candidate that holds at both.

The trial log gets one line for each chosen candidate with its schematic, extracted and crossing figures side
by side, and final.md tabulates them with the shift of each row from schematic to extracted figure.
"""

import dataclasses
import json
import math
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import crossings, netlist, rows, space, space_check

ROOT = Path(__file__).parent.parent
CONFIG = Path("signoff") / "mixer.toml"
CHECKS = ("drc", "lvs", "pex")
SIGNOFF_CHECKS = CHECKS + ("spec",)
LAYOUT_PLACE = "layout"

# A signoff run this long has hung, and the stage stops rather than judge the candidate by the machine's speed
SIGNOFF_SECONDS = 3 * 3600


class FinalError(RuntimeError):
    """A final stage that can't go on, with the reason."""


class Failed(Exception):
    """A step of one final candidate that failed, with the reason."""


@dataclass(frozen=True)
class Settings:
    """How many candidates the stage extracts."""

    count: int


@dataclass
class Outcome:
    """What the final stage found for one candidate. A step that was not reached leaves its field empty."""

    candidate: rows.Candidate
    checks: dict = field(default_factory=dict)
    extracted: dict = field(default_factory=dict)
    crossings: dict = field(default_factory=dict)
    reasons: list = field(default_factory=list)
    held_extracted: bool = False
    held_crossings: bool = False
    seconds: dict = field(default_factory=dict)

    @property
    def held(self):
        return self.held_extracted and self.held_crossings and not self.reasons


def settings(space_):
    """The [final] table of a space file."""
    table = space_.table.get("final")
    if not isinstance(table, dict):
        raise space.SpaceError(f"{space_.path}: no [final] table")
    count = table.get("count")
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise space.SpaceError(f"{space_.path}: final.count is {count!r}, not a count")
    unknown = set(table) - {"count"}
    if unknown:
        raise space.SpaceError(f"{space_.path}: [final] has {', '.join(sorted(unknown))}, which it does not know")
    return Settings(count)


def extracted_rows(row_list):
    """The rows as judged on the extracted layout, each at its limit."""
    return [dataclasses.replace(row, margin=0.0, by_values=()) for row in row_list]


def chosen(candidates, row_list, count):
    """The least-area candidates that hold every row on the schematic, one for each distinct sizing, the
    lower count first among equal areas."""
    found, sizings = [], set()
    ranked = sorted((candidate for candidate in candidates
                     if "repeat_of" not in candidate.details and rows.judge(candidate, row_list).feasible),
                    key=lambda candidate: (candidate.area, candidate.count))
    for candidate in ranked:
        sizing = candidate.details.get("sizing")
        text = Path(sizing).read_text() if sizing and Path(sizing).is_file() else None
        if text is None:
            raise FinalError(f"candidate {candidate.count} has no sizing file")
        body = "\n".join(line for line in text.splitlines() if not line.startswith("#"))
        if body in sizings:
            continue
        sizings.add(body)
        found.append(candidate)
        if len(found) == count:
            break
    return found


def area_at_layout(figures):
    """signoff's figures with the area rows at the place 'layout', where the optimiser judges the area."""
    found = dict(figures)
    for name, places in figures.items():
        if name.startswith("core_area"):
            found[name] = {LAYOUT_PLACE: [value for values in places.values() for value in values]}
    return found


def worst(row, figures, places=None):
    """The worst figure of a row over its places, or over the given ones, None where it has none."""
    values = [value for place in (places or row.places) for value in figures.get(row.name, {}).get(place, [])]
    return row.worst(values) if values else None


def shift_asked(row, schematic, extracted):
    """The margin that a row's schematic figure needs for its extracted figure to sit at the limit:
    how far the extracted figure lies on the failing side of the schematic one."""
    if schematic is None or extracted is None:
        return None
    return schematic - extracted if row.sense == "min" else extracted - schematic


# Signoff runs

def relative(path):
    return str(Path(path).resolve().relative_to(ROOT))


def signoff(command, folder, log):
    """Run one signoff command in the project's root, stopping the stage where signoff can't run."""
    try:
        return space_check.signoff_process(command, folder, Path(log).name, SIGNOFF_SECONDS)
    except space_check.CheckFailed as error:
        raise FinalError(str(error)) from None


def prepare(candidate, folder):
    """The candidate's build folder: its rendered netlist and its drawn GDS, as signoff's [vars] build reads them."""
    sizing = Path(candidate.details["sizing"])
    gds = sizing.parent / "mixer.gds"
    if not gds.is_file():
        raise Failed(f"candidate {candidate.count} has no drawn GDS at {gds}")
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "netlist").mkdir(parents=True)
    (folder / "gds").mkdir()
    (folder / "netlist" / "mixer.spice").write_text(netlist.render(sizing))
    shutil.copy(gds, folder / "gds" / "mixer.gds")
    shutil.copy(sizing, folder / "sizing.toml")


def spec_stage(outcome, folder, cores):
    """drc, lvs, pex and every bench on the extracted layout, read from signoff's report and values."""
    name = f"final-{outcome.candidate.count:04d}"
    out = folder / "signoff"
    command = ["signoff", "run", str(CONFIG), "--only", ",".join(SIGNOFF_CHECKS), "-j", str(cores),
               "-D", f"build={relative(folder)}", "-D", f"variant=-{name}", "--out", relative(out)]
    done = signoff(command, folder, folder / "signoff.out")
    try:
        space_check.signoff_ran(done.returncode, done.stdout, done.stderr)
        report = space_check.read_report(out / "report.json")
        space_check.judged_files(report, f"mixer-{name}", {
            folder / "gds" / "mixer.gds": space_check.digest(folder / "gds" / "mixer.gds"),
            folder / "netlist" / "mixer.spice": space_check.digest(folder / "netlist" / "mixer.spice"),
        })
    except space_check.CheckFailed as reason:
        raise Failed(str(reason)) from None
    for check in SIGNOFF_CHECKS:
        state, reason = space_check.check_outcome(report, check)
        outcome.checks[check] = state
        if reason and check in CHECKS:
            outcome.reasons.append(reason)
    try:
        outcome.extracted = area_at_layout(crossings.read_values(out / "spec" / "values.csv"))
    except crossings.ValuesError as error:
        raise Failed(str(error)) from None


def crossing_stage(outcome, folder, cores):
    """The crossings benches on the extracted layout, read from signoff sim's values. signoff sim exits
    non-zero whenever a row misses, so its status is left to the judgement of the values."""
    name = f"final-{outcome.candidate.count:04d}"
    command = ["signoff", "sim", str(CONFIG), *crossings.BENCHES, "--corner", ",".join(crossings.CROSSINGS),
               "-j", str(cores), "-D", f"build={relative(folder)}", "-D", f"variant=-{name}",
               "--out", relative(folder / "crossings")]
    signoff(command, folder, folder / "crossings.out")
    try:
        outcome.crossings = crossings.read_values(folder / "crossings" / "spec" / "values.csv")
    except crossings.ValuesError as error:
        raise Failed(str(error)) from None


def step(outcome, stage, folder, cores):
    """Run one stage of one candidate, keeping its reason where it fails and its wall time."""
    began = time.monotonic()
    try:
        stage(outcome, folder, cores)
    except Failed as reason:
        outcome.reasons.append(str(reason))
    outcome.seconds[stage.__name__] = time.monotonic() - began
    return outcome


# The stage

class Stage:
    """The final stage of one optimiser run, writing into FOLDER/final and FOLDER/final.md."""

    def __init__(self, settings_, row_list, folder, cores, say, log_path=None):
        self.settings = settings_
        self.schematic_rows = row_list
        self.rows = extracted_rows(row_list)
        self.folder = Path(folder).resolve() / "final"
        self.report_path = Path(folder) / "final.md"
        self.log_path = Path(log_path) if log_path else Path(folder) / "trials.jsonl"
        self.cores = cores
        self.say = say
        if not self.folder.is_relative_to(ROOT):
            raise FinalError(f"{self.folder} is outside {ROOT}, where signoff can't say which files it judged")
        self.crossing_rows, self.units = crossings.binding_rows()

    def run(self, candidates):
        """Judge the chosen candidates and return the pick, or raise rows.NoFeasible."""
        picked = chosen(candidates, self.schematic_rows, self.settings.count)
        if not picked:
            raise rows.NoFeasible(f"none of the {len(candidates)} candidates holds every row on the schematic")
        self.say(f"final: {len(picked)} least-area schematic-feasible candidates, "
                 f"{', '.join(f'{c.count} ({c.area:.0f} um2)' for c in picked)}")
        outcomes = [Outcome(candidate) for candidate in picked]
        for outcome in outcomes:
            try:
                prepare(outcome.candidate, self.folder_of(outcome))
            except Failed as reason:
                outcome.reasons.append(str(reason))

        # Extract and simulate every bench at the CI corners
        self.side_by_side(spec_stage, [outcome for outcome in outcomes if not outcome.reasons])
        for outcome in outcomes:
            self.judge_extracted(outcome)

        # Run the crossings on those that held
        held = [outcome for outcome in outcomes if outcome.held_extracted and not outcome.reasons]
        self.side_by_side(crossing_stage, held)
        for outcome in held:
            self.judge_crossings(outcome)

        for outcome in outcomes:
            self.log(outcome)
        self.report_path.write_text("\n".join(report(outcomes, self.schematic_rows, self.rows,
                                                     self.crossing_rows)) + "\n")
        self.say(f"final: wrote {self.report_path}")
        passing = [outcome for outcome in outcomes if outcome.held]
        if not passing:
            raise rows.NoFeasible(f"none of the {len(outcomes)} final candidates holds every binding row on its "
                                  f"extracted layout at the CI corners and the crossings")
        pick = min(passing, key=lambda outcome: (outcome.candidate.area, outcome.candidate.count)).candidate
        pick.details["final"] = True
        return pick

    def folder_of(self, outcome):
        return self.folder / f"candidate_{outcome.candidate.count:04d}"

    def side_by_side(self, stage, outcomes):
        if not outcomes:
            return
        jobs = min(len(outcomes), self.cores)
        each = max(1, self.cores // jobs)
        self.say(f"final: {stage.__name__} on {len(outcomes)} candidates, {jobs} at a time with {each} cores each")
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = [pool.submit(step, outcome, stage, self.folder_of(outcome), each) for outcome in outcomes]
            for future in futures:
                outcome = future.result()
                seconds = outcome.seconds[stage.__name__]
                state = "; ".join(outcome.reasons) if outcome.reasons else "ran"
                self.say(f"final: candidate {outcome.candidate.count} {stage.__name__} {state}, {seconds:.0f} s")

    def judge_extracted(self, outcome):
        if outcome.reasons:
            return
        candidate = rows.Candidate(outcome.candidate.count, "final", outcome.candidate.values,
                                   outcome.candidate.area, outcome.extracted)
        verdict = rows.judge(candidate, self.rows)
        outcome.held_extracted = verdict.feasible
        outcome.reasons += [f"extracted: {failure}" for failure in verdict.failures]
        self.say(f"final: candidate {outcome.candidate.count} on its extracted layout "
                 f"{'holds every row' if verdict.feasible else 'misses: ' + '; '.join(verdict.failures)}")

    def judge_crossings(self, outcome):
        if outcome.reasons:
            return
        judged = crossings.judge(outcome.crossings, self.crossing_rows, self.units)
        outcome.held_crossings = crossings.passed(judged)
        missed = [f"crossings: {entry.row.name} {entry.status} at {entry.place}"
                  + (f", {entry.worst:.4g}" if entry.worst is not None else "")
                  for entry in judged if entry.status != "met"]
        outcome.reasons += missed
        self.say(f"final: candidate {outcome.candidate.count} at the crossings "
                 f"{'holds every row' if not missed else 'misses: ' + '; '.join(missed)}")

    def log(self, outcome):
        candidate = outcome.candidate
        shifts = {row.name: shift_asked(row, worst(row, candidate.figures), worst(row, outcome.extracted))
                  for row in self.schematic_rows}
        entry = {
            "count": candidate.count,
            "stage": "final",
            "values": candidate.values,
            "area": candidate.area,
            "feasible": outcome.held,
            "held_extracted": outcome.held_extracted,
            "held_crossings": outcome.held_crossings,
            "checks": outcome.checks,
            "failures": outcome.reasons,
            "figures": {"schematic": candidate.figures, "extracted": outcome.extracted,
                        "crossings": outcome.crossings},
            "shifts": shifts,
            "seconds": outcome.seconds,
            "sizing": candidate.details.get("sizing"),
        }
        with self.log_path.open("a") as handle:
            handle.write(json.dumps(entry) + "\n")


# Report

def number(value, digits=3):
    return "-" if value is None or not math.isfinite(value) else f"{value:.{digits}f}"


def report(outcomes, schematic_rows, extracted_rows_, crossing_rows):
    """final.md: one table of the candidates' checks and verdicts, and one of each row's figures side by side."""
    lines = [
        "# Final stage",
        "",
        "Made by pewit/final.py. Each candidate was extracted by signoff and judged on its extracted layout at "
        "the CI corners and the 40 leakage samples, and the candidates that held were judged at the four "
        "crossings. A shift is how far a row's extracted figure lies on its failing side of the schematic one, "
        "which is the margin that the schematic needs.",
        "",
        "| Candidate | Area (um2) | DRC | LVS | PEX | Extracted | Crossings | Verdict | Reasons |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for outcome in outcomes:
        checks = [outcome.checks.get(check, "not run") for check in CHECKS]
        extracted = "held" if outcome.held_extracted else "missed" if outcome.extracted else "not run"
        crossed = "held" if outcome.held_crossings else "missed" if outcome.crossings else "not run"
        reasons = "; ".join(outcome.reasons).replace("|", "\\|")
        lines.append(f"| {outcome.candidate.count} | {outcome.candidate.area:.0f} | {' | '.join(checks)} | "
                     f"{extracted} | {crossed} | {'PASS' if outcome.held else 'FAIL'} | {reasons} |")
    lines += [
        "",
        "| Candidate | Row | Required on the schematic | Schematic | Required extracted | Extracted | Shift | "
        "Crossings |",
        "|---|---|---|---|---|---|---|---|",
    ]
    crossing = {row.name: row for row in crossing_rows}
    for outcome in outcomes:
        judged = rows.for_values(schematic_rows, outcome.candidate.values)
        for schematic_row, extracted_row in zip(judged, extracted_rows_):
            before = worst(schematic_row, outcome.candidate.figures)
            after = worst(extracted_row, outcome.extracted)
            at_crossings = worst(crossing[schematic_row.name], outcome.crossings) \
                if schematic_row.name in crossing else None
            lines.append(f"| {outcome.candidate.count} | {schematic_row.name} | {schematic_row.required:g} | "
                         f"{number(before)} | {extracted_row.required:g} | {number(after)} | "
                         f"{number(shift_asked(schematic_row, before, after))} | {number(at_crossings)} |")
    lines += [
        "",
        "| Row | Largest shift over the candidates | Margins that this run asked of them |",
        "|---|---|---|",
    ]
    for row in schematic_rows:
        shifts = [shift_asked(row, worst(row, outcome.candidate.figures), worst(row, outcome.extracted))
                  for outcome in outcomes]
        shifts = [value for value in shifts if value is not None]
        asked = sorted({row.for_values(outcome.candidate.values).margin for outcome in outcomes} or {row.margin})
        lines.append(f"| {row.name} | {number(max(shifts)) if shifts else '-'} | "
                     f"{', '.join(f'{margin:g}' for margin in asked)} |")
    return lines

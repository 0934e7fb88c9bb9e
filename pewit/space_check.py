# Sizing space check

"""Draws each sizing of the corner set and takes it through signoff's drc and lvs.

For each sizing file, named by its stem NAME, the check renders the schematic netlist into
OUT/NAME/netlist/mixer.spice, draws the layout into OUT/NAME/gds/mixer.gds and holds the generator's area
against the box of the GDS that it wrote. It then runs `signoff run signoff/mixer.toml --only drc,lvs` with
the build folder OUT/NAME and the variant -NAME, and reads both checks from the report.json in
build/signoff/mixer-NAME. The sizings run side by side, one folder each, and OUT/report.md holds a row for
each. A sizing passes only when its area agrees and both checks pass.
"""

import argparse
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from . import design, evaluate, netlist
from .layout import guard_ring

ROOT = Path(__file__).parent.parent
CONFIG = Path("signoff") / "mixer.toml"
SIGNOFF_FOLDER = ROOT / "build" / "signoff"
CHECKS = ("drc", "lvs")
STATES = ("pass", "fail", "error", "open", "n/a")

AREA_LIMIT_UM2 = 1.0

SIGNOFF_SECONDS = 1800
VERDICT_LINE = re.compile(r"SIGNOFF (PARTIAL|FAIL)\b")
EXIT_STATUS = {"PARTIAL": 0, "FAIL": 1}
ITEMS_NAMED = 3


class CheckFailed(Exception):
    """A step of one sizing that failed, with the reason for its row."""


@dataclass
class Outcome:
    """What the check found for one sizing. A figure or check that was not reached stays None."""

    name: str
    size: tuple = None
    generator_area: float = None
    gds_area: float = None
    checks: dict = field(default_factory=dict)
    reasons: list = field(default_factory=list)
    seconds: float = 0.0

    @property
    def difference(self):
        if self.generator_area is None or self.gds_area is None:
            return None
        return self.gds_area - self.generator_area

    @property
    def passed(self):
        return not self.reasons and all(self.checks.get(check) == "pass" for check in CHECKS)


# Layout area

def generator_size(text, returncode=0):
    """W and H in um from the generator's 'layout: wrote' line, or the reason it gave none."""
    try:
        return evaluate.layout_size(text, returncode)
    except evaluate.Rejected as reason:
        raise CheckFailed(f"{reason} (exit {returncode})") from None


def gds_size(path):
    """W and H in um of the box of a GDS file's one top cell."""
    try:
        _, top = guard_ring.read(path)
    except guard_ring.RingError as error:
        raise CheckFailed(f"gds: {error}") from None
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise CheckFailed(f"gds: {path}: the top cell {top.name} is empty")
    return box.width(), box.height()


def hold_area(generator, gds, limit=AREA_LIMIT_UM2):
    """Fail where the GDS's area lies more than limit off the generator's."""
    difference = gds[0] * gds[1] - generator[0] * generator[1]
    if abs(difference) > limit:
        raise CheckFailed(f"area: the GDS's is {difference:+.2f} um2 off the generator's, past {limit:g} um2")
    return difference


# Signoff report

def last_line(text):
    lines = [line.strip() for line in text.strip().splitlines() if line.strip()]
    return lines[-1] if lines else ""


def signoff_ran(returncode, stdout, stderr=""):
    """Fail a signoff run that crashed, ended without its verdict line or exited with the wrong status."""
    match = VERDICT_LINE.match(last_line(stdout))
    if not match or EXIT_STATUS[match.group(1)] != returncode:
        said = last_line(stderr) or last_line(stdout) or "no output"
        raise CheckFailed(f"signoff exited with {returncode}: {said}")


def read_report(path):
    """A signoff report.json as a dict with a checks table."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CheckFailed(f"signoff wrote no {path}") from None
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise CheckFailed(f"{path}: not JSON: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise CheckFailed(f"{path}: no checks table")
    return report


def judged_files(report, name, files, root=ROOT):
    """Fail a report of another run, or one that judged other files than these {path: SHA-256}."""
    if report.get("name") != name:
        raise CheckFailed(f"report.json is of {report.get('name')!r}, not {name!r}")
    inputs = report.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise CheckFailed("report.json lists no inputs")
    judged = {(Path(root) / path).resolve(): digest for path, digest in inputs.items()}
    for path, digest in files.items():
        found = judged.get(Path(path).resolve())
        if found is None:
            raise CheckFailed(f"signoff did not judge {path}")
        if found != digest:
            raise CheckFailed(f"signoff judged another {path} than the one drawn")


def check_outcome(report, check):
    """(state, reason) of one check of a report, the reason empty where it passed. A check that is
    missing, judged nothing or does not hang together fails."""
    result = report["checks"].get(check)
    if result is None:
        return "missing", f"{check}: not in report.json"
    if not isinstance(result, dict) or result.get("status") not in STATES or not isinstance(result.get("items"), list):
        return "garbled", f"{check}: no known status or no list of items"
    items = result["items"]
    if not all(isinstance(item, dict) and item.get("status") in STATES for item in items):
        return "garbled", f"{check}: an item has no known status"
    status = result["status"]
    missed = [item for item in items if item["status"] != "pass"]
    if status == "pass":
        if items and not missed:
            return "pass", ""
        return "garbled", f"{check}: passed with {len(items)} items of which {len(missed)} did not pass"
    if status == "n/a":
        return "n/a", f"{check}: judged nothing, {'; '.join(map(str, result.get('notes', []))) or 'no reason given'}"
    named = "; ".join(f"{item.get('name')}: {item.get('text')}" for item in missed[:ITEMS_NAMED])
    more = f" and {len(missed) - ITEMS_NAMED} more" if len(missed) > ITEMS_NAMED else ""
    return status, f"{check} {status}: {named or 'no item says why'}{more}"


def signoff_outcomes(report, checks=CHECKS):
    """{check: (state, reason)} for the checks of a report."""
    return {check: check_outcome(report, check) for check in checks}


# One sizing

def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def signoff_process(command, folder, log="signoff.out", seconds=SIGNOFF_SECONDS):
    """Run one signoff command in the project's root and keep its output in the folder's file LOG. Each run
    gets its own temporary folder, so that runs side by side share no files of fixed names there."""
    scratch = Path(folder) / "signoff_tmp"
    scratch.mkdir(parents=True, exist_ok=True)
    try:
        done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=seconds,
                              env=dict(os.environ, TMPDIR=str(scratch)), stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise CheckFailed("signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CheckFailed(f"{' '.join(command[:2])} ran past {seconds} s") from None
    (Path(folder) / log).write_text(done.stdout + done.stderr)
    return done


def run_signoff(folder, name):
    """Run signoff's drc and lvs on a sizing's folder and return the path of its report.json."""
    report = SIGNOFF_FOLDER / f"mixer-{name}" / "report.json"
    report.unlink(missing_ok=True)
    command = ["signoff", "run", str(CONFIG), "--only", ",".join(CHECKS), "-D", f"build={folder.relative_to(ROOT)}",
               "-D", f"variant=-{name}"]
    done = signoff_process(command, folder)
    signoff_ran(done.returncode, done.stdout, done.stderr)
    return report


def check_sizing(sizing, out):
    """Draw one sizing, hold its area and take it through drc and lvs."""
    name = Path(sizing).stem
    folder = Path(out).resolve() / name
    outcome = Outcome(name)
    began = time.monotonic()
    try:
        steps(Path(sizing).resolve(), folder, outcome)
    except CheckFailed as reason:
        outcome.reasons.append(str(reason))
    outcome.seconds = time.monotonic() - began
    return outcome


def steps(sizing, folder, outcome):
    """The steps of one sizing in its emptied folder, filling in outcome as they go."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # Render the schematic netlist
    schematic = folder / "netlist" / "mixer.spice"
    try:
        text = netlist.render(sizing)
    except design.SizingError as error:
        raise CheckFailed(f"netlist: {error}") from None
    schematic.parent.mkdir()
    schematic.write_text(text)

    # Draw the layout and read its size from the generator and from the GDS
    gds = folder / "gds" / "mixer.gds"
    gds.parent.mkdir()
    try:
        done = evaluate.generate(sizing, gds)
    except evaluate.EvaluationError as error:
        raise CheckFailed(f"layout: {error}") from None
    (folder / "layout.out").write_text(done.stdout + done.stderr)
    outcome.size = generator_size(done.stdout + done.stderr, done.returncode)
    outcome.generator_area = outcome.size[0] * outcome.size[1]
    drawn = gds_size(gds)
    outcome.gds_area = drawn[0] * drawn[1]

    # Hold the areas, then go on to signoff either way
    try:
        hold_area(outcome.size, drawn)
    except CheckFailed as reason:
        outcome.reasons.append(str(reason))

    # Run drc and lvs, read their states and make sure that they judged this sizing's files
    report = read_report(run_signoff(folder, outcome.name))
    for check, (state, reason) in signoff_outcomes(report).items():
        outcome.checks[check] = state
        if reason:
            outcome.reasons.append(reason)
    judged_files(report, f"mixer-{outcome.name}", {gds: digest(gds), schematic: digest(schematic)})


# Report

def cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def row(outcome):
    size = f"{outcome.size[0]:.3f} x {outcome.size[1]:.3f}" if outcome.size else "-"
    areas = [f"{value:.2f}" if value is not None else "-"
             for value in (outcome.generator_area, outcome.gds_area)]
    difference = f"{outcome.difference:+.2f}" if outcome.difference is not None else "-"
    checks = [outcome.checks.get(check, "not run") for check in CHECKS]
    verdict = "PASS" if outcome.passed else "FAIL"
    return "| " + " | ".join(cell(part) for part in (outcome.name, size, *areas, difference, *checks, verdict,
                                                       "; ".join(outcome.reasons))) + " |"


def report(outcomes, command):
    ordered = sorted(outcomes, key=lambda outcome: outcome.name)
    passed = sum(outcome.passed for outcome in ordered)
    return [
        "# Sizing space check",
        "",
        f"Made by `{command}`. The check renders each sizing's netlist, draws its layout with the layout "
        f"generator and runs signoff's drc and lvs on the two. It simulates nothing. A sizing stops at its "
        f"first failed step, except that drc and lvs still run after an area that disagrees. {passed} of "
        f"{len(ordered)} sizings passed.",
        "",
        f"A sizing passes when the GDS's area lies within {AREA_LIMIT_UM2:g} um2 of the generator's, which "
        f"is the area model of the optimiser, and drc and lvs pass.",
        "",
        "| Sizing | W x H (um) | Generator area (um2) | GDS area (um2) | Difference (um2) | DRC | LVS | Verdict "
        "| Reason |",
        "|---|---|---|---|---|---|---|---|---|",
        *(row(outcome) for outcome in ordered),
    ]


def failed(outcomes):
    return any(not outcome.passed for outcome in outcomes)


def progress(outcome, done, total):
    size = f"{outcome.size[0]:.2f} x {outcome.size[1]:.2f} um, " if outcome.size else ""
    checks = ", ".join(f"{check} {outcome.checks.get(check, 'not run')}" for check in CHECKS)
    line = f"space-check: [{done}/{total}] {outcome.name} {'PASS' if outcome.passed else 'FAIL'}, {size}{checks}, " \
           f"{outcome.seconds:.0f} s"
    print(line + "".join(f"\n    {reason}" for reason in outcome.reasons), flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw each sizing and take it through signoff's drc and lvs.")
    parser.add_argument("sizings", nargs="+", help="sizing files, such as tests/cases/space_*.toml")
    parser.add_argument("--out", default="build/space", help="folder of the sizings' builds and report.md")
    parser.add_argument("--jobs", type=int, default=1, help="sizings checked at once")
    args = parser.parse_args(argv)

    # Refuse names that would share a folder
    names = [Path(sizing).stem for sizing in args.sizings]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        print(f"space-check: more than one sizing file is named {', '.join(twice)}", file=sys.stderr)
        return 2
    if args.jobs < 1:
        print(f"space-check: --jobs {args.jobs} is not a count", file=sys.stderr)
        return 2

    # Refuse a folder outside the project, since signoff records the digests only of files inside it
    out = Path(args.out)
    if not out.resolve().is_relative_to(ROOT):
        print(f"space-check: {out} is outside {ROOT}, where signoff can't say which files it judged",
              file=sys.stderr)
        return 2

    # Check the sizings side by side
    began = time.monotonic()
    print(f"space-check: {len(args.sizings)} sizings, {args.jobs} at a time, into {out}", flush=True)
    outcomes = []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(check_sizing, sizing, out): sizing for sizing in args.sizings}
        for future in as_completed(futures):
            try:
                outcome = future.result()
            except Exception as error:
                outcome = Outcome(Path(futures[future]).stem, reasons=[f"the check itself failed: {error!r}"])
            outcomes.append(outcome)
            progress(outcome, len(outcomes), len(futures))

    # Write the report
    command = " ".join(["python -m pewit.space_check", *args.sizings, "--out", str(out), "--jobs", str(args.jobs)])
    path = out / "report.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(report(outcomes, command)) + "\n")
    count = sum(outcome.passed for outcome in outcomes)
    print(f"space-check: wrote {path}, {count} of {len(outcomes)} sizings passed, "
          f"{time.monotonic() - began:.0f} s", flush=True)
    return 1 if failed(outcomes) else 0


if __name__ == "__main__":
    sys.exit(main())

# Crossings report

"""Judges the mixer's extracted figures at the four crossing corners against its binding rows.

`make crossings` runs `signoff sim` of the conversion, compression, supply and ifbw benches on the
extracted layout at slow_cold, fast_hot_low, res_fast_hbt_slow and res_slow_hbt_fast, and this module
reads the values.csv that the run leaves. Each binding row that those benches print is judged at each
crossing by its worst figure there. The command exits with status 1 when a row misses, a figure is
missing, a line can't be read or a figure came from the schematic.
"""

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import rows

ROOT = Path(__file__).parent.parent
LIMITS = ROOT / "signoff" / "mixer.limits.toml"
CROSSINGS = ("slow_cold", "fast_hot_low", "res_fast_hbt_slow", "res_slow_hbt_fast")
BENCHES = ("conversion", "compression", "supply", "ifbw")
NETLIST = "layout"
COLUMNS = ("row", "where", "value", "unit", "netlist")


class ValuesError(RuntimeError):
    """A values file or limits file that can't be read, with the reason."""


@dataclass(frozen=True)
class Judged:
    """One row at one place: its worst figure, None where there is none, and the row's unit."""

    row: rows.Row
    place: str
    worst: float
    unit: str

    @property
    def status(self):
        if self.worst is None:
            return "missing"
        return "met" if self.row.holds(self.worst) else "missed"


def place_of(where):
    """The place of a values line: the corner, or 'seed N' for sample N at tt as the optimiser names it."""
    match = re.fullmatch(r"(\S+) sample (\d+)", where)
    if not match:
        return where
    corner, sample = match.groups()
    return f"seed {int(sample)}" if corner == "tt" else f"{corner} seed {int(sample)}"


def read_values(path, netlist=NETLIST):
    """{row: {place: [values]}} from the values.csv that signoff leaves, in print order. Every line must
    name a row, a place and a finite number, and come from the given netlist."""
    path = Path(path)
    if not path.is_file():
        raise ValuesError(f"{path}: no such values file")
    figures = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != COLUMNS:
            raise ValuesError(f"{path}: the header is {header!r}, not {','.join(COLUMNS)}")
        for number, record in enumerate(reader, start=2):
            if not record:
                continue
            if len(record) != len(COLUMNS):
                raise ValuesError(f"{path}: line {number} has {len(record)} fields, not {len(COLUMNS)}")
            row, where, text, _, source = record
            if not row or not where:
                raise ValuesError(f"{path}: line {number} names no row or no place")
            try:
                value = float(text)
            except ValueError:
                raise ValuesError(f"{path}: line {number} holds {text!r}, not a number") from None
            if not math.isfinite(value):
                raise ValuesError(f"{path}: line {number} holds {text}")
            if source != netlist:
                raise ValuesError(f"{path}: line {number} is of the {source or 'unnamed'} netlist, not the "
                                  f"{netlist} one")
            figures.setdefault(row, {}).setdefault(place_of(where), []).append(value)
    if not figures:
        raise ValuesError(f"{path}: no values")
    return figures


def binding_rows(limits=LIMITS, benches=BENCHES, places=CROSSINGS):
    """The binding rows of a limits file that the benches print, each judged at places with no margin,
    and the unit of each row."""
    found, units = [], {}
    try:
        for spec, sense in rows.binding_specs(limits):
            if spec["figure"].split(".")[0] in benches:
                found.append(rows.Row(spec["name"], spec["figure"], spec[sense], sense, tuple(places)))
                units[spec["name"]] = spec.get("unit", "")
    except rows.RowError as error:
        raise ValuesError(str(error)) from None
    if not found:
        raise ValuesError(f"{limits}: no binding row of the benches {', '.join(benches)}")
    return found, units


def judge(figures, row_list, units=None):
    """A Judged entry for each row at each of its places, in the rows' order."""
    units = units or {}
    found = []
    for row in row_list:
        for place in row.places:
            values = figures.get(row.name, {}).get(place)
            found.append(Judged(row, place, row.worst(values) if values else None, units.get(row.name, "")))
    return found


def passed(judged):
    return all(entry.status == "met" for entry in judged)


def limit_text(row, unit):
    return f"{'at least' if row.sense == 'min' else 'at most'} {row.limit:g} {unit}".strip()


def report(judged, source):
    """The crossings table as Markdown lines, a row of the specification a line and a crossing a column."""
    places = list(dict.fromkeys(entry.place for entry in judged))
    names = list(dict.fromkeys(entry.row.name for entry in judged))
    table = {(entry.row.name, entry.place): entry for entry in judged}
    lines = [
        "# Crossings",
        "",
        f"Made by pewit/crossings.py from {source}. Each cell is the row's worst figure at that crossing on "
        f"the extracted layout, judged against the specification's limit.",
        "",
        "| Row | Limit | " + " | ".join(places) + " | Verdict |",
        "|---|---|" + "---|" * len(places) + "---|",
    ]
    for name in names:
        entries = [table[(name, place)] for place in places if (name, place) in table]
        cells = []
        for entry in entries:
            if entry.worst is None:
                cells.append("missing")
            else:
                cells.append(f"{entry.worst:.3f}" + (" (missed)" if entry.status == "missed" else ""))
        verdict = "met" if passed(entries) else "missed"
        lines.append(f"| {name} | {limit_text(entries[0].row, entries[0].unit)} | " + " | ".join(cells)
                     + f" | {verdict} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge the crossings run against the binding rows.")
    parser.add_argument("values", help="values.csv of signoff sim at the four crossings")
    parser.add_argument("--limits", default=str(LIMITS), help="the specification's limits file")
    parser.add_argument("-o", "--output", help="where to write the report")
    args = parser.parse_args(argv)
    try:
        row_list, units = binding_rows(args.limits)
        judged = judge(read_values(args.values), row_list, units)
    except ValuesError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    # Print each figure against its limit
    for entry in judged:
        figure = "no figure" if entry.worst is None else f"{entry.worst:.3f} {entry.unit}".strip()
        print(f"crossings: {entry.row.name} at {entry.place}: {figure}, {limit_text(entry.row, entry.unit)}, "
              f"{entry.status}", flush=True)

    text = "\n".join(report(judged, args.values)) + "\n"
    if args.output:
        Path(args.output).parent.mkdir(parents=True, exist_ok=True)
        Path(args.output).write_text(text)
        print(f"crossings: wrote {args.output}", flush=True)
    missed = [entry for entry in judged if entry.status != "met"]
    print(f"crossings: {len(judged) - len(missed)} of {len(judged)} figures met"
          + (f", {len(missed)} missed or missing" if missed else ""), flush=True)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())

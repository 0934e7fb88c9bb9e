# Leakage over mismatch samples

"""Summarises the LO leakage of a mismatch run from the values.csv that signoff sim leaves.

Each sample prints lo_leakage_dbc once for each LO point of the leakage bench, in the bench's order,
so a sample holds only when every one of its points is at or under the limit.
"""

import argparse
import csv
import math
import re
import statistics
import sys
from pathlib import Path

from . import spectrum

LIMIT_DBC = -35.0
ROW = "lo_leakage"
LO_GHZ = tuple(rf + spectrum.IF_GHZ for rf in spectrum.PLANS["leakage"].rf_ghz)


class MonteCarloError(RuntimeError):
    """A values file that can't be summarised, with the reason."""


def read_values(path):
    """{sample number: [dBc at each LO point]} from signoff's values.csv, in the bench's print order, and the
    corners and netlists that the samples name."""
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"{path}: no such values file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MonteCarloError(f"{path}: the header lacks row, where and value")
        samples, places = {}, set()
        for number, record in enumerate(reader, start=2):
            if record["row"] != ROW:
                continue
            match = re.fullmatch(r"(\S+) sample (\d+)", record["where"] or "")
            if not match:
                raise MonteCarloError(f"{path}: line {number} names no sample: {record['where']!r}")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise MonteCarloError(f"{path}: line {number} holds {record['value']!r}, not a number") from None
            if not math.isfinite(value):
                raise MonteCarloError(f"{path}: line {number} holds {record['value']}")
            samples.setdefault(int(match.group(2)), []).append(value)
            places.add(f"{match.group(1)} on the {record.get('netlist') or 'unnamed'} netlist")
    if not samples:
        raise MonteCarloError(f"{path}: no {ROW} values")
    for sample, values in samples.items():
        if len(values) != len(LO_GHZ):
            raise MonteCarloError(f"{path}: sample {sample} has {len(values)} values, not one for each of "
                                  f"the {len(LO_GHZ)} LO points")
    return samples, sorted(places)


def summary(samples, limit=LIMIT_DBC):
    """Rows (label, worst, worst sample, median, count over the limit) for each LO point and for every point."""
    rows = []
    columns = [(f"LO {lo:g} GHz", [(values[index], sample) for sample, values in samples.items()])
               for index, lo in enumerate(LO_GHZ)]
    columns.append(("every LO point", [(max(values), sample) for sample, values in samples.items()]))
    for label, pairs in columns:
        worst, sample = max(pairs)
        figures = [value for value, _ in pairs]
        rows.append((label, worst, sample, statistics.median(figures), sum(value > limit for value in figures)))
    return rows


def report(samples, places, source, limit=LIMIT_DBC):
    lines = [
        "# LO leakage over mismatch samples",
        "",
        f"Made by pewit/montecarlo.py from {source}, with {len(samples)} samples at {' and '.join(places)}. "
        f"A sample holds when it is at or under {limit:g} dBc at every LO point.",
        "",
        "| LO | Worst (dBc) | Worst sample | Median (dBc) | Samples over the limit |",
        "|---|---|---|---|---|",
    ]
    for label, worst, sample, median, over in summary(samples, limit):
        lines.append(f"| {label} | {worst:.1f} | {sample} | {median:.1f} | {over} of {len(samples)} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Summarise the LO leakage of a mismatch run.")
    parser.add_argument("values", help="values.csv of signoff sim signoff/mixer.toml leakage")
    parser.add_argument("--samples", type=int, help="the number of samples that the run must hold")
    parser.add_argument("-o", "--output", help="where to write the report")
    args = parser.parse_args(argv)
    try:
        samples, places = read_values(args.values)
        if args.samples is not None and len(samples) != args.samples:
            raise MonteCarloError(f"{args.values}: {len(samples)} samples gave values, not {args.samples}")
        lines = report(samples, places, args.values)
    except MonteCarloError as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1
    text = "\n".join(lines) + "\n"
    if args.output:
        Path(args.output).parent.mkdir(parents=True, exist_ok=True)
        Path(args.output).write_text(text)
        print(f"montecarlo: wrote {args.output}", file=sys.stderr)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Corner set of the search space

"""Writes the sizings at the corners of a mixer search space, so that every end of it can be drawn and checked.

The committed point is the point of the space's start sizing. Each variable goes to its low and its high
bound with every other variable at the committed point. Two joint corners put all six counts at their lows
and at their highs, one puts the greatest RL at the least tail current, one draws three quad units, and four
put the filter pole pair at the four corners of its pole and Q. Each corner
is mapped through space.mixer_sizing, so it gets the clips and the solved resistors of a candidate. A
corner whose sizing is identical to the committed point's is not written. A corner that the mapping refuses
is reported, and the run exits with status 1 once it has written the others. A file that an earlier run
wrote for a corner that is not written now is removed, so that no stale sizing is drawn.

Run it as python -m pewit.corners design/space.toml --out tests/cases, which make space-cases does. With
--sample COUNT it writes COUNT points drawn uniformly over the space with a fixed seed in place of the corners,
as space_sample_NN.toml. A drawn point that the mapping refuses, one that can't be biased, is reported and
not written, and does not fail the run.
"""

import argparse
import random
import sys
import textwrap
import time
from dataclasses import dataclass
from pathlib import Path

from . import design, space

COUNTS = ("transconductor_nx", "transconductor_units", "quad_nx", "quad_units", "cascode_nx", "cascode_units")
ENDS = ("low", "high")
GENERATOR = "pewit/corners.py"
HEADER_WIDTH = 106


@dataclass(frozen=True)
class Corner:
    name: str
    what: str
    values: dict

    @property
    def file_name(self):
        return f"space_{self.name}.toml"


@dataclass
class Result:
    corner: Corner
    table: dict = None
    drawn: dict = None
    status: str = ""


def show(value):
    return str(value) if isinstance(value, int) else f"{value:g}"


def shown_values(values):
    return ", ".join(f"{name} {show(value)}" for name, value in values.items())


def corners(mixer_space):
    """The corner set of a mixer space, in the order that it is written."""
    variables = {variable.name: variable for variable in mixer_space.variables}

    def bound(name, end):
        value = getattr(variables[name], end)
        return int(value) if variables[name].kind == "integer" else float(value)

    found = []

    # Take one variable at a time
    for variable in mixer_space.variables:
        for end in ENDS:
            found.append(Corner(f"{variable.name}_{end}", f"{variable.name} at its {end} bound",
                                {variable.name: bound(variable.name, end)}))

    # Take the counts together
    for end in ENDS:
        found.append(Corner(f"counts_{end}", f"all six counts at their {end} bounds",
                            {name: bound(name, end) for name in COUNTS}))

    # Draw the greatest RL at the least tail current, since the committed current can't bias it
    found.append(Corner("load_ohms_high_tail_low", "load_ohms at its high bound and tail_current_ma at its low bound",
                        {"load_ohms": bound("load_ohms", "high"), "tail_current_ma": bound("tail_current_ma", "low")}))

    # Draw three quad units, the odd count whose rows split some columns between lb_p and lb_n
    found.append(Corner("quad_units_three", "quad_units at 3, the odd count between its bounds", {"quad_units": 3}))

    # Take the corners of the pole pair
    for pole_end in ENDS:
        for q_end in ENDS:
            found.append(Corner(f"filter_{pole_end}_{q_end}",
                                f"the filter pole at its {pole_end} bound and its Q at its {q_end} bound",
                                {"filter_pole_ghz": bound("filter_pole_ghz", pole_end),
                                 "filter_q": bound("filter_q", q_end)}))
    return found


def samples(mixer_space, count, seed):
    """Points drawn uniformly over the space's unit cube, each a corner whose values are the whole point."""
    draw = random.Random(seed)
    found = []
    for index in range(1, count + 1):
        point = mixer_space.decode([draw.random() for _ in mixer_space.variables])
        found.append(Corner(f"sample_{index:02d}", f"sample {index} of {count} drawn with seed {seed}", point))
    return found


def shown_path(path):
    """The path relative to the working folder where it lies under it, so that headers name design/space.toml."""
    path = Path(path)
    try:
        return path.resolve().relative_to(Path.cwd().resolve()).as_posix()
    except ValueError:
        return path.as_posix()


def header(corner, source, drawn):
    if corner.name.startswith("sample_"):
        first = (f"Point {corner.name} of the search space, {corner.what} uniformly over the space's unit cube "
                 f"({shown_values(corner.values)}).")
    else:
        first = (f"Corner {corner.name} of the search space: {corner.what} ({shown_values(corner.values)}), with "
                 f"every other variable at the committed point.")
    text = [
        first,
        f"{GENERATOR} generated this file from {source}. Write the set again with make space-cases rather "
        f"than edit it.",
        f"Drawn with the LO common mode at {drawn['lo_common_mode']:.4f} of vcc, the filter pole at "
        f"{drawn['filter_pole_ghz']:.3f} GHz and its Q at {drawn['filter_q']:.4f}.",
    ]
    lines = []
    for paragraph in text:
        lines += textwrap.wrap(paragraph, HEADER_WIDTH)
    return lines


# Corner table

def parts(table, drawn):
    """The key parts of a sizing as the corner table shows them."""
    sink = table["sink"]
    return {
        "Counts gm/quad/cascode": " ".join(f"{int(table[group]['nx'])}x{int(table[group]['units'])}"
                                           for group in ("transconductor", "quad", "cascode")),
        "RREF": f"{table['reference']['ohms']:.0f}",
        "RBL": f"{table['bleed']['ohms']:.0f}",
        "RFE": f"{table['follower_bias']['ohms']:.0f}",
        "RL/W": f"{table['load']['ohms']:g}/{table['load']['width']:g}",
        "RE/W": f"{table['degeneration']['ohms']:g}/{table['degeneration']['width']:g}",
        "RFA=RFB/W": f"{table['filter']['first_ohms']:g}/{table['filter']['width']:g}",
        "CFA": f"{table['filter']['feedback_femtofarads']:g}",
        "CFB": f"{table['filter']['ground_femtofarads']:g}",
        "CK": f"{table['cascode_shunt']['femtofarads']:g}",
        "CRF": f"{table['coupling']['rf_femtofarads']:g}",
        "CLO": f"{table['coupling']['lo_femtofarads']:g}",
        "LO top/bottom": f"{table['lo_divider']['top_ohms']:g}/{table['lo_divider']['bottom_ohms']:g}",
        "Sink W/L": f"{sink['finger_width'] * sink['fingers']:g}/{sink['length']:g}",
        "LO cm": f"{drawn['lo_common_mode']:.3f}",
        "Pole": f"{drawn['filter_pole_ghz']:.2f}",
        "Q": f"{drawn['filter_q']:.3f}",
    }


def corner_table(committed, committed_drawn, results):
    """The corner table in Markdown, the committed point first, with each corner's variables and parts."""
    rows = [("committed point", "", parts(committed, committed_drawn))]
    for result in results:
        if result.table is not None:
            set_to = "six counts" if result.corner.name.startswith("counts_") else shown_values(result.corner.values)
            rows.append((result.corner.name, set_to, parts(result.table, result.drawn)))
        else:
            rows.append((result.corner.name, shown_values(result.corner.values), {}))
    columns = ["Corner", "Set to", "Status"] + list(rows[0][2])
    statuses = ["start"] + [result.status for result in results]
    cells = [[name, set_to, status] + [found.get(column, "") for column in columns[3:]]
             for (name, set_to, found), status in zip(rows, statuses)]
    widths = [max(len(column), *(len(row[index]) for row in cells)) for index, column in enumerate(columns)]

    def line(values):
        return "| " + " | ".join(value.ljust(width) for value, width in zip(values, widths)) + " |"

    return "\n".join([line(columns), "|" + "|".join("-" * (width + 2) for width in widths) + "|"]
                     + [line(row) for row in cells])


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the corner set of a mixer search space as sizing files.")
    parser.add_argument("space", help="search space file, such as design/space.toml")
    parser.add_argument("--out", required=True, help="folder for the sizing files, such as tests/cases")
    parser.add_argument("--only", action="append", default=[], metavar="CORNER",
                        help="write only this corner, such as tail_current_ma_low; may be given more than once")
    parser.add_argument("--sample", type=int, default=0, metavar="COUNT",
                        help="write COUNT points drawn over the space in place of the corners")
    parser.add_argument("--seed", type=int, default=1, help="seed of the drawn points")
    args = parser.parse_args(argv)
    out = Path(args.out)
    source = shown_path(args.space)

    # Read the space
    try:
        mixer_space = space.check_mixer(space.read(args.space))
    except space.SpaceError as error:
        print(f"corners: {error}", file=sys.stderr)
        return 1

    # Pick the corners, or draw the points
    chosen = samples(mixer_space, args.sample, args.seed) if args.sample > 0 else corners(mixer_space)
    if args.only:
        names = {corner.name for corner in chosen}
        unknown = sorted(set(args.only) - names)
        if unknown:
            parser.error(f"no corner named {', '.join(unknown)}")
        chosen = [corner for corner in chosen if corner.name in args.only]

    # Map the committed point
    try:
        start = space.start_table(mixer_space)
        point = space.mixer_point(start)
        print(f"corners: mapping the committed point of {source}", flush=True)
        committed, committed_drawn = space.mixer_sizing(point, start)
    except space.SpaceError as error:
        print(f"corners: {error}", file=sys.stderr)
        return 1

    # Map and write each corner
    results = []
    for index, corner in enumerate(chosen, start=1):
        result = Result(corner)
        results.append(result)
        path = out / corner.file_name
        print(f"corners: {index}/{len(chosen)} {corner.name}, {shown_values(corner.values)}", flush=True)
        began = time.monotonic()
        try:
            result.table, result.drawn = space.mixer_sizing(point | corner.values, start)
        except space.SpaceError as error:
            result.status = "refused" if args.sample else "failed"
            print(f"corners: {corner.name} {result.status.upper()}: {error}", flush=True)
        else:
            if design.fields(result.table) == design.fields(committed):
                result.status = "skipped"
                print(f"corners: {corner.name} skipped, identical to the committed point's sizing", flush=True)
            else:
                result.status = "written"
                result.table["chosen_by"] = f"{GENERATOR}, corner set of {source}, corner {corner.name}"
                design.write(result.table, path, header(corner, source, result.drawn))
                print(f"corners: wrote {path} in {time.monotonic() - began:.1f} s", flush=True)

        # Remove a file left by an earlier run for a corner that is not written now
        if result.status != "written" and path.exists():
            path.unlink()
            print(f"corners: removed {path}, which an earlier run wrote", flush=True)

    # Report
    print()
    print(corner_table(committed, committed_drawn, results))
    print()
    counts = {status: sum(result.status == status for result in results)
              for status in ("written", "skipped", "failed", "refused")}
    print(f"corners: {counts['written']} written, {counts['skipped']} skipped as identical to the committed point's "
          f"sizing, {counts['failed']} failed, {counts['refused']} drawn points refused by the mapping, into {out}")
    failed = [result.corner.name for result in results if result.status == "failed"]
    if failed:
        print(f"corners: FAILED {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

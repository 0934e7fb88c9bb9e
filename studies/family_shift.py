# Layout shift by device family

"""Measure how far each row moves from schematic to extracted layout for several device families.

A family is the six device counts of the search space: Nx and units of the transconductor, the quad and the
cascodes. Each family is drawn from the committed sizing with only those counts changed. This study renders
its netlist, draws its layout, and runs conversion, compression, supply and ifbw at the three CI corners
through `signoff sim`, once on the extracted layout and once with --schematic. The shift of a row is how far
its worst extracted figure lies on the failing side of its worst schematic figure, as the final stage counts
it, so it is the margin that the schematic needs for that family.

Run from the repository root:
.venv/bin/python studies/family_shift.py [--jobs 4] [--cores 2] [FAMILY ...]

A FAMILY is written as six counts joined by dots, transconductor Nx and units, quad Nx and units, cascode Nx
and units, such as 1.2.1.2.1.1 for the committed sizing.
"""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pewit import crossings, design, evaluate, final, netlist, space_check  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OUT = Path("build/studies/family_shift")
SIZING = Path("design/mixer.toml")
CORNERS = ("tt", "slow_hot", "fast_cold")
GROUPS = ("transconductor", "quad", "cascode")
FAMILIES = ("1.2.1.2.1.1", "1.1.1.1.1.1", "1.1.1.2.1.1", "1.2.1.1.1.1", "1.2.1.3.1.1", "1.3.1.2.1.1",
            "1.3.1.4.1.1", "1.2.1.4.1.1")


class StudyError(RuntimeError):
    """A family that could not be measured, with the reason."""


def counts_of(family):
    """{group: (nx, units)} of a family written as six counts joined by dots."""
    parts = family.split(".")
    if len(parts) != 6 or not all(part.isdigit() and int(part) >= 1 for part in parts):
        raise StudyError(f"family {family!r} is not six counts joined by dots")
    numbers = [int(part) for part in parts]
    return {group: (numbers[2 * index], numbers[2 * index + 1]) for index, group in enumerate(GROUPS)}


def build(family, folder):
    """The family's build folder, with its sizing, netlist and GDS where signoff's [vars] build reads them."""
    table = design.read(SIZING)
    for group, (nx, units) in counts_of(family).items():
        table[group]["nx"], table[group]["units"] = nx, units
    table["chosen_by"] = f"family {family} of studies/family_shift.py"
    sizing = design.write(table, folder / "sizing.toml", [f"Sizing of family {family}",
                                                          "Written by studies/family_shift.py"])
    (folder / "netlist").mkdir(parents=True, exist_ok=True)
    (folder / "netlist" / "mixer.spice").write_text(netlist.render(sizing))
    (folder / "gds").mkdir(exist_ok=True)
    try:
        return evaluate.draw(sizing, folder / "gds" / "mixer.gds")
    except evaluate.Rejected as reason:
        raise StudyError(f"family {family}: {reason}") from None


def simulate(family, folder, cores, schematic):
    """Figures of the four benches at the CI corners, on the schematic or on the extracted layout."""
    kind = "schematic" if schematic else "layout"
    out = folder / ("schematic" if schematic else "extracted")
    command = ["signoff", "sim", str(final.CONFIG), *crossings.BENCHES, "--corner", ",".join(CORNERS),
               "-j", str(cores), "-D", f"build={final.relative(folder)}",
               "-D", f"variant=-family-{family.replace('.', '')}", "--out", final.relative(out)]
    if schematic:
        command.append("--schematic")
    space_check.signoff_process(command, folder, f"{kind}.out")
    try:
        return crossings.read_values(out / "spec" / "values.csv", netlist=kind)
    except crossings.ValuesError as error:
        raise StudyError(f"family {family}: {error}") from None


def measure(family, cores):
    """(area, {row: (schematic worst, extracted worst, shift)}) of one family."""
    folder = (ROOT / OUT / family).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    print(f"family_shift: {family} drawing", flush=True)
    area = build(family, folder)
    print(f"family_shift: {family} {area:.0f} um2, simulating", flush=True)
    schematic = simulate(family, folder, cores, schematic=True)
    extracted = simulate(family, folder, cores, schematic=False)
    found = shifts(crossings.binding_rows(places=CORNERS)[0], schematic, extracted)
    print(f"family_shift: {family} done", flush=True)
    return area, found


def shifts(row_list, schematic, extracted):
    """{row: (schematic worst, extracted worst, shift)} over the CI corners. A row without a figure at any
    corner of either netlist fails."""
    found = {}
    for row in row_list:
        for kind, figures in (("schematic", schematic), ("layout", extracted)):
            missing = [place for place in row.places if not figures.get(row.name, {}).get(place)]
            if missing:
                raise StudyError(f"{row.name} has no figure at {', '.join(missing)} on the {kind}")
        before = final.worst(row, schematic)
        after = final.worst(row, extracted)
        found[row.name] = (before, after, final.shift_asked(row, before, after))
    return found


def table(results):
    """The report's lines: one row per family and row."""
    lines = ["# Layout shift by device family", "",
             "Written by studies/family_shift.py. Worst figure over tt, slow_hot and fast_cold.", "",
             "| Family | Area (um2) | Row | Schematic | Extracted | Shift |", "|---|---|---|---|---|---|"]
    for family, (area, found) in results.items():
        for name, (before, after, shift) in found.items():
            lines.append(f"| {family} | {area:.0f} | {name} | {final.number(before)} | {final.number(after)} "
                         f"| {final.number(shift)} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("families", nargs="*", default=list(FAMILIES))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args(argv)
    for family in args.families:
        counts_of(family)

    # Measure the families side by side
    results, failed = {}, []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {family: pool.submit(measure, family, args.cores) for family in args.families}
        for family, future in futures.items():
            try:
                results[family] = future.result()
            except (StudyError, space_check.CheckFailed, subprocess.SubprocessError) as error:
                failed.append(f"{family}: {error}")

    # Write the report
    lines = table(results) + ([""] + [f"Not measured, {line}" for line in failed] if failed else [])
    (ROOT / OUT / "report.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

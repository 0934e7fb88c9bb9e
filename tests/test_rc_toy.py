# Optimiser on the RC toy

import math

import pytest

from pewit import optimise, rows, space

SPACE = "tests/cases/rc_toy_space.toml"

# Area per ohm of a narrow rppd, per fF of cmim, and per capacitor unit for its spacing, in um2
PER_OHM = 0.001
PER_FEMTOFARAD = 1 / 1.5
PER_UNIT = 5.0

# The corner 1 / (2 pi R C) may be at most this, so R C must be at least TAU
CORNER_MHZ = 100.0
TAU = 1 / (2 * math.pi * CORNER_MHZ * 1e6)

# The pick must lie this close to the exact minimum
AREA_TOLERANCE = 0.02
PART_TOLERANCE = 0.15


def exact():
    """The constrained minimum: one unit, on R C = TAU, where the area's two terms are equal."""
    product = TAU / 1e-15
    r = math.sqrt(PER_FEMTOFARAD * product / PER_OHM)
    c = product / r
    return r, c, 1, PER_OHM * r + PER_FEMTOFARAD * c + PER_UNIT


def area(point):
    return PER_OHM * point["r_ohms"] + point["units"] * (PER_FEMTOFARAD * point["c_ff"] + PER_UNIT)


def corner_mhz(point):
    return 1 / (2 * math.pi * point["r_ohms"] * point["units"] * point["c_ff"] * 1e-15) / 1e6


ROWS = [
    rows.Row("corner_frequency", "toy.corner_mhz", CORNER_MHZ, "max", ("tt",), 0.0, 10.0),
    rows.Row("core_area", "toy.area_um2", 1000.0, "max", ("layout",), 0.0, 100.0),
]


class Toy:
    """Evaluates the toy in closed form, as a batch like the mixer's evaluator."""

    def __init__(self, corner=corner_mhz):
        self.corner = corner
        self.calls = 0

    def batch(self, requests):
        found = []
        for count, stage, point in requests:
            self.calls += 1
            candidate = rows.Candidate(count, stage, dict(point), area(point))
            candidate.add("corner_frequency", "tt", self.corner(point))
            candidate.add("core_area", "layout", candidate.area)
            found.append(candidate)
        return found


def run_toy(tmp_path, toy=None):
    toy_space = space.read(SPACE)
    lines = []
    loop, pick = optimise.run(toy_space, ROWS, toy or Toy(), tmp_path, say=lines.append)
    return toy_space, loop, pick, lines


def test_exact_minimum_is_on_the_constraint():
    r, c, units, least = exact()
    print(f"exact: R {r:.1f} ohm, C {c:.3f} fF, {units} unit, area {least:.3f} um2")
    assert corner_mhz({"r_ohms": r, "c_ff": c, "units": units}) == pytest.approx(CORNER_MHZ)
    for factor in (0.9, 1.1):
        assert area({"r_ohms": r * factor, "c_ff": c / factor, "units": 1}) > least


def test_dropped_or_swapped_constraint_gives_another_answer():
    least = exact()[3]
    lowest = {"r_ohms": 100.0, "c_ff": 1.0, "units": 1}
    print(f"with no corner row, or with the corner at least {CORNER_MHZ} MHz, the least area is the range's "
          f"lowest corner, {area(lowest):.3f} um2 against {least:.3f}")
    assert corner_mhz(lowest) > CORNER_MHZ
    assert area(lowest) < least * (1 - 10 * AREA_TOLERANCE)


def test_both_stages_and_the_pick_recover_the_minimum(tmp_path):
    r, c, units, least = exact()
    toy_space, loop, pick, lines = run_toy(tmp_path)
    stages = toy_space.stages
    print("\n".join(lines[-3:]))
    print(f"found: R {pick.values['r_ohms']:.1f} ohm, C {pick.values['c_ff']:.3f} fF, {pick.values['units']} unit, "
          f"area {pick.area:.3f} um2, candidate {pick.count}")
    print(f"exact: R {r:.1f} ohm, C {c:.3f} fF, {units} unit, area {least:.3f} um2")
    assert len(loop.candidates) == stages["tpe_trials"] + stages["nsga_population"] * stages["nsga_generations"]
    assert rows.judge(pick, ROWS).feasible
    assert pick.values["units"] == units
    assert least <= pick.area <= least * (1 + AREA_TOLERANCE)
    assert pick.values["r_ohms"] == pytest.approx(r, rel=PART_TOLERANCE)
    assert pick.values["c_ff"] == pytest.approx(c, rel=PART_TOLERANCE)


def test_a_swapped_corner_sense_misses_the_minimum(tmp_path):
    print("the same run with the row read as a least corner must not find the exact point")
    swapped = [rows.Row("corner_frequency", "toy.corner_mhz", CORNER_MHZ, "min", ("tt",), 0.0, 10.0), ROWS[1]]
    loop = optimise.Loop(space.read(SPACE), swapped, Toy(), tmp_path / "trials.jsonl", say=lambda text: None)
    loop.stage_one()
    loop.stage_two()
    found = loop.pick()
    print(f"found {found.area:.3f} um2 against {exact()[3]:.3f}")
    assert found.area < exact()[3] * (1 - 10 * AREA_TOLERANCE)


def test_stages_are_repeatable(tmp_path):
    first = run_toy(tmp_path / "first")[2]
    second = run_toy(tmp_path / "second")[2]
    assert (first.count, first.values) == (second.count, second.values)


def test_one_line_per_candidate_and_a_log(tmp_path):
    toy_space, loop, pick, lines = run_toy(tmp_path)
    printed = [line for line in lines if line.startswith("optimise: ") and " area " in line]
    assert len(printed) == len(loop.candidates)
    assert printed[0].split()[1:3] == ["1", "tpe"] and "best feasible" in printed[0]
    log = (tmp_path / "trials.jsonl").read_text().splitlines()
    assert len(log) == len(loop.candidates)


def test_repeated_points_are_not_evaluated_again(tmp_path):
    toy = Toy()
    loop = run_toy(tmp_path, toy)[1]
    repeats = [candidate for candidate in loop.candidates if "repeat_of" in candidate.details]
    print(f"{len(repeats)} of {len(loop.candidates)} candidates repeated an earlier point")
    assert toy.calls == len(loop.candidates) - len(repeats)
    assert repeats


def test_random_search_takes_the_count_of_both_stages(tmp_path):
    toy_space = space.read(SPACE)
    lines = []
    loop, pick = optimise.run(toy_space, ROWS, Toy(), tmp_path, say=lines.append, random_search=True)
    print(lines[0])
    print(f"random search: {len(loop.candidates)} candidates, least feasible area {pick.area:.3f} um2 against "
          f"{exact()[3]:.3f}")
    assert len(loop.candidates) == optimise.baseline_count(toy_space)
    assert {candidate.stage for candidate in loop.candidates} == {"rand"}
    assert rows.judge(pick, ROWS).feasible and pick.area >= exact()[3]


def test_random_search_is_repeatable_and_starts_from_the_start(tmp_path):
    start = {"r_ohms": 50000.0, "c_ff": 60.0, "units": 1}
    first = optimise.run(space.read(SPACE), ROWS, Toy(), tmp_path / "first", start, say=lambda text: None,
                         random_search=True)[0]
    second = optimise.run(space.read(SPACE), ROWS, Toy(), tmp_path / "second", start, say=lambda text: None,
                          random_search=True)[0]
    assert first.candidates[0].values == start
    assert [candidate.values for candidate in first.candidates] == [candidate.values for candidate in second.candidates]


def test_final_stage_gives_the_pick(tmp_path):
    seen = []

    def final(candidates):
        seen.append(len(candidates))
        return max((candidate for candidate in candidates if rows.judge(candidate, ROWS).feasible),
                   key=lambda candidate: candidate.area)

    toy_space = space.read(SPACE)
    loop, pick = optimise.run(toy_space, ROWS, Toy(), tmp_path, say=lambda text: None, final=final)
    print(f"the final stage saw {seen[0]} candidates and picked {pick.area:.3f} um2 over the least "
          f"{loop.pick().area:.3f}")
    assert seen == [len(loop.candidates)]
    assert pick.area > loop.pick().area


def test_a_candidate_that_stopped_early_ranks_behind_one_with_every_figure(tmp_path):
    loop = optimise.Loop(space.read(SPACE), ROWS, Toy(), tmp_path / "trials.jsonl", say=print)
    stopped = rows.Candidate(1, "tpe", {}, 500.0)
    stopped.add("corner_frequency", "tt", CORNER_MHZ + 0.1)
    complete = rows.Candidate(2, "tpe", {}, 500.0)
    complete.add("corner_frequency", "tt", CORNER_MHZ + 50.0)
    complete.add("core_area", "layout", 500.0)
    near, far = loop.objectives(stopped)[2], loop.objectives(complete)[2]
    print(f"constraint of a near miss without its area figure {near:.3f}, of a far miss with every figure {far:.3f}")
    assert far == pytest.approx(5.0)
    assert near > far

# Binding row and pick tests

import math
from pathlib import Path

import pytest

from pewit import rows

ROOT = Path(__file__).parent.parent
LIMITS = ROOT / "signoff" / "mixer.limits.toml"

BINDING = {
    "conversion_gain": (5, "min"),
    "input_p1db": (-12.3, "min"),
    "supply_current": (3, "max"),
    "if_bandwidth": (6, "min"),
    "lo_leakage": (-35, "max"),
    "core_area": (48000, "max"),
    "hbt_vce": (1.6, "max"),
}

GAIN = rows.Row("conversion_gain", "conversion.gain_db", 5.0, "min", ("tt", "slow_hot"), 0.0, 1.0)
CURRENT = rows.Row("supply_current", "supply.idd_ma", 3.0, "max", ("tt", "slow_hot"), 0.0, 0.3)
ROWS = [GAIN, CURRENT]


def candidate(count, area, gain=6.0, current=2.5):
    """A candidate with one figure of each row at each of its places."""
    found = rows.Candidate(count, "tpe", {}, area)
    for place in GAIN.places:
        found.add(GAIN.name, place, gain)
        found.add(CURRENT.name, place, current)
    return found


def places(spec):
    return tuple(spec.get("corners", ["layout"]))


def write_limits(path, text):
    path.write_text(text)
    return path


# Row

@pytest.mark.parametrize("sense, limit, margin, required", [
    ("min", 5.0, 0.0, 5.0),
    ("min", 5.0, 0.5, 5.5),
    ("min", 5.0, -0.5, 4.5),
    ("max", 3.0, 0.0, 3.0),
    ("max", 3.0, 0.25, 2.75),
    ("max", 3.0, -0.25, 3.25),
])
def test_value_at_the_required_value_holds_and_one_past_it_does_not(sense, limit, margin, required):
    row = rows.Row("row", "figure", limit, sense, ("tt",), margin, 0.5)
    past = required - 0.01 if sense == "min" else required + 0.01
    print(f"{sense} row, limit {limit}, margin {margin}: {required} holds and {past} does not")
    assert row.required == required
    assert row.normalised(required) == 0.0 and row.holds(required)
    assert row.normalised(past) < 0 and not row.holds(past)

    # Check the sign of the margin against the bare limit
    assert row.holds(limit) == (margin <= 0)

    # Check judge on one candidate at each value
    at, beyond = rows.Candidate(1, "tpe", {}, 10.0), rows.Candidate(2, "tpe", {}, 10.0)
    at.add("row", "tt", required)
    beyond.add("row", "tt", past)
    assert rows.judge(at, [row]).feasible
    verdict = rows.judge(beyond, [row])
    assert not verdict.feasible and verdict.failures == (f"row {past:.4g} against {required:.4g}",)


def test_normalised_margin_counts_in_scales():
    print("one scale beyond the required value is a normalised margin of 1")
    assert GAIN.normalised(6.0) == pytest.approx(1.0)
    assert GAIN.normalised(3.0) == pytest.approx(-2.0)
    assert CURRENT.normalised(2.7) == pytest.approx(1.0)
    assert CURRENT.normalised(3.6) == pytest.approx(-2.0)


@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [2.0, 1.0, 3.0], [1.0, 3.0, 2.0]])
def test_worst_is_least_for_min_and_greatest_for_max(values):
    print(f"worst of {values}: min row 1.0, max row 3.0")
    assert GAIN.worst(values) == 1.0
    assert CURRENT.worst(values) == 3.0


@pytest.mark.parametrize("row, tt, slow_hot, worst", [
    (GAIN, 6.0, 4.0, 4.0),
    (GAIN, 4.0, 6.0, 4.0),
    (CURRENT, 2.5, 3.5, 3.5),
    (CURRENT, 3.5, 2.5, 3.5),
])
def test_worst_is_taken_across_places(row, tt, slow_hot, worst):
    print(f"{row.name}: tt {tt}, slow_hot {slow_hot}, worst {worst}")
    found = rows.Candidate(1, "tpe", {}, 10.0)
    found.add(row.name, "tt", tt)
    found.add(row.name, "slow_hot", slow_hot)
    verdict = rows.judge(found, [row])
    assert not verdict.feasible
    assert verdict.worst_margin == pytest.approx(row.normalised(worst))
    assert verdict.failures == (f"{row.name} {worst:.4g} against {row.required:.4g}",)


@pytest.mark.parametrize("change, message", [
    ({"sense": "mean"}, "neither min nor max"),
    ({"limit": math.nan}, "limit is nan"),
    ({"limit": math.inf}, "limit is inf"),
    ({"margin": math.nan}, "margin is nan"),
    ({"scale": 0.0}, "must be positive"),
    ({"scale": -1.0}, "must be positive"),
    ({"places": ()}, "no place"),
])
def test_bad_row_fails(change, message):
    print(f"a row with {change} fails")
    given = {"name": "row", "figure": "figure", "limit": 1.0, "sense": "min", "places": ("tt",)} | change
    with pytest.raises(rows.RowError, match=message):
        rows.Row(**given)


# Judge and pick

@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0]])
def test_least_area_in_either_order(order):
    found = [candidate(1, 300.0), candidate(2, 120.0), candidate(3, 80.0, gain=4.0), candidate(4, 200.0)]
    listed = [found[index] for index in order]
    print(f"areas {[item.area for item in listed]}, the 80 um2 one failing, must give 120 um2")
    pick = rows.least_area(listed, ROWS)
    assert (pick.count, pick.area) == (2, 120.0)


@pytest.mark.parametrize("counts", [(7, 3), (3, 7)])
def test_equal_areas_pick_the_lower_count(counts):
    print(f"two candidates of 100 um2 with counts {counts} must give count 3")
    assert rows.least_area([candidate(count, 100.0) for count in counts], ROWS).count == 3


def spoil_figure(value):
    def spoil(found):
        found.figures[GAIN.name]["slow_hot"] = [6.0, value]
    return spoil


def drop_place(found):
    del found.figures[CURRENT.name]["slow_hot"]


def drop_row(found):
    del found.figures[CURRENT.name]


def spoil_area(found):
    found.area = math.nan


def give_reason(found):
    found.reason = "ngspice stopped at slow_hot"


@pytest.mark.parametrize("spoil, failure", [
    (spoil_figure(math.nan), "conversion_gain has a figure at slow_hot that is not a finite number"),
    (spoil_figure(math.inf), "conversion_gain has a figure at slow_hot that is not a finite number"),
    (spoil_figure(-math.inf), "conversion_gain has a figure at slow_hot that is not a finite number"),
    (drop_place, "supply_current has no figure at slow_hot"),
    (drop_row, "supply_current has no figure at tt"),
    (spoil_area, "area nan is not a finite number"),
    (give_reason, "ngspice stopped at slow_hot"),
])
def test_spoiled_candidate_is_infeasible(spoil, failure):
    found = candidate(1, 100.0)
    assert rows.judge(found, ROWS).feasible
    spoil(found)
    verdict = rows.judge(found, ROWS)
    print(f"spoiled candidate fails with: {'; '.join(verdict.failures)}")
    assert not verdict.feasible and failure in verdict.failures


@pytest.mark.parametrize("nan_first", [True, False])
def test_nan_area_is_never_picked(nan_first):
    good, unknown = candidate(1, 100.0), candidate(2, math.nan)
    listed = [unknown, good] if nan_first else [good, unknown]
    print(f"NaN area {'first' if nan_first else 'last'} beside 100 um2 must give 100 um2")
    assert rows.least_area(listed, ROWS) is good
    with pytest.raises(rows.NoFeasible):
        rows.least_area([unknown], ROWS)


def test_no_feasible_candidate_fails():
    print("two failing candidates and an empty list both raise NoFeasible")
    with pytest.raises(rows.NoFeasible, match="none of the 2 candidates holds every binding row"):
        rows.least_area([candidate(1, 100.0, gain=4.0), candidate(2, 80.0, current=3.5)], ROWS)
    with pytest.raises(rows.NoFeasible, match="none of the 0 candidates"):
        rows.least_area([], ROWS)


# Limits table

def test_binding_rows_of_the_specification():
    margins = {name: 0.5 for name in BINDING}
    scales = {name: 2.0 for name in BINDING}
    found = rows.binding_rows(LIMITS, places, margins, scales)
    for row in found:
        print(f"{row.name}: {row.sense} {row.limit} at {', '.join(row.places)}")
    assert {row.name: (row.limit, row.sense) for row in found} == BINDING
    assert all(row.margin == 0.5 and row.scale == 2.0 for row in found)
    by_name = {row.name: row for row in found}
    assert by_name["conversion_gain"].places == ("tt", "slow_hot", "fast_cold")
    assert by_name["core_area"].places == ("layout",)


TWO_ROWS = """
[[spec]]
name = "conversion_gain"
figure = "conversion.gain_db"
min = 5
corners = ["tt"]

[[spec]]
name = "supply_current"
figure = "supply.idd_ma"
max = 3
corners = ["tt"]

[[spec]]
name = "noise_figure"
figure = "noise.nf_ssb_db"
max = 9
stretch = true
"""


def test_small_limits_file_leaves_out_the_stretch_row(tmp_path):
    path = write_limits(tmp_path / "pick_two_rows.toml", TWO_ROWS)
    found = rows.binding_rows(path, places, {"conversion_gain": 1.0, "supply_current": 0.1},
                              {"conversion_gain": 1.0, "supply_current": 0.3})
    print(f"binding rows: {[row.name for row in found]}")
    assert [(row.name, row.required) for row in found] == [("conversion_gain", 6.0), ("supply_current", 2.9)]


@pytest.mark.parametrize("text, margins, message", [
    (None, {"conversion_gain": 1.0, "supply_current": 0.1}, "no such limits file"),
    ("[[spec]\nname = ", {"conversion_gain": 1.0, "supply_current": 0.1}, "not TOML"),
    (TWO_ROWS, {"conversion_gain": 1.0}, "binding row supply_current of .* is given no margin"),
    (TWO_ROWS, {"conversion_gain": 1.0, "supply_current": 0.1, "noise_figure": 1.0},
     "noise_figure is not a binding row"),
    (TWO_ROWS.replace("max = 3\n", ""), {"conversion_gain": 1.0, "supply_current": 0.1},
     "exactly one of min and max"),
    ("kind = \"analog\"\n", {}, "no binding rows"),
])
def test_bad_limits_fail(tmp_path, text, margins, message):
    path = tmp_path / "pick_bad.toml"
    if text is not None:
        write_limits(path, text)
    scales = {name: 1.0 for name in margins}
    print(f"limits file expected to fail with: {message}")
    with pytest.raises(rows.RowError, match=message):
        rows.binding_rows(path, places, margins, scales)


def test_unseen_counts_each_row_by_its_share_of_places():
    leakage = rows.Row("leakage", "leakage.dbc", -35.0, "max", tuple(f"seed {n}" for n in range(1, 5)))
    found = rows.Candidate(1, "tpe", {}, 10.0)
    found.add(GAIN.name, "tt", 6.0)
    found.add(leakage.name, "seed 1", -40.0)
    verdict = rows.judge(found, [GAIN, leakage])
    print(f"gain at tt of tt and slow_hot, leakage at 1 of 4 seeds: unseen {verdict.unseen}")
    assert verdict.unseen == pytest.approx(0.5 + 0.75)
    found.add(GAIN.name, "slow_hot", 6.0)
    for seed in range(2, 5):
        found.add(leakage.name, f"seed {seed}", -40.0)
    assert rows.judge(found, [GAIN, leakage]).unseen == 0.0


# Margins by values

FAMILY = rows.Row("conversion_gain", "conversion.gain_db", 5.0, "min", ("tt",), 3.0, 1.0,
                  (((("quad_units", 2), ("transconductor_units", 2)), 1.0),))


@pytest.mark.parametrize("values, required", [
    ({"quad_units": 2, "transconductor_units": 2}, 6.0),
    ({"quad_units": 4, "transconductor_units": 2}, 8.0),
    ({"quad_units": 2, "transconductor_units": 3}, 8.0),
    ({"quad_units": 2}, 8.0),
    ({}, 8.0),
])
def test_family_margin_applies_where_every_value_matches(values, required):
    found = rows.Candidate(1, "tpe", values, 10.0)
    found.add(FAMILY.name, "tt", required)
    print(f"candidate {values}: gain {required} holds and {required - 0.01} does not")
    assert FAMILY.for_values(values).required == required
    assert rows.judge(found, [FAMILY]).feasible
    found.figures[FAMILY.name]["tt"] = [required - 0.01]
    verdict = rows.judge(found, [FAMILY])
    assert not verdict.feasible
    assert verdict.failures == (f"conversion_gain {required - 0.01:.4g} against {required:.4g}",)


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_first_matching_family_gives_the_margin(first, second):
    wide = (("quad_units", 2),)
    narrow = (("quad_units", 2), ("transconductor_units", 2))
    row = rows.Row("gain", "gain", 5.0, "min", ("tt",), 3.0, 1.0, ((narrow, first), (wide, second)))
    print(f"entries {first} then {second}: the narrower entry, listed first, gives {first}")
    assert row.for_values({"quad_units": 2, "transconductor_units": 2}).margin == first
    assert row.for_values({"quad_units": 2, "transconductor_units": 1}).margin == second


@pytest.mark.parametrize("by_values, message", [
    ((((), 1.0),), "names no values"),
    ((((("quad_units", 2),), math.nan),), "is not a finite number"),
])
def test_bad_family_margin_fails(by_values, message):
    print(f"a row with by_values {by_values} fails")
    with pytest.raises(rows.RowError, match=message):
        rows.Row("row", "figure", 1.0, "min", ("tt",), 0.0, 1.0, by_values)


def test_family_margin_of_a_row_that_is_not_binding_fails(tmp_path):
    path = write_limits(tmp_path / "pick_family.toml", TWO_ROWS)
    margins = {"conversion_gain": 1.0, "supply_current": 0.1}
    with pytest.raises(rows.RowError, match="noise_figure is not a binding row"):
        rows.binding_rows(path, places, margins, {name: 1.0 for name in margins},
                          {"noise_figure": [((("quad_units", 2),), 1.0)]})

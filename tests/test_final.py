# Final stage tests

import json

import pytest

from pewit import crossings, evaluate, final, optimise, rows, space

ROOT = final.ROOT
SPACE = ROOT / "design" / "space.toml"
CORNERS = ("tt", "slow_hot", "fast_cold")
SEEDS = tuple(evaluate.seed_place(seed) for seed in range(1, 41))

# Worst figures of a candidate on the schematic, and the shift to its extracted layout
SCHEMATIC = {"conversion_gain": 8.5, "input_p1db": -13.2, "supply_current": 2.8, "if_bandwidth": 9.5,
             "hbt_vce": 1.3, "lo_leakage": -38.0}
EXTRACTED = {"conversion_gain": 5.6, "input_p1db": -11.2, "supply_current": 2.7, "if_bandwidth": 6.4,
             "hbt_vce": 1.25, "lo_leakage": -37.5}


@pytest.fixture(scope="module")
def mixer():
    mixer_space = space.check_mixer(space.read(SPACE))
    return mixer_space, evaluate.mixer_rows(mixer_space), final.settings(mixer_space)


def figures(worsts, area):
    """Figures of every row at every place, each row at its worst value at one place only."""
    found = {"core_area": {"layout": [area]}}
    for name, value in worsts.items():
        places = SEEDS if name == "lo_leakage" else CORNERS
        gentle = {"conversion_gain": 1, "input_p1db": 1, "if_bandwidth": 1}.get(name, -1) * 0.5
        found[name] = {place: [value if index == 0 else value + gentle] for index, place in enumerate(places)}
    return found


# The committed sizing's device family, which has margins of its own in the space file
FAMILY = {"transconductor_nx": 1, "transconductor_units": 2, "quad_nx": 1, "quad_units": 2, "cascode_nx": 1,
          "cascode_units": 1}


def candidate(count, area, worsts=SCHEMATIC, sizing=None, **details):
    found = rows.Candidate(count, "tpe", FAMILY | {"x": count}, area, figures(worsts, area))
    found.details = dict(details, sizing=str(sizing) if sizing else None)
    return found


def sizings(tmp_path, *names):
    paths = []
    for name in names:
        path = tmp_path / f"{name}.toml"
        path.write_text(f"# candidate {name}\n[load]\nohms = {100 + len(paths) if name != 'same' else 1}\n")
        paths.append(path)
    return paths


def test_settings_of_the_space(mixer):
    _, _, settings = mixer
    print(f"final stage: {settings.count} candidates")
    assert settings.count >= 1


@pytest.mark.parametrize("table, message", [
    ({}, "no \\[final\\] table"),
    ({"final": {"count": 0}}, "not a count"),
    ({"final": {"count": True}}, "not a count"),
    ({"final": {"count": 2, "margins": {"lo_leakage": 2.0}}}, "margins, which it does not know"),
])
def test_bad_settings_fail(mixer, table, message):
    bad = space.Space(SPACE, mixer[0].variables, mixer[0].stages, table)
    with pytest.raises(space.SpaceError, match=message):
        final.settings(bad)


def test_extracted_rows_take_the_limits(mixer):
    _, row_list, _ = mixer
    found = {row.name: row.required for row in final.extracted_rows(row_list)}
    print(f"required on the extracted layout: {found}")
    assert found == {"conversion_gain": 5, "input_p1db": -12.3, "supply_current": 3, "if_bandwidth": 6,
                     "lo_leakage": -35, "core_area": 48000, "hbt_vce": 1.6}


@pytest.mark.parametrize("leakage, holds", [(-35.0, True), (-34.99, False)])
def test_extracted_leakage_just_past_its_limit(mixer, leakage, holds):
    _, row_list, _ = mixer
    extracted = candidate(1, 9000.0, dict(EXTRACTED, lo_leakage=leakage))
    print(f"extracted leakage {leakage} dBc must {'hold' if holds else 'miss'}")
    assert rows.judge(extracted, final.extracted_rows(row_list)).feasible == holds


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_chosen_are_the_least_areas_in_any_order(mixer, tmp_path, order):
    _, row_list, _ = mixer
    paths = sizings(tmp_path, "a", "b", "c")
    pool = [candidate(1, 9500.0, sizing=paths[0]), candidate(2, 9000.0, sizing=paths[1]),
            candidate(3, 9200.0, sizing=paths[2])]
    found = final.chosen([pool[index] for index in order], row_list, 2)
    assert [choice.count for choice in found] == [2, 3]


def test_chosen_skip_the_infeasible_repeats_and_equal_sizings(mixer, tmp_path):
    _, row_list, _ = mixer
    paths = sizings(tmp_path, "a", "same", "b")
    same = tmp_path / "same_again.toml"
    same.write_text("# another candidate\n[load]\nohms = 1\n")
    pool = [
        candidate(1, 8000.0, dict(SCHEMATIC, conversion_gain=7.99), sizing=paths[0]),
        candidate(2, 8500.0, sizing=paths[1]),
        candidate(3, 8500.0, sizing=same),
        candidate(4, 8600.0, sizing=paths[2], repeat_of=2),
        candidate(5, 9000.0, sizing=paths[2]),
    ]
    found = final.chosen(pool, row_list, 3)
    print(f"chosen: {[choice.count for choice in found]}")
    assert [choice.count for choice in found] == [2, 5]


def test_chosen_without_a_sizing_fails(mixer):
    with pytest.raises(final.FinalError, match="no sizing file"):
        final.chosen([candidate(1, 9000.0)], mixer[1], 1)


@pytest.mark.parametrize("sense, schematic, extracted, asked", [
    ("min", 8.89, 5.90, 2.99),
    ("min", -13.59, -11.44, -2.15),
    ("max", 2.994, 2.867, -0.127),
    ("max", -37.41, -37.09, 0.32),
])
def test_shift_asked_in_each_sense(sense, schematic, extracted, asked):
    row = rows.Row("row", "bench.figure", 0.0, sense, ("tt",))
    assert final.shift_asked(row, schematic, extracted) == pytest.approx(asked)
    assert final.shift_asked(row, None, extracted) is None


def test_area_moves_to_the_layout_place():
    found = final.area_at_layout({"core_area": {"the bounding box of mixer": [11070.29]}, "gain": {"tt": [1.0]}})
    assert found == {"core_area": {"layout": [11070.29]}, "gain": {"tt": [1.0]}}


def outcome_of(mixer, extracted_worsts, crossing_changes=None):
    stage = final.Stage.__new__(final.Stage)
    _, row_list, settings = mixer
    stage.schematic_rows, stage.rows, stage.say = row_list, final.extracted_rows(row_list), print
    stage.crossing_rows, stage.units = crossings.binding_rows()
    outcome = final.Outcome(candidate(7, 9000.0))
    outcome.extracted = figures(extracted_worsts, 9000.0)
    stage.judge_extracted(outcome)
    values = {row.name: {place: [value] for place in crossings.CROSSINGS}
              for row, value in ((row, EXTRACTED[row.name]) for row in stage.crossing_rows)}
    for (name, place), value in (crossing_changes or {}).items():
        values[name][place] = [value]
    outcome.crossings = values
    if outcome.held_extracted:
        stage.judge_crossings(outcome)
    return stage, outcome


def test_candidate_that_holds_everywhere_passes(mixer):
    _, outcome = outcome_of(mixer, EXTRACTED)
    assert outcome.held and not outcome.reasons


def test_extracted_miss_stops_before_the_crossings(mixer):
    _, outcome = outcome_of(mixer, dict(EXTRACTED, input_p1db=-12.31))
    assert not outcome.held_extracted and not outcome.held_crossings and not outcome.held
    assert any("input_p1db" in reason for reason in outcome.reasons)


def test_crossing_miss_fails_the_candidate(mixer):
    _, outcome = outcome_of(mixer, EXTRACTED, {("input_p1db", "slow_cold"): -12.306})
    print(outcome.reasons)
    assert outcome.held_extracted and not outcome.held_crossings and not outcome.held
    assert outcome.reasons == ["crossings: input_p1db missed at slow_cold, -12.31"]


def test_report_and_log_put_the_figures_side_by_side(mixer, tmp_path):
    stage, outcome = outcome_of(mixer, EXTRACTED)
    stage.log_path = tmp_path / "trials.jsonl"
    stage.log(outcome)
    entry = json.loads(stage.log_path.read_text())
    assert entry["stage"] == "final" and entry["feasible"]
    assert entry["shifts"]["conversion_gain"] == pytest.approx(8.5 - 5.6)
    assert entry["shifts"]["lo_leakage"] == pytest.approx(0.5)
    lines = final.report([outcome], stage.schematic_rows, stage.rows, stage.crossing_rows)
    gain = next(line for line in lines if line.startswith("| 7 | conversion_gain "))
    print(gain)
    assert gain == "| 7 | conversion_gain | 8 | 8.500 | 5 | 5.600 | 2.900 | 5.600 |"
    largest = next(line for line in lines if line.startswith("| lo_leakage | "))
    assert largest == "| lo_leakage | 0.500 | 1.7 |"

    # Ask the family's gain margin of 3 dB, not the 6.6 dB of an unmeasured family
    asked = next(line for line in lines if line.startswith("| conversion_gain | 2.900 "))
    assert asked == "| conversion_gain | 2.900 | 3 |"


def test_trial_log_loads_back_without_its_final_lines(tmp_path):
    path = tmp_path / "trials.jsonl"
    base = {"values": {"x": 1}, "area": 9000.0, "figures": {}, "reason": "", "details": {"sizing": "s.toml"}}
    path.write_text("\n".join(json.dumps(dict(base, count=count, stage=stage))
                              for count, stage in ((1, "tpe"), (2, "nsga"), (2, "final"))) + "\n")
    found = optimise.load(path)
    assert [(entry.count, entry.stage) for entry in found] == [(1, "tpe"), (2, "nsga")]


@pytest.mark.parametrize("text, message", [
    ("{not json\n", "line 1"),
    ('{"count": 1}\n', "line 1"),
    ("", "no candidates"),
])
def test_garbled_trial_log_fails(tmp_path, text, message):
    path = tmp_path / "trials.jsonl"
    path.write_text(text)
    with pytest.raises(optimise.LoopError, match=message):
        optimise.load(path)


def test_missing_trial_log_fails(tmp_path):
    with pytest.raises(optimise.LoopError, match="no such trial log"):
        optimise.load(tmp_path / "trials.jsonl")

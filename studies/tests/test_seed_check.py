# Seed check tests

import json

import pytest

from studies import seed_check


def seeds(values, samples=3):
    return {f"seed {seed}": list(values) for seed in range(1, samples + 1)}


@pytest.mark.parametrize("ours, theirs", [([-40.0, -45.0], [-40.02, -45.0]), ([-40.02, -45.0], [-40.0, -45.0])])
def test_largest_difference_in_either_order(ours, theirs):
    found, largest = seed_check.compare(seeds(ours), seeds(theirs), samples=3)
    print(f"{ours} against {theirs}: {largest:.4f} dB")
    assert largest == pytest.approx(0.02)
    assert [seed for seed, _ in found] == [1, 2, 3]


def test_equal_seeds_differ_by_nothing():
    assert seed_check.compare(seeds([-38.0, -41.0]), seeds([-38.0, -41.0]), samples=3)[1] == 0


@pytest.mark.parametrize("side", ["ours", "theirs"])
def test_missing_seed_fails(side):
    ours, theirs = seeds([-40.0]), seeds([-40.0])
    (ours if side == "ours" else theirs).pop("seed 2")
    with pytest.raises(seed_check.SeedError, match="seed 2 is missing"):
        seed_check.compare(ours, theirs, samples=3)


def test_seed_short_of_a_point_fails():
    theirs = seeds([-40.0, -41.0])
    theirs["seed 3"] = [-40.0]
    with pytest.raises(seed_check.SeedError, match="seed 3 has 2 values"):
        seed_check.compare(seeds([-40.0, -41.0]), theirs, samples=3)


def test_candidate_is_read_from_the_schematic_lines(tmp_path):
    log = tmp_path / "trials.jsonl"
    log.write_text("\n".join(json.dumps({"count": count, "stage": stage, "figures": {"lo_leakage": figures}})
                             for count, stage, figures in ((4, "nsga", seeds([-38.0])), (4, "final", {}))) + "\n")
    assert seed_check.evaluator_seeds(log, 4) == seeds([-38.0])
    with pytest.raises(seed_check.SeedError, match="no schematic candidate 5"):
        seed_check.evaluator_seeds(log, 5)

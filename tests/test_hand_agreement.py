# Hand model against ngspice on five sizings

from pathlib import Path

import pytest

from pewit import agreement, hand

ROOT = Path(__file__).parent.parent
CASES = sorted((ROOT / "tests" / "cases").glob("hand_nx*.toml"))


def disagreements(rows):
    return "; ".join(
        f"{row.name} hand {row.hand:.4g} against ngspice {row.simulated:.4g}, ratio {row.ratio:.3f}"
        for row in rows if not row.holds())


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    """Every case run once, spread over the cores, each in its own folder."""
    folder = tmp_path_factory.mktemp("agreement")
    cases = [agreement.read_case(path) for path in CASES]
    design = agreement.Case(ROOT / "design" / "mixer.toml", hand.load(ROOT / "design" / "mixer.toml"),
                            hand.corner("slow_hot"))
    found = {}
    for case, rows in agreement.run_cases([*cases, design], folder):
        print("\n".join(agreement.table(case, rows)))
        found[case.path.name] = (case, rows)
    return found


def test_five_cases_span_the_plan():
    cases = [agreement.read_case(path) for path in CASES]
    assert len(cases) == 5
    assert {case.mixer.q_rf.nx for case in cases} == {1, 2, 3, 4}
    assert min(case.conditions.celsius for case in cases) <= -40
    assert max(case.conditions.celsius for case in cases) >= 85
    assert "slow_hot" in {case.conditions.name for case in cases}
    shares = [hand.operating_point(case.mixer, case.conditions).bleed_share for case in cases]
    assert min(shares) < 0.15 and max(shares) > 0.6


@pytest.mark.parametrize("name", [path.name for path in CASES])
def test_hand_model_agrees_with_ngspice(results, name):
    case, rows = results[name]
    assert all(row.holds() for row in rows), \
        f"hand model disagrees with ngspice beyond a ratio of {agreement.RATIO}: {disagreements(rows)}"


def test_committed_sizing_agrees_at_slow_hot(results):
    """The committed sizing at slow_hot, where rsil is highest and the IF pole lowest."""
    case, rows = results["mixer.toml"]
    assert all(row.holds() for row in rows), \
        f"hand model disagrees with ngspice beyond a ratio of {agreement.RATIO}: {disagreements(rows)}"

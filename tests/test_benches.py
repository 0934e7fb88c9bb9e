# Benches against second simulations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from pewit import agreement, crosscheck, hand, spectrum
from pewit.agreement import AgreementError

ROOT = Path(__file__).parent.parent
SIZING = ROOT / "design" / "mixer.toml"
IMBALANCE = 8e-6

# IF points of the first group held against single tones, and a planted group whose third-order product
# 2 x 42 - 40 GHz lands on the RF tone of the 3 GHz IF
TONE_POINTS = (1, 6.5, 27)
COLLIDING = (3, 5, 7)


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    """The three comparisons on the committed sizing, run side by side, each in its own folder."""
    folder = tmp_path_factory.mktemp("benches")
    jobs = {
        "compression": (crosscheck.compression, folder / "compression", SIZING, hand.corner("slow_hot")),
        "ifbw": (crosscheck.if_bandwidth, folder / "ifbw", SIZING, hand.corner("slow_hot")),
        "leakage": (crosscheck.leakage, folder / "leakage", SIZING, hand.corner("tt"), IMBALANCE),
        "tones": (crosscheck.multi_tone, folder / "tones", SIZING, hand.corner("tt"), spectrum.IF_GROUPS[0],
                  TONE_POINTS),
        "colliding": (crosscheck.multi_tone, folder / "colliding", SIZING, hand.corner("tt"), COLLIDING,
                      COLLIDING),
    }
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {name: pool.submit(job[0], *job[1:]) for name, job in jobs.items()}
        found = {name: future.result() for name, future in futures.items()}
    for name, checks in found.items():
        print(f"crosscheck: {name}")
        print("\n".join(check.line() for check in checks))
    return found


def disagreements(checks):
    return "; ".join(check.line().strip() for check in checks if not check.holds())


def test_compression_agrees_with_four_and_hand(results):
    """P1dB against a .four sweep and the degenerated pair at slow_hot, and vce_max_v against .meas."""
    assert len(results["compression"]) == 3
    assert all(check.holds() for check in results["compression"]), disagreements(results["compression"])


def test_if_bandwidth_agrees_with_frozen_ac(results):
    """The IF corner at slow_hot, where it is lowest, against .ac of the IF chain with the quad frozen in one state."""
    assert all(check.holds() for check in results["ifbw"]), disagreements(results["ifbw"])


def test_planted_imbalance_agrees_with_hand_formula(results):
    """8 uA drawn from c1 at tt against (4/pi) x imbalance x |Z_IF(f_LO)| over the IF tone at each LO point,
    with Z_IF from the quad's collector current to the IF pins by the frozen .ac."""
    assert len(results["leakage"]) == 3
    assert all(check.holds() for check in results["leakage"]), disagreements(results["leakage"])


def test_multi_tone_agrees_with_single_tones(results):
    """Three IFs of the bandwidth bench's first group, run together as the bench runs them, against each
    run alone at tt."""
    assert len(results["tones"]) == 3
    assert all(check.holds() for check in results["tones"]), disagreements(results["tones"])


@pytest.mark.xfail(strict=True, reason="listed miss miss:ifbw_collision_by_simulation in signoff/pending: "
                                       "at the bench's tone levels a landed product moves a tone by less than "
                                       "the 0.03 dB that the other tones' drive takes off every tone")
def test_planted_collision_moves_its_tones(results):
    """A group whose product lands on one of its own tones must read apart from the single tones."""
    assert spectrum.collisions(COLLIDING)
    assert not all(check.holds() for check in results["colliding"]), "the colliding group agrees with single tones"


# Comparison rules

@pytest.mark.parametrize("bench, second, holds", [
    (-10.0, -10.199, True), (-10.0, -10.201, False), (-10.201, -10.0, False), (-10.199, -10.0, True),
])
def test_difference_rule_just_past_its_bound(bench, second, holds):
    assert crosscheck.Check("p1db", bench, second, ".four", 0.2).holds() is holds


@pytest.mark.parametrize("bench, holds", [(11.49, True), (11.51, False), (8.70, True), (8.69, False)])
def test_ratio_rule_just_past_its_bound(bench, holds):
    assert crosscheck.Check("corner", bench, 10.0, ".ac", 1.15, ratio=True).holds() is holds


FOUR = """Fourier analysis for v(if_p,if_n):
  No. Harmonics: 11, THD: 0.1 %, Gridsize: 1333, Interpolation Degree: 1
Harmonic Frequency   Magnitude   Phase       Norm. Mag   Norm. Phase
-------- ---------   ---------   -----       ---------   -----------
 0       0           2.8e-06     0           0           0
 1       3e+09       0.206572    -91.202     1           0
Fourier analysis for v(rf_p,rf_n):
  No. Harmonics: 11, THD: 1 %, Gridsize: 1333, Interpolation Degree: 1
Harmonic Frequency   Magnitude   Phase       Norm. Mag   Norm. Phase
-------- ---------   ---------   -----       ---------   -----------
 10      3e+10       0.062363    -2.7139     690667      53.5926
"""


def test_fourier_printout_is_read_by_vector():
    assert crosscheck.fourier(FOUR, "v(if_p,if_n)")[3e9] == pytest.approx(0.206572)
    assert crosscheck.fourier(FOUR, "v(rf_p,rf_n)") == {3e10: pytest.approx(0.062363)}


def test_fourier_printout_without_the_vector_fails():
    with pytest.raises(AgreementError, match="no Fourier analysis"):
        crosscheck.fourier(FOUR, "v(lo_p,lo_n)")


def test_garbled_fourier_printout_fails():
    with pytest.raises(AgreementError, match="not a number"):
        crosscheck.fourier(FOUR.replace(" 10      3e+10       0.062363", " 10      3e+10       O.062363"),
                           "v(rf_p,rf_n)")


def test_meas_line_is_read_and_a_failed_one_is_refused():
    assert agreement.printed("vce_q1              =  1.190721e+00 at=  1.3e-09\n", "vce_q1") == 1.190721
    with pytest.raises(AgreementError, match="0 values"):
        agreement.printed("vce_q1 failed\n", "vce_q3")
    with pytest.raises(AgreementError, match="not a number"):
        agreement.printed("vce_q1 = failed\n", "vce_q1")


def test_planting_needs_the_subcircuit_end():
    with pytest.raises(AgreementError, match=".ends mixer"):
        crosscheck.planted("* no subcircuit\n", IMBALANCE)
    assert "iplant c1 gnd dc 8e-06\n.ends mixer" in crosscheck.planted(".subckt mixer\n.ends mixer\n", IMBALANCE)

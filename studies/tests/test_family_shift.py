# Family shift study

import pytest

from pewit import rows
from studies import family_shift

GAIN = rows.Row("conversion_gain", "conversion.gain_db", 5.0, "min", family_shift.CORNERS)
CURRENT = rows.Row("supply_current", "supply.idd_ma", 3.0, "max", family_shift.CORNERS)


def test_family_reads_as_three_pairs_of_counts():
    found = family_shift.counts_of("1.2.1.4.2.1")
    print(f"1.2.1.4.2.1 reads as {found}")
    assert found == {"transconductor": (1, 2), "quad": (1, 4), "cascode": (2, 1)}


@pytest.mark.parametrize("family", ["1.2.1.2.1", "1.2.1.2.1.1.1", "1.2.1.0.1.1", "1.2.x.2.1.1", ""])
def test_garbled_family_fails(family):
    print(f"family {family!r} must fail")
    with pytest.raises(family_shift.StudyError, match="not six counts"):
        family_shift.counts_of(family)


@pytest.mark.parametrize("tt, slow_hot, worst", [(8.0, 7.0, 7.0), (7.0, 8.0, 7.0)])
def test_shift_takes_the_worst_corner_of_each_netlist(tt, slow_hot, worst):
    schematic = {"conversion_gain": {"tt": [tt], "slow_hot": [slow_hot], "fast_cold": [9.0]}}
    extracted = {"conversion_gain": {"tt": [5.5], "slow_hot": [6.0], "fast_cold": [5.0]}}
    found = family_shift.shifts([GAIN], schematic, extracted)
    print(f"schematic tt {tt}, slow_hot {slow_hot}: {found}")
    assert found == {"conversion_gain": (worst, 5.0, worst - 5.0)}


def test_shift_of_a_max_row_counts_a_rise():
    schematic = {"supply_current": {"tt": [2.0], "slow_hot": [1.9], "fast_cold": [2.99]}}
    extracted = {"supply_current": {"tt": [1.9], "slow_hot": [1.8], "fast_cold": [2.87]}}
    found = family_shift.shifts([CURRENT], schematic, extracted)
    print(f"supply current falls 0.12 mA: {found}")
    assert found["supply_current"][2] == pytest.approx(-0.12)


@pytest.mark.parametrize("schematic, extracted, message", [
    ({"tt": [8.0], "slow_hot": [8.0]}, {"tt": [5.0], "slow_hot": [5.0], "fast_cold": [5.0]},
     "no figure at fast_cold on the schematic"),
    ({"tt": [8.0], "slow_hot": [8.0], "fast_cold": [8.0]}, {}, "no figure at tt, slow_hot, fast_cold on the layout"),
])
def test_missing_figure_fails(schematic, extracted, message):
    print(f"schematic {schematic}, extracted {extracted}: must fail with {message}")
    with pytest.raises(family_shift.StudyError, match=message):
        family_shift.shifts([GAIN], {"conversion_gain": schematic}, {"conversion_gain": extracted})

# Leakage study editors

import tomllib
from pathlib import Path

import numpy as np
import pytest

from studies import leakage_parts as parts

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"
SCHEMATIC = CASES / "leakage_parts_schematic.spice"
EXTRACTED = CASES / "leakage_parts_extracted.spice"


def group(name):
    return next(found for found in parts.GROUPS if found.name == name)


def line_of(text, name):
    found = [line for line in text.split("\n") if line.split()[:1] == [name]]
    assert len(found) == 1, f"{name} is on {len(found)} lines"
    return found[0]


# Group editor

def test_quad_keeps_its_mismatch_and_the_rest_loses_it():
    text = parts.read_netlist(SCHEMATIC)
    edited, kept = parts.isolate(text, group("quad"))
    print(f"quad keeps {kept}")
    assert kept == ["xq3_1", "xq4_1", "xq5_1", "xq6_1"]
    assert line_of(edited, "xq3_1") == line_of(text, "xq3_1")
    for name in ("xq1_1", "xq2_1", "xmt1", "xre1", "xrl1_1", "xce"):
        assert line_of(edited, name) == line_of(text, name) + " mm_ok=0"


def test_resistors_are_chosen_by_model():
    edited, kept = parts.isolate(parts.read_netlist(SCHEMATIC), group("resistors"))
    assert kept == ["xre1", "xrl1_1"]
    assert line_of(edited, "xce").endswith("mm_ok=0") and not line_of(edited, "xre1").endswith("mm_ok=0")


def test_every_device_leaves_the_netlist_as_it_is():
    text = parts.read_netlist(SCHEMATIC)
    assert parts.isolate(text, group("every"))[0] == text


def test_control_silences_every_instance():
    edited, kept = parts.isolate(parts.read_netlist(SCHEMATIC), group("none"))
    assert kept == []
    assert edited.count("mm_ok=0") == 10


def test_group_that_matches_nothing_fails():
    empty = parts.Group("bleed", "bleed resistors", names=(r"xrbl\w*",))
    with pytest.raises(parts.PartsError, match="group bleed matches no instance"):
        parts.isolate(parts.read_netlist(SCHEMATIC), empty)


@pytest.mark.parametrize("line, says", [
    ("xq7_1 if_p lb_p c1 gnd nokit Nx=1", "not an instance of a kit device"),
    ("xq7_1 if_p lb_p c1 npn13G2 Nx=1", "not an instance of a kit device"),
    ("xq7_1 if_p Nx=1 lb_p c1 gnd npn13G2", "parameters that are not NAME=VALUE"),
    ("rplain if_p gnd 1k", "not a subcircuit call"),
    ("+ Nx=1", "not a subcircuit call"),
    ("xq7_1 if_p lb_p c1 gnd npn13G2 Nx=1 mm_ok=1", "already sets mm_ok"),
])
def test_garbled_line_fails(line, says):
    print(f"{line!r} must fail with {says!r}")
    text = parts.read_netlist(SCHEMATIC).replace(".ends mixer", f"{line}\n.ends mixer")
    with pytest.raises(parts.PartsError, match=says):
        parts.isolate(text, group("transconductor"))


def test_netlist_without_its_subcircuit_fails():
    text = parts.read_netlist(SCHEMATIC).replace(".ends mixer", "")
    with pytest.raises(parts.PartsError, match="not one of each"):
        parts.isolate(text, group("quad"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(parts.PartsError, match="no such netlist"):
        parts.read_netlist(tmp_path / "mixer.spice")


def test_quad_sides_follow_the_emitters():
    assert parts.quad_devices(parts.read_netlist(SCHEMATIC)) == {
        "xq3_1": "c1", "xq4_1": "c1", "xq5_1": "c2", "xq6_1": "c2"}


# Extracted netlist editors

def capacitors(text):
    return [line.split()[0] for line in text.split("\n") if line.startswith("C")]


def test_lo_to_if_pairs_drop_in_either_node_order():
    text = parts.read_netlist(EXTRACTED)
    edited, dropped, shorted = parts.edit_extracted(text, drop=parts.lo_if_pairs)
    print(f"left {capacitors(edited)}")
    assert (dropped, shorted) == (2, 0)
    assert capacitors(edited) == ["Cw2", "Cw3", "Cw4"]


def test_lo_to_if_and_switch_nets_drop_cross_pairs_and_c1():
    edited, dropped, _ = parts.edit_extracted(parts.read_netlist(EXTRACTED), drop=parts.lo_if_or_switch)
    assert dropped == 4
    assert capacitors(edited) == ["Cw4"]


def test_two_nets_drop_every_coupling_capacitor():
    text = parts.read_netlist(EXTRACTED) + "\nCw5 nb__a_1 nb__a_2 1e-16"
    edited, dropped, _ = parts.edit_extracted(text, drop=parts.two_nets)
    assert dropped == 5 and capacitors(edited) == ["Cw5"]


def test_wire_resistors_of_a_net_are_shorted():
    text = parts.read_netlist(EXTRACTED)
    edited, _, shorted = parts.edit_extracted(text, wires=("vcc",))
    assert shorted == 1
    assert line_of(edited, "Rw0") == f"Rw0 vcc vcc__label2xt1 {parts.SHORT_OHMS}"
    for name in ("Rw1", "Rw2", "Rfloat0"):
        assert line_of(edited, name) == line_of(text, name)


def test_every_net_leaves_substrate_resistors_alone():
    text = parts.read_netlist(EXTRACTED)
    edited, _, shorted = parts.edit_extracted(text, wires="*")
    assert shorted == 2
    assert line_of(edited, "Rw2").endswith(f" {parts.SHORT_OHMS}")
    assert line_of(edited, "Rw1") == line_of(text, "Rw1")
    assert line_of(edited, "Rfloat0") == line_of(text, "Rfloat0")


def test_edit_that_changes_nothing_fails():
    with pytest.raises(parts.PartsError, match="drops no capacitor"):
        parts.edit_extracted(parts.read_netlist(EXTRACTED), drop=lambda first, second: first == "rf_p")
    with pytest.raises(parts.PartsError, match="shorts no wire resistor"):
        parts.edit_extracted(parts.read_netlist(EXTRACTED), wires=("g",))


@pytest.mark.parametrize("line, says", [
    ("Cw9 lb_p if_p", "not an R or C line of four fields"),
    ("Cw9 lb_p if_p 1.2x-15", "not a number"),
    ("Lw9 lb_p if_p 1n", "not an R or C line"),
])
def test_garbled_extracted_line_fails(line, says):
    text = parts.read_netlist(EXTRACTED).replace(".ends mixer", f"{line}\n.ends mixer")
    with pytest.raises(parts.PartsError, match=says):
        parts.edit_extracted(text, drop=parts.lo_if_pairs)


def test_coupling_sums_both_node_orders():
    text = parts.read_netlist(EXTRACTED) + "\nCw6 if_p__a_1 lb_p__a_2 3e-16"
    sums = parts.coupling(text)
    assert sums[("lb_p", "if_p")] == pytest.approx(1.5e-15)
    assert sums[("lb_n", "if_n")] == pytest.approx(1.1e-15)
    assert sums[("lb_p", "if_n")] == pytest.approx(1.7e-17)
    assert sums[("if_p", "if_n")] == 0.0


def test_spice_numbers_take_suffixes():
    assert parts.spice_number("1e15") == 1e15
    assert parts.spice_number("2.5f") == pytest.approx(2.5e-15)
    assert parts.spice_number("1meg") == pytest.approx(1e6)


# Picks and phasors

@pytest.mark.parametrize("samples, worst", [
    ({1: [-20.0, -40.0, -40.0], 2: [-30.0, -20.0, -20.0]}, 1),
    ({1: [-30.0, -20.0, -20.0], 2: [-20.0, -40.0, -40.0]}, 2),
])
def test_worst_sample_at_the_first_point(samples, worst):
    print(f"samples {samples} must give sample {worst}")
    assert parts.worst_sample(samples, 0) == worst


def test_group_rows_count_samples_at_or_under_the_limit():
    rows = parts.group_rows({1: [-35.0, -34.9, -40.0], 2: [-36.0, -30.0, -40.0]})
    assert [row[4] for row in rows] == [2, 0, 2, 0]
    assert rows[0][1:3] == (-35.0, 1) and rows[1][1:3] == (-30.0, 2)


@pytest.mark.parametrize("phasor, angle", [(2.0, 0.0), (-2.0, 0.0), (2j, 90.0), (-1 + 1j, 45.0), (1 - 1j, 45.0)])
def test_axis_angle_folds_to_a_line(phasor, angle):
    assert parts.axis_angle(phasor, 1.0) == pytest.approx(angle)


def test_decompose_finds_both_parts():
    first, second = 1 + 0.2j, 0.3 + 1j
    assert parts.decompose(-2.5 * first + 0.75 * second, first, second) == pytest.approx((-2.5, 0.75))
    with pytest.raises(parts.PartsError, match="one line"):
        parts.decompose(1j, first, -2 * first)


def test_fit_recovers_exact_coefficients():
    rng = np.random.default_rng(1)
    deviations = rng.normal(0, 0.1, (12, 2))
    coefficients = np.array([1 + 2j, -0.5j])
    found, residual = parts.fit(deviations, deviations @ coefficients)
    assert found == pytest.approx(coefficients) and residual == pytest.approx(0, abs=1e-12)
    with pytest.raises(parts.PartsError, match="not overdetermined"):
        parts.fit(deviations[:2], (deviations @ coefficients)[:2])


# Decks and configurations

DECK = """* leakage at tt
.lib /kit/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/cornerMOShv.lib mos_tt_mismatch
.lib /kit/cornerRES.lib res_typ_mismatch
.lib /kit/cornerCAP.lib cap_typ_mismatch
.lib /kit/cornerHBT.lib hbt_typ_mismatch
.lib /kit/cornerDIO.lib dio_tt
.option seed=19 klu
.include cells.spice
.control
set wr_singlescale
set wr_vecnames
tran 0.25p 2n 0 0.25p
.endc
.end
"""


def test_probe_deck_adds_the_operating_point_and_drops_mismatch():
    deck = parts.probe_deck(DECK, {"xq3_1": "c1"}, nominal=True)
    assert "_mismatch" not in deck and ".option seed=1 klu" in deck
    assert "set wr_vecnames\nop\nprint @q.xdut.xq3_1.qnpn13g2[ie]" in deck
    assert "mos_tt_mismatch" in parts.probe_deck(DECK, {"xq3_1": "c1"})


def test_probe_deck_without_its_control_lines_fails():
    with pytest.raises(parts.PartsError, match="not 1"):
        parts.probe_deck(DECK.replace("set wr_vecnames\n", ""), {"xq3_1": "c1"})
    with pytest.raises(parts.PartsError, match="not 5"):
        parts.probe_deck(DECK.replace("hbt_typ_mismatch", "hbt_typ"), {"xq3_1": "c1"}, nominal=True)


def test_operating_deck_replaces_the_control_block():
    deck = parts.operating_deck(DECK, {"xq3_1": "c1"})
    assert "tran" not in deck and "\n.control\nop\nprint @q.xdut.xq3_1.qnpn13g2[ie]" in deck


def test_planting_needs_the_subcircuit_end():
    text = parts.planted(parts.read_netlist(SCHEMATIC), "iplant c1 gnd dc 4u")
    assert "iplant c1 gnd dc 4u\n.ends mixer" in text
    with pytest.raises(parts.PartsError, match="no .ends mixer"):
        parts.planted("* empty\n", "iplant c1 gnd dc 4u")


def test_study_config_copies_the_leakage_bench(tmp_path):
    path = parts.study_config(tmp_path, "parts-quad", tmp_path / "mixer.spice")
    settings = tomllib.loads(path.read_text())
    print(f"wrote {path.read_text()}")
    assert settings["include"] == parts.LIMITS and settings["name"] == "parts-quad"
    assert [bench["name"] for bench in settings["bench"]] == ["leakage"]
    assert settings["cell"][0]["schematic"] == str(tmp_path / "mixer.spice")
    assert settings["spice"] == tomllib.loads(parts.CONFIG.read_text())["spice"]

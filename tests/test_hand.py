# Hand model tests

import dataclasses
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pewit import agreement, design, hand, spectrum

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
SIZING = ROOT / "design" / "mixer.toml"


def ngspice(folder, deck):
    """Run a deck with the kit's models in the agreement check's own way and return its output."""
    return agreement.run(folder, "deck", deck.replace("MODELS", str(agreement.kit() / "models")))


# Bad sizing files

@pytest.mark.parametrize("name, field", [
    ("hand_bad_missing.toml", "load.ohms"),
    ("hand_bad_negative.toml", "bleed.ohms"),
    ("hand_bad_text.toml", "degeneration.ohms"),
    ("hand_bad_quad_off.toml", "bleed.ohms"),
])
def test_bad_sizing_stops_with_one_line_naming_the_field(name, field):
    print(f"running the hand model on {name}")
    done = subprocess.run([sys.executable, "-m", "pewit.hand", str(CASES / name)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    lines = done.stderr.strip().split("\n")
    assert len(lines) == 1 and field in lines[0], done.stderr
    assert "Traceback" not in done.stderr


@pytest.mark.parametrize("path", [CASES / "no_such_sizing.toml", CASES / "fourier_check.sp"])
def test_missing_or_garbled_sizing_fails(path):
    with pytest.raises(hand.HandError):
        hand.load(path)


def test_unknown_corner_fails():
    with pytest.raises(hand.HandError, match="nocorner"):
        hand.corner("nocorner")


@pytest.mark.parametrize("name, field", [
    ("hand_bad_no_corner.toml", "case.corner"),
    ("hand_bad_temperature.toml", "case.temperature"),
])
def test_bad_case_table_fails(name, field):
    with pytest.raises(agreement.AgreementError, match=field):
        agreement.read_case(CASES / name)


# Corners

def test_corners_come_from_the_specification():
    slow = hand.corner("slow_hot")
    assert (slow.mos, slow.hbt, slow.res, slow.cap, slow.vdd) == ("ss", "wcs", "wcs", "wcs", 3.135)
    assert slow.celsius == pytest.approx(85)
    typical = hand.corner("tt", temperature=-40)
    assert (typical.hbt, typical.res, typical.vdd) == ("typ", "typ", 3.3)
    assert typical.celsius == pytest.approx(-40)


def test_rsil_at_slow_hot_is_its_typical_value_times_1_35():
    """The plan's budget: wcs sheet and +3100 ppm/K at 85 C."""
    part = design.Resistor("rsil", 700, 0.5, 40.0)
    ratio = hand.resistance(part, hand.corner("slow_hot")) / hand.resistance(part, hand.corner("tt"))
    assert ratio == pytest.approx(7.98 / 7 * (1 + 3100e-6 * 58 + 0.3e-6 * 58**2), rel=0.01)
    assert ratio == pytest.approx(1.35, abs=0.01)


@pytest.mark.parametrize("corner", ["slow_hot", "fast_cold"])
def test_resistors_against_ngspice_at_corners(tmp_path, corner):
    conditions = hand.corner(corner)
    print(f"simulating rsil and rppd at {corner}")
    parts = [design.resistor("rsil", 700, 0.5), design.resistor("rppd", 60, 4), design.resistor("rppd", 15000, 1)]
    lines = [
        "* resistors at a corner",
        f".lib MODELS/cornerRES.lib res_{conditions.res}",
        f".temp {conditions.celsius:g}",
    ]
    for number, part in enumerate(parts):
        lines.append(f"v{number} a{number}_0 0 1")
        for segment in range(part.segments):
            last = "0" if segment == part.segments - 1 else f"a{number}_{segment + 1}"
            lines.append(f"x{number}_{segment} a{number}_{segment} {last} 0 {part.model} w={part.w}u l={part.l}u")
    lines += [".control", "op"] + [f"print 1/(-i(v{number}))" for number in range(len(parts))]
    lines += [".endc", ".end", ""]
    output = ngspice(tmp_path, "\n".join(lines))
    for number, part in enumerate(parts):
        found = float(re.search(rf"1/\(-i\(v{number}\)\) = (\S+)", output)[1])
        assert hand.resistance(part, conditions) == pytest.approx(found, rel=0.003), part


@pytest.mark.parametrize("corner", ["tt", "slow_hot", "fast_cold"])
def test_sink_law_against_the_kit_model(tmp_path, corner):
    """The fitted sg13_hv_nmos law at the sink's own size, drain at 0.45 V and source at 0.14 V."""
    conditions = hand.corner(corner)
    print(f"simulating an 8-finger sg13_hv_nmos at {corner}")
    deck = "\n".join([
        "* sink law",
        f".lib MODELS/cornerMOShv.lib mos_{conditions.mos}",
        f".temp {conditions.celsius:g}",
        "vg g 0 1.15",
        "vd d 0 0.59",
        "vs s 0 0.14",
        "xm d g s 0 sg13_hv_nmos w=80u l=0.5u ng=8",
        ".control", "op", "print -i(vd)", ".endc", ".end", ""])
    found = float(re.search(r"-i\(vd\) = (\S+)", ngspice(tmp_path, deck))[1])
    predicted = hand.nmos_current(1.15 - 0.14, 0.45, 0.14, 80e-6, 0.5e-6, conditions)
    assert predicted == pytest.approx(found, rel=0.03)


# Pieces of the model

def test_switching_factor_for_a_small_lo_is_the_linear_pair():
    """A 1 mV LO on a bare pair splits its current by A / (2 VT), against 4/pi of a square wave."""
    temperature = 300.0
    amplitude = 1e-3
    expected = amplitude / (2 * hand.thermal_voltage(temperature)) / (4 / math.pi)
    assert hand.switching_factor(amplitude, 1e-3, 0.0, temperature) == pytest.approx(expected, rel=0.002)


def test_switching_factor_for_a_large_lo_is_a_square_wave():
    assert hand.switching_factor(3.0, 1e-3, 30.0, 300.0) == pytest.approx(1.0, abs=0.01)


def test_gain_without_losses_is_the_bare_formula():
    mixer = design.load(SIZING)
    result = hand.estimate(mixer, hand.corner("tt"))
    rl = hand.resistance(mixer.rl, hand.corner("tt"))
    expected = 2 / math.pi * abs(result.gm / (1 + result.gm * result.degeneration)) * rl
    assert result.gain_ideal == pytest.approx(expected, rel=1e-9)
    assert result.gain == pytest.approx(expected * math.prod(result.losses.values()), rel=1e-9)
    assert all(0 < loss <= 1 for loss in result.losses.values())


def test_if_pole_is_rl_times_the_node_capacitance():
    mixer = design.load(SIZING)
    result = hand.estimate(mixer, hand.corner("slow_hot"))
    by_hand = 1 / (2 * math.pi * result.load * sum(result.details[name] for name in (
        "collectors", "rsil", "wiring", "load")))
    assert result.if_pole == pytest.approx(by_hand, rel=1e-9)


def test_largest_vce_picks_either_device():
    op = hand.operating_point(design.load(SIZING), hand.corner("tt"))
    for first, second in ((1.2, 0.9), (0.9, 1.2)):
        swapped = hand.OperatingPoint(**{
            **op.__dict__,
            "transconductor": hand.Device(**{**op.transconductor.__dict__, "vce": first}),
            "quad": hand.Device(**{**op.quad.__dict__, "vce": second}),
        })
        assert swapped.vce_max == 1.2


def test_supply_current_adds_up():
    mixer = design.load(SIZING)
    conditions = hand.corner("tt")
    op = hand.operating_point(mixer, conditions)
    dividers = (conditions.vdd - op.nodes["nb"]) / hand.resistance(mixer.rb_top, conditions) \
        + (conditions.vdd - op.nodes["nl"]) / hand.resistance(mixer.rd_top, conditions)
    sides = 2 * (op.bleed_current + op.load_current)
    assert op.supply_current == pytest.approx(sides + op.reference_current + dividers, rel=1e-9)
    assert op.dissipation == pytest.approx(conditions.vdd * op.supply_current, rel=1e-9)


# Agreement rule

def figures(**changes):
    base = {name: 1.0 for name, _ in agreement.FIGURES}
    return {**base, **changes}


@pytest.mark.parametrize("hand_value, simulated", [(1.0, 1.0), (1.1999, 1.0), (1.0, 1.1999)])
def test_ratio_inside_the_limit_holds(hand_value, simulated):
    rows = agreement.compare(figures(gain=hand_value), figures(gain=simulated))
    assert all(row.holds() for row in rows)


@pytest.mark.parametrize("hand_value, simulated", [(1.2001, 1.0), (1.0, 1.2001), (2.0, 1.0), (1.0, 2.0)])
def test_ratio_just_past_the_limit_fails_either_way(hand_value, simulated):
    rows = agreement.compare(figures(gain=hand_value), figures(gain=simulated))
    assert [row.name for row in rows if not row.holds()] == ["gain"]


@pytest.mark.parametrize("predicted, simulated", [
    ({"gain": float("nan")}, {}),
    ({}, {"if_pole": 0.0}),
    ({}, {"tail_current": -1e-3}),
    ({}, {"quad_vce": "1.0"}),
])
def test_garbled_figures_fail(predicted, simulated):
    with pytest.raises(agreement.AgreementError):
        agreement.compare(figures(**predicted), figures(**simulated))


def test_missing_figure_fails():
    simulated = figures()
    del simulated["if_pole"]
    with pytest.raises(agreement.AgreementError, match="if_pole"):
        agreement.compare(figures(), simulated)


def test_probes_need_their_resistors():
    with pytest.raises(agreement.AgreementError, match="vprobe_load"):
        agreement.probed("xrs1 s1 gnd gnd rppd\nxrbl1 vcc c1 gnd rppd\n.ends mixer\n")


# Corner of a response

def single_pole(corner, start=1e8, stop=1e11, points=301):
    frequency = np.logspace(math.log10(start), math.log10(stop), points)
    return frequency, -10 * np.log10(1 + (frequency / corner) ** 2)


def test_corner_of_a_single_pole():
    frequency, level = single_pole(6.5e9)
    start_level = level[0]
    found = spectrum.corner_frequency(frequency, level, 3.0)
    exact = 6.5e9 * math.sqrt(10 ** ((3.0 - start_level) / 10) - 1)
    assert found == pytest.approx(exact, rel=0.002)


def test_corner_is_the_first_crossing():
    frequency = np.array([1e9, 2e9, 3e9, 4e9, 5e9, 6e9])
    for level, expected in (([0, -1, -4, -1, -5, -6], 2e9 * 1.5 ** (2 / 3)), ([0, -1, -1, -2, -4, -6], 4e9 * 1.25 ** 0.5)):
        assert spectrum.corner_frequency(frequency, np.array(level, float), 3.0) == pytest.approx(expected, rel=1e-9)


def test_no_crossing_fails():
    frequency, level = single_pole(1e12)
    with pytest.raises(spectrum.SpectrumError, match="does not fall"):
        spectrum.corner_frequency(frequency, level, 3.0)


@pytest.mark.parametrize("frequency, level", [
    ([1e9, 2e9, 3e9], [0.0, -2.0]),
    ([1e9, 3e9, 2e9], [0.0, -2.0, -4.0]),
    ([1e9, 2e9, 3e9], [0.0, float("nan"), -4.0]),
    ([0.0, 2e9, 3e9], [0.0, -2.0, -4.0]),
    ([1e9], [0.0]),
])
def test_garbled_response_fails(frequency, level):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.corner_frequency(np.array(frequency), np.array(level), 3.0)


# Compression and imbalance leakage by hand

def test_pair_output_slope_and_clip():
    print("checking the degenerated pair's small-signal slope and its clip at the quad current")
    tail, quad, degeneration, split, temperature = 0.9e-3, 0.8e-3, 70.0, 0.95, 300.0
    vt = hand.thermal_voltage(temperature)
    slope = hand.pair_output(np.array([1e-5]), tail, quad, degeneration, split, temperature)[0] / 1e-5
    assert slope == pytest.approx(split / (vt / tail + degeneration), rel=1e-3)
    large = hand.pair_output(np.array([5.0, -5.0]), tail, quad, degeneration, split, temperature)
    assert large == pytest.approx([split * tail + quad, -(split * tail + quad)], rel=1e-3)


def test_compression_point_by_hand():
    """A 1 dB drop of the pair's fundamental, worked back to available power through the drive ratio."""
    result = hand.compression(hand.load(SIZING), hand.corner("slow_hot"))
    emf = result.pair_drive / result.drive_ratio
    assert result.ip1db_dbm == pytest.approx(10 * math.log10(emf ** 2 / 400 / 1e-3), abs=1e-9)
    assert 0.9 < result.drive_ratio < 1.0
    print(f"hand P1dB at slow_hot: {result.ip1db_dbm:.2f} dBm from {result.pair_drive:.3f} V at the pair")


def test_imbalance_leakage_by_hand():
    print("8 uA into 500 ohm at DC with no capacitance, over a 0.1 V IF tone")
    result = hand.estimate(hand.load(SIZING), hand.corner("tt"), wiring=0.0)
    flat = dataclasses.replace(result, load=500.0, if_capacitance=0.0)
    expected = 20 * math.log10(4 / math.pi * 8e-6 * 500 / 0.1)
    assert hand.imbalance_leakage(flat, 8e-6, 23e9, 0.1) == pytest.approx(expected, abs=1e-9)
    rolled = dataclasses.replace(flat, if_capacitance=1 / (2 * math.pi * 23e9 * 500))
    assert hand.imbalance_leakage(rolled, 8e-6, 23e9, 0.1) == pytest.approx(expected - 10 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("imbalance, tone", [(0.0, 0.1), (8e-6, 0.0), (-8e-6, 0.1)])
def test_imbalance_leakage_refuses_empty_input(imbalance, tone):
    result = hand.estimate(hand.load(SIZING), hand.corner("tt"), wiring=0.0)
    with pytest.raises(hand.HandError, match="positive"):
        hand.imbalance_leakage(result, imbalance, 23e9, tone)

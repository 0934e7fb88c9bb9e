# Hand model tests

import dataclasses
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pewit import agreement, design, hand, netlist, spectrum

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
    assert all(loss > 0 for loss in result.losses.values())


@pytest.mark.xfail(strict=True, reason="listed miss miss:hand_cascode_shunt_over_one in signoff/pending: the "
                   "committed CK of 31.4 fF peaks with the cascode's inductive emitter, so the shunt reads 1.0001")
def test_every_loss_but_the_filter_is_at_most_one():
    result = hand.estimate(design.load(SIZING), hand.corner("tt"))
    print(f"losses at tt: {result.losses}")

    # Allow the filter above 1, since its Q near 1 lifts it a little below the corner
    assert all(loss <= 1 for name, loss in result.losses.items() if name != "if_filter")


@pytest.mark.parametrize("corner", ["tt", "slow_hot", "fast_cold"])
def test_if_losses_make_up_the_chain_at_the_if(corner):
    print(f"multiplying the IF losses at {corner} back into the chain's transimpedance at 3 GHz")
    result = hand.estimate(hand.load(SIZING), hand.corner(corner))
    names = ("cascode_shunt", "cascode_alpha", "follower", "if_filter")
    product = result.load * math.prod(result.losses[name] for name in names)
    assert product == pytest.approx(abs(result.chain.transimpedance(hand.IF_FREQUENCY)[0]), rel=1e-9)


@pytest.mark.parametrize("corner", ["tt", "slow_hot", "fast_cold"])
def test_if_corner_is_the_chain_three_db_down(corner):
    result = hand.estimate(hand.load(SIZING), hand.corner(corner))
    chain = result.chain
    low, at_corner = np.abs(chain.transimpedance([hand.CHAIN_START, result.if_pole]))
    print(f"IF corner at {corner}: {result.if_pole / 1e9:.3f} GHz")
    assert 20 * math.log10(at_corner / low) == pytest.approx(-3.0, abs=1e-6)
    frequency = np.logspace(math.log10(hand.CHAIN_START), math.log10(result.if_pole), 200)[:-1]
    assert np.all(20 * np.log10(np.abs(chain.transimpedance(frequency)) / low) > -3.0)


def bare_chain(chain, capacitance):
    """The chain with every capacitance gone but capacitance on the load node."""
    cascode = dataclasses.replace(chain.cascode, pi_capacitance=0.0, mu_capacitance=0.0, substrate_capacitance=0.0)
    follower = dataclasses.replace(chain.follower, pi_capacitance=0.0, mu_capacitance=0.0, substrate_capacitance=0.0)
    return dataclasses.replace(chain, k_capacitance=0.0, cascode=cascode, load_capacitance=capacitance, feedback=0.0,
                               ground=0.0, middle_capacitance=0.0, follower=follower, pin_capacitance=0.0)


def test_bare_chain_is_one_pole_of_the_loaded_rl():
    """With one capacitance left, on ld, the corner is that of RL in parallel with the follower's input."""
    print("reducing the chain at slow_hot to RL, the follower's input resistance and 20 fF")
    result = hand.estimate(hand.load(SIZING), hand.corner("slow_hot"))
    chain = bare_chain(result.chain, 20e-15)
    follower = chain.follower
    beta = follower.gm / follower.pi_conductance
    follower_input = follower.base_resistance + 1 / follower.pi_conductance \
        + (1 + beta) * (follower.emitter_resistance + chain.bias)
    loaded = 1 / (1 / chain.load + 1 / (chain.first + chain.second + follower_input))
    pole = 1 / (2 * math.pi * loaded * 20e-15)
    exact = pole * math.sqrt(10 ** 0.3 * (1 + (hand.CHAIN_START / pole) ** 2) - 1)
    assert chain.corner() == pytest.approx(exact, rel=1e-6)
    cascode = chain.cascode
    alpha = cascode.gm / (cascode.gm + cascode.pi_conductance)
    gain = (1 + beta) * chain.bias / (chain.first + chain.second + follower_input)
    low = abs(chain.transimpedance(1.0)[0])
    assert low == pytest.approx(alpha * loaded * gain, rel=1e-6)


def test_shunt_at_k_is_ck_against_the_cascode_input():
    """Without Cpi and Cmu the current into the cascode is 1 / (1 + j w Ck Zin), Zin being its emitter input."""
    result = hand.estimate(hand.load(SIZING), hand.corner("tt"))
    chain = bare_chain(result.chain, 0.0)
    chain = dataclasses.replace(chain, k_capacitance=result.chain.k_capacitance)
    cascode = chain.cascode
    entry = cascode.emitter_resistance + (cascode.base_resistance + 1 / cascode.pi_conductance) \
        / (1 + cascode.gm / cascode.pi_conductance)
    shunt = 1 / (1 + 2j * math.pi * hand.IF_FREQUENCY * chain.k_capacitance * entry)
    print(f"cascode input {entry:.1f} ohm against {chain.k_capacitance * 1e15:.0f} fF at k")
    assert chain.parts(hand.IF_FREQUENCY)["shunt"] == pytest.approx(shunt, rel=1e-9)


@pytest.mark.parametrize("group", ["transconductor", "quad", "cascode", "follower"])
def test_largest_vce_picks_each_device(group):
    op = hand.operating_point(design.load(SIZING), hand.corner("tt"))
    groups = ("transconductor", "quad", "cascode", "follower")
    others = [name for name in groups if name != group]
    for first, second in ((1.2, 1.19), (1.19, 1.2)):
        values = {name: 0.9 for name in groups}
        values[group], values[others[0]] = first, second
        changed = hand.OperatingPoint(**{
            **op.__dict__,
            **{name: dataclasses.replace(getattr(op, name), vce=value) for name, value in values.items()},
        })
        assert changed.vce_max == 1.2
        assert max(changed.vce, key=changed.vce.get) == (group if first > second else others[0])


def test_vce_of_each_device_is_read_between_its_nodes():
    op = hand.operating_point(design.load(SIZING), hand.corner("slow_hot"))
    nodes = op.nodes
    assert op.transconductor.vce == pytest.approx(nodes["c1"] - nodes["e1"], abs=1e-12)
    assert op.quad.vce == pytest.approx(nodes["k_p"] - nodes["c1"], abs=1e-12)
    assert op.cascode.vce == pytest.approx(nodes["ld_p"] - nodes["k_p"], abs=1e-12)
    assert op.follower.vce == pytest.approx(nodes["nf"] - nodes["if_p"], abs=1e-12)


def test_cascode_and_follower_bias():
    """The cascode base hangs on RCT and RCB less both base currents, and RFE and RFC carry the followers."""
    mixer = design.load(SIZING)
    conditions = hand.corner("fast_cold")
    op = hand.operating_point(mixer, conditions)
    top, bottom = hand.resistance(mixer.rc_top, conditions), hand.resistance(mixer.rc_bottom, conditions)
    base = 2 * op.cascode.base_current * mixer.q_cascode.units
    assert (conditions.vdd - op.nodes["nc"]) / top == pytest.approx(op.nodes["nc"] / bottom + base, rel=1e-9)
    assert op.nodes["nc"] - op.nodes["k_p"] == pytest.approx(op.cascode.vbe, abs=1e-12)
    assert op.follower_current == pytest.approx(op.nodes["if_p"] / hand.resistance(mixer.rfe, conditions), rel=1e-6)
    drop = 2 * op.follower.collector_current * mixer.q_follower.units * hand.resistance(mixer.rfc, conditions)
    assert op.collector_drop == pytest.approx(drop, rel=1e-9)
    rl = hand.resistance(mixer.rl, conditions)
    assert op.load_current == pytest.approx((conditions.vdd - op.nodes["ld_p"]) / rl, rel=1e-9)


def test_supply_current_adds_up():
    mixer = design.load(SIZING)
    conditions = hand.corner("tt")
    op = hand.operating_point(mixer, conditions)
    vdd = conditions.vdd
    dividers = (vdd - op.nodes["nb"]) / hand.resistance(mixer.rb_top, conditions) \
        + (vdd - op.nodes["nl"]) / hand.resistance(mixer.rd_top, conditions) \
        + (vdd - op.nodes["nc"]) / hand.resistance(mixer.rc_top, conditions)
    followers = (vdd - op.nodes["nf"]) / hand.resistance(mixer.rfc, conditions)
    sides = 2 * (op.bleed_current + op.load_current)
    assert op.supply_current == pytest.approx(sides + op.reference_current + dividers + followers, rel=1e-9)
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
    with pytest.raises(agreement.AgreementError, match="vprobe_follower"):
        agreement.probed("xrs1 s1 gnd gnd rppd\nxrbl1 vcc c1 gnd rppd\nxrl1 vcc ld_p gnd rsil\n.ends mixer\n")


def test_probes_sit_on_the_rendered_netlist():
    text = agreement.probed(netlist.render(SIZING))
    for probe in ("vprobe_tail s1 s1_probe 0", "vprobe_bleed vcc vcc_bleed 0", "vprobe_load vcc vcc_load 0",
                  "vprobe_follower if_p if_p_bias 0"):
        assert probe in text
    assert re.search(r"^xrfe1(?:_1)? if_p_bias ", text, flags=re.M)


def test_frozen_netlist_drives_the_cascode_emitters():
    print("the frozen copy must drive k_p and k_n inside the subcircuit, with lb_p held at the LO divider")
    text = agreement.frozen(netlist.render(SIZING))
    body = text[text.index(".subckt mixer"):text.index(".ends mixer")]
    for line in ("idrivep gnd k_p dc 0 ac 0.5", "idriven k_n gnd dc 0 ac 0.5", "vfreeze lb_p lb_n 0.4",
                 "vfreeze_common nl nl_freeze 0.2"):
        assert line in body
    assert re.search(r"^xrlo1 nl_freeze lb_p ", body, flags=re.M)
    assert re.search(r"^xrlo2 nl_freeze lb_n ", body, flags=re.M)


@pytest.mark.parametrize("text, match", [
    ("xq3_1 c_p lb_p c1 gnd npn13G2 Nx=1\n.ends mixer\n", "k_p"),
    ("xq3_1 k_p lb_p c1 gnd npn13G2 Nx=1\nxq4_1 k_n lb_n c1 gnd npn13G2 Nx=1\n.ends mixer\n", "xrlo1"),
    ("xq3_1 k_p lb_p c1 gnd npn13G2 Nx=1\nxq4_1 k_n lb_n c1 gnd npn13G2 Nx=1\nxrlo1 nl lb_p gnd rppd\n"
     "xrlo2 nl lb_n gnd rppd\n", ".ends mixer"),
])
def test_frozen_netlist_needs_its_nodes(text, match):
    with pytest.raises(agreement.AgreementError, match=match):
        agreement.frozen(text)


def test_swept_transimpedance_is_read_between_points():
    frequency = np.array([1e9, 1e10, 1e11])
    magnitude = np.array([500.0, 50.0, 5.0])
    assert agreement.transimpedance_at(frequency, magnitude, [1e9, 10 ** 9.5, 1e11]) == \
        pytest.approx([500.0, 500 / 10 ** 0.5, 5.0], rel=1e-9)
    with pytest.raises(agreement.AgreementError, match="outside"):
        agreement.transimpedance_at(frequency, magnitude, [2e11])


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
    print("8 uA into 500 ohm of transimpedance over a 0.1 V IF tone, then into the chain at LO 23 GHz")
    expected = 20 * math.log10(4 / math.pi * 8e-6 * 500 / 0.1)
    assert hand.imbalance_leakage(500.0, 8e-6, 0.1) == pytest.approx(expected, abs=1e-9)
    result = hand.estimate(hand.load(SIZING), hand.corner("tt"), wiring=0.0)
    impedance = abs(result.chain.transimpedance(23e9)[0])
    assert impedance < abs(result.chain.transimpedance(3e9)[0]) / 10 ** (10 / 20)
    assert hand.imbalance_leakage(impedance, 8e-6, 0.1) == pytest.approx(expected + 20 * math.log10(impedance / 500),
                                                                         abs=1e-9)


@pytest.mark.parametrize("impedance, imbalance, tone", [(500.0, 0.0, 0.1), (500.0, 8e-6, 0.0), (500.0, -8e-6, 0.1),
                                                        (0.0, 8e-6, 0.1)])
def test_imbalance_leakage_refuses_empty_input(impedance, imbalance, tone):
    with pytest.raises(hand.HandError, match="positive"):
        hand.imbalance_leakage(impedance, imbalance, tone)


@pytest.mark.parametrize("group, name, ohms, corner", [("reference", "ohms", 1000.0, "tt"),
                                                     ("reference", "ohms", 3000.0, "fast_cold"),
                                                     ("follower_bias", "ohms", 400.0, "tt")])
def test_negative_vce_stops_with_a_hand_error(group, name, ohms, corner):
    table = design.read(SIZING)
    table["load"]["ohms"] = 2500.0 if group == "reference" else table["load"]["ohms"]
    table[group][name] = ohms
    print(f"RL {table['load']['ohms']:g} ohm, {group}.{name} {ohms:g} ohm at {corner}")
    with pytest.raises(hand.HandError, match="self-heated to .* K, which a negative VCE gives") as caught:
        hand.operating_point(design.build(table, "saturated"), hand.corner(corner))
    print(f"  {caught.value}")

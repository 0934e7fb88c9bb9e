# Netlist rendering tests

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from pewit import design, netlist, spectrum

ROOT = Path(__file__).parent.parent
SIZING = ROOT / "design" / "mixer.toml"
KIT_DEVICES = {"npn13G2", "rppd", "rsil", "cap_cmim", "sg13_hv_nmos"}


def instances(text):
    body = re.search(r"(?ms)^\.subckt mixer .*?^\.ends", text)[0]
    return [line.split() for line in body.split("\n") if line.startswith("x")]


def test_renders_kit_devices_only():
    print("rendering design/mixer.toml")
    text = netlist.render(SIZING)
    assert text.count(".subckt mixer rf_p rf_n lo_p lo_n if_p if_n vcc gnd") == 1
    for words in instances(text):
        model = next(word for word in words[1:] if "=" not in word and word in KIT_DEVICES | {words[-1]})
        assert model in KIT_DEVICES, words
        assert not any(word.lower().startswith("m=") for word in words), words


def test_units_are_repeated_instances():
    mixer = design.load(SIZING)
    names = [words[0] for words in instances(netlist.render(SIZING))]
    for device, group in (("q1", mixer.q_rf), ("q3", mixer.q_lo), ("q7", mixer.q_cascode), ("q8", mixer.q_cascode),
                          ("q9", mixer.q_follower), ("q10", mixer.q_follower)):
        print(f"counting {group.units} units of {device.upper()}")
        assert sum(name.startswith(f"x{device}_") for name in names) == group.units


def chain_ends(rows, name):
    """The two end nets of a resistor, drawn as one instance or as a series chain of segments."""
    segments = [words for words in rows if re.fullmatch(rf"x{name}(_\d+)?", words[0])]
    assert segments, f"no instance of {name}"
    assert all(left[2] == right[1] for left, right in zip(segments, segments[1:]))
    return segments[0][1], segments[-1][2]


def test_cascodes_filter_and_followers_sit_on_their_nets():
    print("reading the nets of the cascodes, the Sallen-Key filters and the followers")
    rows = instances(netlist.render(SIZING))
    terminals = {words[0].split("_")[0]: words[1:4] for words in rows if words[-2] == "npn13G2"}
    assert terminals["xq3"] == ["k_p", "lb_p", "c1"] and terminals["xq6"] == ["k_p", "lb_n", "c2"]
    assert terminals["xq4"] == ["k_n", "lb_n", "c1"] and terminals["xq5"] == ["k_n", "lb_p", "c2"]
    assert terminals["xq7"] == ["ld_p", "nc", "k_p"] and terminals["xq8"] == ["ld_n", "nc", "k_n"]
    assert terminals["xq9"] == ["nf", "fb_p", "if_p"] and terminals["xq10"] == ["nf", "fb_n", "if_n"]
    capacitors = {words[0]: words[1:3] for words in rows if words[3] == "cap_cmim"}
    resistors = {name: chain_ends(rows, name) for name in (
        "rct", "rcb", "rl1", "rl2", "rfa1", "rfb1", "rfe1", "rfa2", "rfb2", "rfe2", "rfc")}
    assert capacitors["xck1"] == ["k_p", "gnd"] and capacitors["xck2"] == ["k_n", "gnd"]
    assert capacitors["xcc"] == ["nc", "gnd"]
    assert resistors["rct"] == ("vcc", "nc") and resistors["rcb"] == ("nc", "gnd")
    assert resistors["rfc"] == ("vcc", "nf")
    for side in ("p", "n"):
        number = "1" if side == "p" else "2"
        assert resistors[f"rl{number}"] == ("vcc", f"ld_{side}")
        assert resistors[f"rfa{number}"] == (f"ld_{side}", f"fa_{side}")
        assert resistors[f"rfb{number}"] == (f"fa_{side}", f"fb_{side}")
        assert resistors[f"rfe{number}"] == (f"if_{side}", "gnd")
        assert capacitors[f"xcfa{number}"] == [f"fa_{side}", f"if_{side}"]
        assert capacitors[f"xcfb{number}"] == [f"fb_{side}", "gnd"]


def net(vector):
    """The net of a vector that the compression bench writes, such as v(xdut.k_p) or v(if_p)."""
    return re.fullmatch(r"v\((?:xdut\.)?(\w+)\)", vector)[1]


def test_devices_that_spectrum_reads_sit_on_their_nets():
    """spectrum.DEVICES must name the collector and emitter of every unit of every npn13G2 group."""
    rows = instances(netlist.render(SIZING))
    npn = [words for words in rows if words[-2] == "npn13G2"]
    assert {words[0].split("_")[0] for words in npn} == {f"x{name.lower()}" for name, _, _ in spectrum.DEVICES}
    for name, collector, emitter in spectrum.DEVICES:
        print(f"{name}: collector {net(collector)}, emitter {net(emitter)}")
        units = [words for words in npn if words[0].split("_")[0] == f"x{name.lower()}"]
        assert units and all((words[1], words[3]) == (net(collector), net(emitter)) for words in units), name


def test_long_resistor_is_a_series_chain():
    mixer = design.load(SIZING)
    rows = [words for words in instances(netlist.render(SIZING)) if re.fullmatch(r"xrbt(_\d+)?", words[0])]
    assert len(rows) == mixer.rb_top.segments
    assert rows[0][1] == "vcc" and rows[-1][2] == "nb"
    assert all(left[2] == right[1] for left, right in zip(rows, rows[1:]))


def test_capacitor_side_gives_its_value():
    for femtofarads in (50, 250, 1000):
        part = design.capacitor(femtofarads)
        assert design.capacitance(part.side) == pytest.approx(femtofarads * 1e-15, rel=0.01)


@pytest.mark.parametrize("model, ohms, width", [("rppd", 60, 4), ("rppd", 18500, 0.5), ("rsil", 700, 0.5)])
def test_resistor_length_against_ngspice(tmp_path, model, ohms, width):
    print(f"simulating a {ohms} ohm {model} chain at {width} um in ngspice")
    part = design.resistor(model, ohms, width)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or shutil.which("ngspice") is None:
        pytest.fail("ngspice and PDK_ROOT are needed")
    models = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/models"
    chain = [f"x{k} n{k} n{k + 1} 0 {model} w={part.w}u l={part.l}u" for k in range(part.segments)]
    deck = "\n".join([
        "* resistor chain",
        f".lib {models}/cornerRES.lib res_typ",
        "v1 n0 0 10m",
        *chain,
        f"vsense n{part.segments} 0 0",
        ".control", "op", "print 10m/i(vsense)", ".endc", ".end", ""])
    (tmp_path / "chain.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(f"osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi\n")
    done = subprocess.run(["ngspice", "-b", "chain.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = float(re.search(r"10m/i\(vsense\) = (\S+)", done.stdout)[1])
    assert found == pytest.approx(ohms, rel=0.005)

# Netlist rendering tests

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from pewit import design, netlist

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
    assert sum(name.startswith("xq1_") for name in names) == mixer.q_rf.units
    assert sum(name.startswith("xq3_") for name in names) == mixer.q_lo.units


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

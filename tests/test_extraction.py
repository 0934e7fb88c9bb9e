# Extraction comparison tests

import math
from pathlib import Path

import pytest

from pewit import extraction

CASES = Path(__file__).parent / "cases" / "extraction"


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def named(tmp_path, order):
    """The small RC case named after the schematic, with net a numbered before or after net b."""
    schematic = extraction.read_netlist(CASES / "schematic.spice")
    pairs = extraction.pair_nets(extraction.read_netlist(CASES / f"lvs_{order}.cir"), schematic)
    rc = extraction.read_netlist(CASES / f"rc_{order}.spice")
    text = extraction.netlist_text(extraction.renamed(rc, extraction.name_nodes(rc, pairs, schematic)), "case")
    return extraction.read_netlist(write(tmp_path, f"named_{order}.spice", text))


def full_netlist(capacitance_ff=None, drop=None):
    """A netlist that reaches every net of the tables through one resistor each, with a 1 fF capacitor to
    gnd on each net unless changed, and the emitter and ground paths that the tables read."""
    lines = [".subckt mixer rf_p rf_n lo_p lo_n if_p if_n vcc gnd"]
    for index, net in enumerate(extraction.NETS):
        if net == drop:
            continue
        lines.append(f"xr{index} {net} vcc gnd rppd w=0.5u l=10u")
        lines.append(f"cw{index} {net}__piece gnd {(capacitance_ff or {}).get(net, 1.0)}f")
        lines.append(f"rw{index} {net} {net}__piece 1")
    lines += ["xq1 c1 b1 e1 gnd npn13g2 nx=1", "xq2 c2 b2 e2 gnd npn13g2 nx=1",
              "xre1 e1__head x1 gnd rppd w=8u l=0.6u", "xre2 e2__head x2 gnd rppd w=8u l=0.6u",
              "rwe1 e1 e1__head 3", "rwe2 e2 e2__head 5",
              "xq3 k_p lb_p c1 gnd npn13g2 nx=1", "xq4 k_n lb_n c1 gnd npn13g2 nx=1",
              "xq5 k_n lb_p c2 gnd npn13g2 nx=1", "xq6 k_p lb_n c2 gnd npn13g2 nx=1",
              "xrs1 s1 gnd__rs1 gnd rppd w=4.3u l=2u", "xrs2 s2 gnd__rs2 gnd rppd w=4.3u l=2u",
              "rwg1 gnd__rs1 gnd 2", "rwg2 gnd__rs2 gnd 2",
              "xcrf1 rf_p b1__plate cap_cmim w=12u l=12u", "xcrf2 rf_n b2 cap_cmim w=12u l=12u", "rwb1 b1 b1__plate 7",
              "xclo1 lo_p lb_p cap_cmim w=12u l=12u", "xclo2 lo_n lb_n__plate cap_cmim w=12u l=12u",
              "rwl1 lb_n lb_n__plate 11", "xq7 ld_p nc k_p__tap gnd npn13g2 nx=1", "xq8 ld_n nc k_n gnd npn13g2 nx=1",
              "rwk1 k_p k_p__tap 13", ".ends mixer"]
    return "\n".join(lines) + "\n"


# Numbers and lines

def test_numbers_read_with_their_suffixes():
    print("extraction: SPICE numbers")
    assert extraction.number("2.5f") == pytest.approx(2.5e-15)
    assert extraction.number("8.06e-18") == pytest.approx(8.06e-18)
    assert extraction.number("1meg") == pytest.approx(1e6)
    assert extraction.number("21.9413") == pytest.approx(21.9413)
    with pytest.raises(extraction.ExtractionError):
        extraction.number("ohms")


def test_a_garbled_line_fails(tmp_path):
    print("extraction: garbled lines")
    for line in ("Cw3 a b three", "xq1 c b e gnd npn_other nx=1", "xq1 c b npn13g2 nx=1", "Rw1 a b 0"):
        path = write(tmp_path, "garbled.spice", f".subckt mixer a b gnd\nxr1 a b gnd rppd w=1u l=1u\n{line}\n.ends\n")
        with pytest.raises(extraction.ExtractionError):
            extraction.read_netlist(path)


def test_a_missing_file_or_cell_fails(tmp_path):
    print("extraction: missing inputs")
    with pytest.raises(extraction.ExtractionError):
        extraction.read_netlist(tmp_path / "absent.spice")
    with pytest.raises(extraction.ExtractionError):
        extraction.read_netlist(write(tmp_path, "other.spice", ".subckt other a gnd\nxr1 a gnd gnd rppd\n.ends\n"))
    with pytest.raises(extraction.ExtractionError):
        extraction.read_netlist(write(tmp_path, "lead.spice", "+ nx=1\n.subckt mixer a gnd\n.ends\n"))


def test_continuations_and_escapes_are_read():
    print("extraction: continuation lines and escaped names")
    rc = extraction.read_netlist(CASES / "rc_forward.spice")
    npn = [device for device in rc.devices if device.model == "npn13g2"][0]
    assert npn.nodes == ["$5.p0.metal1", "$6.p0.metal1", "gnd.p0.metal1", "gnd"]
    assert npn.parameters["nx"] == "1"


# Pairing and naming

@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_pairing_keeps_unequal_values_with_their_nets(tmp_path, order):
    print(f"extraction: pairing with net a numbered {'before' if order == 'forward' else 'after'} net b")
    netlist = named(tmp_path, order)
    assert extraction.net_capacitance(netlist, "a") * 1e15 == pytest.approx(1.5)
    assert extraction.net_capacitance(netlist, "b") * 1e15 == pytest.approx(3.5)
    assert extraction.coupling(netlist, "a", "b") * 1e15 == pytest.approx(0.5)
    collector = extraction.terminals(netlist, "npn13g2", ("a", "b"), 0)
    base = extraction.terminals(netlist, "npn13g2", ("a", "b"), 1)
    assert extraction.path_resistance(netlist, "a", collector, ["a"]) == pytest.approx(2.0)
    assert extraction.path_resistance(netlist, "b", base, ["b"]) == pytest.approx(4.0)
    assert extraction.path_resistance(netlist, "a", ["a"], ["a__p1_mim"]) == pytest.approx(2.5)
    assert extraction.path_resistance(netlist, "a", ["a", "a__p1_mim"], ["a__p1_mim"]) == 0.0


def test_the_main_node_is_the_first_schematic_terminal(tmp_path):
    print("extraction: main nodes")
    netlist = named(tmp_path, "forward")
    npn = [device for device in netlist.devices if device.model == "npn13g2" and device.nodes[0] != "gnd__p1_metal1"]
    assert npn[0].nodes[:2] == ["a__p0_metal1", "b__p0_metal1"]
    resistors = {tuple(device.nodes[:2]) for device in netlist.devices if device.model == "rppd"}
    assert resistors == {("a", "p"), ("b", "n")}


def test_a_layout_that_does_not_match_fails():
    print("extraction: a mismatched layout")
    schematic = extraction.read_netlist(CASES / "schematic.spice")
    layout = extraction.read_netlist(CASES / "lvs_forward.cir")
    layout.devices = [device for device in layout.devices if device.model != "cap_cmim"]
    with pytest.raises(extraction.ExtractionError):
        extraction.pair_nets(layout, schematic)


def test_dummies_are_added_once_before_the_end():
    print("extraction: klayout-pex's copy of the schematic")
    text = extraction.add_dummies((CASES / "schematic.spice").read_text())
    lines = text.splitlines()
    assert sum(line.startswith("xdummy_") for line in lines) == extraction.DUMMIES
    assert lines[-1] == ".ends mixer"
    with pytest.raises(extraction.ExtractionError):
        extraction.add_dummies("* no cell\n")


def test_devices_follow_the_reference_order():
    print("extraction: device order")
    device = extraction.Device
    netlist = extraction.Netlist(["a", "b"], [device("x2", "rppd", ["b", "a__1", "gnd"]),
                                              device("x1", "cap_cmim", ["a", "gnd"])], [], [])
    reference = extraction.Netlist(["a", "b"], [device("xc", "cap_cmim", ["gnd", "a"]),
                                                device("xr", "rppd", ["a", "b", "gnd"])], [], [])
    assert [item.name for item in extraction.ordered(netlist, reference).devices] == ["x1", "x2"]
    with pytest.raises(extraction.ExtractionError):
        extraction.ordered(netlist, extraction.Netlist(["a", "b"], reference.devices[:1], [], []))
    with pytest.raises(extraction.ExtractionError):
        extraction.ordered(netlist, extraction.Netlist(["a", "b"], reference.devices * 2, [], []))


# Figures against hand calculation

def test_path_resistance_matches_a_hand_calculation():
    print("extraction: series and parallel resistance by hand")
    netlist = extraction.Netlist([], [], [("e", "e__m", 10.0), ("e__m", "e__end", 20.0), ("e__m", "e__end", 20.0),
                                          ("e__two", "e__end", 30.0), ("e", "other", 1.0)], [])
    assert extraction.path_resistance(netlist, "e", ["e"], ["e__end"]) == pytest.approx(20.0)
    assert extraction.path_resistance(netlist, "e", ["e", "e__two"], ["e__end"]) == pytest.approx(12.0)
    with pytest.raises(extraction.ExtractionError):
        extraction.path_resistance(netlist, "e", ["e__lost"], ["e__end"])
    with pytest.raises(extraction.ExtractionError):
        extraction.path_resistance(netlist, "e", [], ["e__end"])


def test_capacitance_leaves_out_the_net_itself():
    print("extraction: total capacitance by hand")
    netlist = extraction.Netlist([], [extraction.Device("x1", "rppd", ["n", "m", "gnd"])],
                                 [], [("n", "gnd", 2e-15), ("n__a", "m__b", 0.5e-15), ("n", "n__a", 9e-15),
                                      ("m", "gnd", 4e-15)])
    assert extraction.net_capacitance(netlist, "n") == pytest.approx(2.5e-15)
    assert extraction.net_capacitance(netlist, "m") == pytest.approx(4.5e-15)
    with pytest.raises(extraction.ExtractionError):
        extraction.net_capacitance(netlist, "absent")


def test_tables_carry_the_paths_and_mark_differences(tmp_path):
    print("extraction: tables from two full netlists")
    magic = extraction.read_netlist(write(tmp_path, "magic.spice", full_netlist()))
    kpex = extraction.read_netlist(write(tmp_path, "kpex.spice", full_netlist({"c1": 1.201, "c2": 1.199})))
    capacitance, couplings, resistance = extraction.compare(magic, kpex)
    assert len(capacitance) == len(extraction.NETS) and len(couplings) == len(extraction.COUPLINGS)
    paths = dict((label, ohms) for label, ohms, _ in resistance)
    assert paths["Q1 emitters to RE1 on e1"] == pytest.approx(3.0)
    assert paths["Q2 emitters to RE2 on e2"] == pytest.approx(5.0)
    assert paths["Q3 emitters to Q1 collectors on c1"] == pytest.approx(0.0)
    assert paths["RS1 to the gnd pin"] == pytest.approx(2.0)
    assert paths["CRF1 to the Q1 bases on b1"] == pytest.approx(7.0)
    assert paths["CRF2 to the Q2 bases on b2"] == pytest.approx(0.0)
    assert paths["CLO1 to the quad bases on lb_p"] == pytest.approx(0.0)
    assert paths["CLO2 to the quad bases on lb_n"] == pytest.approx(11.0)
    assert paths["Quad collectors to the Q7 emitter on k_p"] == pytest.approx(13.0)
    assert paths["Quad collectors to the Q8 emitter on k_n"] == pytest.approx(0.0)
    units = dict(extraction.unit_paths(magic))
    assert units["Each Q1 unit to RE1 on e1"] == [pytest.approx(3.0)]
    assert units["Each Q4 unit to the Q1 collectors on c1"] == [0.0]
    text = extraction.tables_text(magic, kpex, "two cases")
    assert "   * - Each Q2 unit to RE2 on e2\n     - 5\n     - 5" in text
    assert "   * - c1\n     - 1\n     - 1.2\n     - +20%\n     - yes" in text
    assert "   * - c2\n     - 1\n     - 1.2\n     - -20%\n     - no" not in text
    assert "   * - c2\n     - 1\n     - 1.2\n     - +20%\n     - no" in text


def test_differences_just_past_the_bar_in_both_senses():
    print("extraction: the 20% bar")
    assert extraction.difference(10.0, 12.01) > extraction.DIFFERENCE
    assert extraction.difference(10.0, 11.99) < extraction.DIFFERENCE
    assert extraction.difference(10.0, 7.99) < -extraction.DIFFERENCE
    assert extraction.difference(12.01, 10.0) > -extraction.DIFFERENCE
    assert math.isinf(extraction.difference(0.0, 33.0))
    assert extraction.difference(0.0, 0.0) == 0.0


def test_a_net_missing_from_one_netlist_fails(tmp_path):
    print("extraction: a net missing from one netlist")
    whole = extraction.read_netlist(write(tmp_path, "whole.spice", full_netlist()))
    short = extraction.read_netlist(write(tmp_path, "short.spice", full_netlist(drop="fb_n")))
    for magic, kpex in ((whole, short), (short, whole)):
        with pytest.raises(extraction.ExtractionError):
            extraction.compare(magic, kpex)


def test_the_command_fails_on_a_garbled_netlist(tmp_path, capsys):
    print("extraction: the compare command on a garbled netlist")
    good = write(tmp_path, "good.spice", full_netlist())
    bad = write(tmp_path, "bad.spice", full_netlist().replace("cw3 ", "cw3 only ", 1))
    output = tmp_path / "tables.rst"
    assert extraction.main(["compare", "--magic", str(good), "--kpex", str(bad), "-o", str(output)]) == 1
    assert not output.exists()
    assert extraction.main(["compare", "--magic", str(good), "--kpex", str(good), "-o", str(output)]) == 0
    assert output.read_text().startswith(".. Generated by make extraction-compare")

# Extraction bench decks

import pytest

from studies import extraction_benches as benches

# Header lines of signoff's run decks conversion/slow_hot and leakage/tt_sample_32, from a CI run with the
# kit under /opt/pdk
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
SLOW_HOT = f"""\
* run at ss, 3.135 V, 85 C, res wcs, cap wcs, hbt wcs
.lib {MODELS}/cornerMOSlv.lib mos_ss
.lib {MODELS}/cornerMOShv.lib mos_ss
.lib {MODELS}/cornerRES.lib res_wcs
.lib {MODELS}/cornerCAP.lib cap_wcs
.lib {MODELS}/cornerHBT.lib hbt_wcs
.lib {MODELS}/cornerDIO.lib dio_ss
.include {MODELS}/sg13g2_bondpad.lib
.option seed=1 klu
.temp 85
.param vdd=3.135
.include cells.spice"""
SAMPLE_32 = f"""\
* run at tt, 3.3 V, 27 C
.lib {MODELS}/cornerMOSlv.lib mos_tt_mismatch
.lib {MODELS}/cornerMOShv.lib mos_tt_mismatch
.lib {MODELS}/cornerRES.lib res_typ_mismatch
.lib {MODELS}/cornerCAP.lib cap_typ_mismatch
.lib {MODELS}/cornerHBT.lib hbt_typ_mismatch
.lib {MODELS}/cornerDIO.lib dio_tt
.include {MODELS}/sg13g2_bondpad.lib
.option seed=32 klu
.temp 27
.param vdd=3.3
.include cells.spice"""

DECK = """\
* A bench
.lib cornerHBT.lib hbt_typ
.include ../build/netlist/mixer.spice

* Conditions
.param vdd=3.3 frf_ghz=20

.include stimulus.sp
.control
  tran 0.5p 1.5n
  wrdata out.txt v(if_p) v(xdut.c1) ; the IF
.endc
.end
"""
STIMULUS = """\
* Stimulus
vvcc vcc 0 {vdd}
xdut rf_p rf_n lo_p lo_n if_p if_n vcc 0
+ mixer
"""
PORTS = "rf_p rf_n lo_p lo_n if_p if_n vcc gnd".split()


@pytest.mark.parametrize("corner, seed, expected", [("slow_hot", None, SLOW_HOT), ("tt", 32, SAMPLE_32)])
def test_header_is_signoffs(corner, seed, expected):
    lines = benches.header(benches.corners()[corner], seed, root="/opt/pdk")
    print("\n".join(lines))
    assert lines == expected.split("\n")


def test_deck_is_read_as_signoff_reads_it(tmp_path):
    (tmp_path / "bench.sp").write_text(DECK)
    (tmp_path / "stimulus.sp").write_text(STIMULUS)
    text = benches.run_deck(tmp_path / "bench.sp", benches.corners()["slow_hot"], root="/opt/pdk", options="klu")
    body = text.split(".include cells.spice\n")[1]
    print(body)

    # A continuation line keeps its leading space, as signoff joins it
    assert body == ("\n".join([".param vdd=3.3 frf_ghz=20", "vvcc vcc 0 {vdd}",
                               "xdut rf_p rf_n lo_p lo_n if_p if_n vcc 0  mixer", ".control", "tran 0.5p 1.5n",
                               "wrdata out.txt v(if_p) v(xdut.c1)", ".endc", ".param vdd=3.135", ".end"]) + "\n")


def test_figures_are_read_in_order():
    found = benches.figures("gain_db = 9.35287\nrf_feedthrough_dbc = -90.3465\n\ngain_db = 9.15952\n", "conversion/tt")
    print(found)
    assert found == [("gain_db", "9.35287"), ("rf_feedthrough_dbc", "-90.3465"), ("gain_db", "9.15952")]


@pytest.mark.parametrize("text, message", [
    ("gain_db = 9.35287\ngain_db = nan\n", "printed 'gain_db = nan'"),
    ("gain_db = 9.3.5\n", "not name = number"),
    ("gain_db 9.35287\n", "not name = number"),
    ("", "printed no figures"),
    ("\n  \n", "printed no figures"),
])
def test_garbled_or_empty_post_output_fails(text, message):
    print(f"post output {text!r} must fail with {message}")
    with pytest.raises(benches.StudyError, match=message):
        benches.figures(text, "conversion/tt")


@pytest.mark.parametrize("text, known, what", [("tt,nominal", benches.corners(), "corner"),
                                                ("conversion,noise", benches.benches(), "bench"),
                                                ("", benches.benches(), "bench")])
def test_unknown_corner_or_bench_fails(text, known, what):
    print(f"{what} {text!r} must fail")
    with pytest.raises(benches.StudyError, match=f"unknown {what}"):
        benches.pick(text, list(known), what)


def test_leakage_runs_only_on_samples_at_tt():
    runs = benches.plan(["conversion", "leakage"], ["tt", "slow_hot"], benches.seed_list("1-2,32"))
    print([str(run) for run in runs])
    assert [str(run) for run in runs] == ["conversion/tt", "conversion/slow_hot", "leakage/tt_sample_1",
                                          "leakage/tt_sample_2", "leakage/tt_sample_32"]


@pytest.mark.parametrize("text", ["0", "5-3", "x", "1-", ""])
def test_garbled_seeds_fail(text):
    with pytest.raises(benches.StudyError, match="not a list of seeds"):
        benches.seed_list(text)


@pytest.mark.parametrize("text, message", [
    (".subckt other a b\n.ends\n", "0 subcircuits mixer"),
    (".subckt mixer rf_p rf_n lo_p lo_n if_p if_n vcc\n.ends\n", "has the ports"),
])
def test_netlist_without_the_mixer_fails(text, message):
    with pytest.raises(benches.StudyError, match=message):
        benches.subcircuit(text, "netlist.spice", PORTS)


def test_subcircuit_is_taken_whole():
    text = "* extracted\n.subckt mixer rf_p rf_n lo_p lo_n\n+ if_p if_n vcc gnd\nR1 vcc gnd 1k\n.ends mixer\n.end\n"
    found = benches.subcircuit(text, "netlist.spice", PORTS)
    print(found)
    assert found == ".subckt mixer rf_p rf_n lo_p lo_n\n+ if_p if_n vcc gnd\nR1 vcc gnd 1k\n.ends mixer"

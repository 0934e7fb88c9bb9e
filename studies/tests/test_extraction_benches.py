# Extraction bench decks

import pytest

from studies import extraction_benches as benches

PORTS = "rf_p rf_n lo_p lo_n if_p if_n vcc gnd".split()
NETLIST = ".subckt mixer " + " ".join(PORTS) + "\nR1 vcc gnd 1k\n.ends mixer\n"


@pytest.mark.parametrize("text, known, what", [("tt,nominal", benches.corner_names(), "corner"),
                                                ("conversion,noise", benches.KNOWN_BENCHES, "bench"),
                                                ("", benches.KNOWN_BENCHES, "bench")])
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


def test_a_rejected_run_is_named(monkeypatch, tmp_path):
    def rejected(*arguments):
        raise benches.evaluate.Rejected("ngspice failed on tt/conversion.sp, see conversion.out")

    monkeypatch.setattr(benches.evaluate, "ngspice", rejected)
    monkeypatch.setattr(benches.evaluate, "kit", lambda: tmp_path)
    with pytest.raises(benches.StudyError, match="conversion/tt: ngspice failed"):
        benches.simulate(benches.Run("conversion", "tt"), NETLIST, tmp_path / "run")


def test_figures_are_written_in_run_order(monkeypatch, tmp_path):
    figures = {"tt": [("gain_db", 9.35287), ("gain_db", 7.90672)], "slow_hot": [("gain_db", 8.53798)]}
    monkeypatch.setattr(benches, "simulate", lambda run, text, folder: figures[run.corner])
    netlist = tmp_path / "mixer.spice"
    netlist.write_text(NETLIST)
    assert benches.main([str(netlist), "case", "--bench", "conversion", "--out", str(tmp_path)]) == 0
    lines = (tmp_path / "case" / "values.csv").read_text().splitlines()
    print(lines)
    assert lines == ["bench,corner,figure,value", "conversion,tt,gain_db,9.35287", "conversion,tt,gain_db,7.90672",
                     "conversion,slow_hot,gain_db,8.53798"]


def test_a_failed_run_writes_no_values(monkeypatch, tmp_path):
    def failing(run, text, folder):
        raise benches.StudyError(f"{run}: the post step printed no figures")

    monkeypatch.setattr(benches, "simulate", failing)
    netlist = tmp_path / "mixer.spice"
    netlist.write_text(NETLIST)
    assert benches.main([str(netlist), "case", "--bench", "conversion", "--out", str(tmp_path)]) == 1
    assert not (tmp_path / "case" / "values.csv").exists()

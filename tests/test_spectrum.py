# Spectrum measurement tests

import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from pewit import spectrum

CASES = __import__("pathlib").Path(__file__).parent / "cases"
TIME = np.arange(4001) * spectrum.STEP
COMPRESSION_TIME = np.arange(6001) * spectrum.COMPRESSION_STEP


def write_wave(path, columns, time=TIME):
    names = ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def mixer_wave(rf_ghz, if_amplitude=0.2, rf_amplitude=0.01, feed_amplitude=0.0, current=2e-3, time=TIME):
    """Pins of an ideal mixer: a differential IF tone, the RF tone and some RF at the IF pins."""
    intermediate = if_amplitude * np.cos(2 * np.pi * 3e9 * time + 0.4)
    feed = feed_amplitude * np.cos(2 * np.pi * rf_ghz * 1e9 * time)
    radio = rf_amplitude * np.cos(2 * np.pi * rf_ghz * 1e9 * time - 1.1)
    return {
        "v(if_p)": 2.7 + (intermediate + feed) / 2,
        "v(if_n)": 2.7 - (intermediate + feed) / 2,
        "v(rf_p)": radio / 2,
        "v(rf_n)": -radio / 2,
        "i(vvcc)": np.full_like(time, -current),
    }


# Sine of known amplitude

def test_tone_gives_amplitude_and_phase():
    print("reading a 0.3 V cosine at 3 GHz with a phase of 0.7 rad")
    wave = spectrum.window({"time": TIME, "v": 0.3 * np.cos(2 * np.pi * 3e9 * TIME + 0.7)})
    found = spectrum.tone(wave["v"], 3e9)
    assert abs(found) == pytest.approx(0.3, rel=1e-9)
    # Take the phase at the window's start, 0.5 ns or one and a half periods in
    assert np.angle(found) == pytest.approx(np.angle(np.exp(1j * (0.7 + 2 * np.pi * 3e9 * spectrum.SETTLE))), abs=1e-9)


def test_conversion_point_gain_and_feedthrough(tmp_path):
    print("checking the gain of an ideal 0.2 V over 0.01 V mixer")
    wave = spectrum.read_wave(write_wave(tmp_path / "conversion_20.txt", mixer_wave(20, feed_amplitude=0.002)))
    gain, feedthrough = spectrum.conversion_point(wave, 20)
    assert gain == pytest.approx(20 * math.log10(20), abs=1e-6)
    assert feedthrough == pytest.approx(20 * math.log10(0.01), abs=1e-6)


def test_supply_current_sense(tmp_path):
    print("checking that a source current of -2 mA reads as 2 mA drawn")
    wave = spectrum.read_wave(write_wave(tmp_path / "supply_30.txt", mixer_wave(30, current=2e-3)))
    assert spectrum.supply_current(wave) == pytest.approx(2.0, rel=1e-9)


def test_measure_prints_every_conversion_point(tmp_path):
    print("measuring a folder with all seven conversion points")
    for rf in spectrum.PLANS["conversion"].rf_ghz:
        write_wave(tmp_path / f"conversion_{rf}.txt", mixer_wave(rf))
    figures = spectrum.measure("conversion", tmp_path)
    assert [name for name, _ in figures].count("gain_db") == 7
    assert all(value == pytest.approx(26.0206, abs=1e-3) for name, value in figures if name == "gain_db")


# Tone just past a bin

def test_tone_on_a_bin_within_rounding():
    samples = np.cos(2 * np.pi * 23e9 * TIME[:2000])
    assert abs(spectrum.tone(samples, 23e9 * (1 + 1e-12))) == pytest.approx(1.0, rel=1e-9)


def test_tone_just_past_a_bin_is_refused():
    print("asking for 3.001 GHz in a 1 ns window, which is not a bin")
    samples = np.cos(2 * np.pi * 3e9 * TIME[:2000])
    with pytest.raises(spectrum.SpectrumError, match="not on a bin"):
        spectrum.tone(samples, 3.001e9)


def test_window_one_step_short_is_refused():
    short = TIME[:2999]
    with pytest.raises(spectrum.SpectrumError, match="ends at"):
        spectrum.window({"time": short, "v": np.zeros_like(short)})


def test_uneven_steps_are_refused():
    uneven = TIME.copy()
    uneven[2000] += spectrum.STEP / 3
    with pytest.raises(spectrum.SpectrumError, match="evenly sampled"):
        spectrum.window({"time": uneven, "v": np.zeros_like(uneven)})


# Missing and garbled waveforms

def test_missing_file_fails(tmp_path):
    with pytest.raises(spectrum.SpectrumError, match="no such waveform file"):
        spectrum.read_wave(tmp_path / "conversion_20.txt")


def test_missing_point_fails_the_bench(tmp_path, capsys, monkeypatch):
    print("leaving out the 44 GHz point of the conversion bench")
    for rf in spectrum.PLANS["conversion"].rf_ghz[:-1]:
        write_wave(tmp_path / f"conversion_{rf}.txt", mixer_wave(rf))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert spectrum.main(["conversion"]) == 1
    assert "gain_db" not in capsys.readouterr().out


def test_garbled_number_fails(tmp_path):
    path = write_wave(tmp_path / "supply_30.txt", mixer_wave(30))
    lines = path.read_text().split("\n")
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(spectrum.SpectrumError, match="line 101"):
        spectrum.read_wave(path)


def test_cut_line_fails(tmp_path):
    path = write_wave(tmp_path / "supply_30.txt", mixer_wave(30))
    path.write_text(path.read_text()[:-40])
    with pytest.raises(spectrum.SpectrumError, match="columns"):
        spectrum.read_wave(path)


def test_headerless_file_fails(tmp_path):
    path = write_wave(tmp_path / "supply_30.txt", mixer_wave(30))
    path.write_text("\n".join(path.read_text().split("\n")[1:]))
    with pytest.raises(spectrum.SpectrumError, match="header"):
        spectrum.read_wave(path)


def test_missing_vector_fails(tmp_path):
    columns = mixer_wave(30)
    del columns["v(if_n)"]
    wave = spectrum.read_wave(write_wave(tmp_path / "conversion_30.txt", columns))
    with pytest.raises(spectrum.SpectrumError, match="v\\(if_n\\)"):
        spectrum.conversion_point(wave, 30)


def test_unknown_bench_fails(tmp_path):
    with pytest.raises(spectrum.SpectrumError, match="no bench"):
        spectrum.measure("nokit", tmp_path)


# Agreement with ngspice fourier

def fourier_table(text):
    """{harmonic frequency in Hz: (magnitude, phase in degrees)} from ngspice's fourier printout."""
    rows = re.findall(r"(?m)^\s*\d+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s*$", text)
    return {float(frequency): (float(magnitude), float(phase)) for frequency, magnitude, phase in rows}


def test_agrees_with_ngspice_fourier(tmp_path):
    print("running tests/cases/fourier_check.sp in ngspice")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(CASES / "fourier_check.sp", tmp_path)
    done = subprocess.run(["ngspice", "-b", "fourier_check.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:]
    table = fourier_table(done.stdout)
    wave = spectrum.window(spectrum.read_wave(tmp_path / "fourier_check.txt"))
    for frequency in (3e9, 6e9, 17e9, 20e9, 23e9):
        magnitude, phase = table[frequency]
        found = spectrum.tone(wave["v(out)"], frequency)
        print(f"{frequency / 1e9:g} GHz: fourier {magnitude:.6g} V at {phase:.2f} deg, spectrum {abs(found):.6g} V")
        assert abs(found) == pytest.approx(magnitude, rel=0.01)
        # ngspice gives the phase of a sine, and tone that of a cosine.
        turned = (math.degrees(np.angle(found)) + 90 - phase + 180) % 360 - 180
        assert abs(turned) < 1.0


# Leakage bench

def leakage_wave(rf_ghz, lo_amplitude=0.002, rf_amplitude=0.0005):
    """Pins of a mixer with an LO tone and an RF tone at its IF pins beside a 0.2 V IF tone."""
    columns = mixer_wave(rf_ghz, feed_amplitude=rf_amplitude)
    leak = lo_amplitude * np.cos(2 * np.pi * (rf_ghz + 3) * 1e9 * TIME + 0.3)
    columns["v(if_p)"] = columns["v(if_p)"] + leak / 2
    columns["v(if_n)"] = columns["v(if_n)"] - leak / 2
    return columns


def test_leakage_reads_the_lo_and_the_rf_tone_apart(tmp_path):
    print("reading -40 dBc of LO and -52 dBc of RF at the IF pins, then the two swapped")
    wave = spectrum.read_wave(write_wave(tmp_path / "leakage_20.txt", leakage_wave(20)))
    leakage, feedthrough = spectrum.leakage_point(wave, 20)
    assert leakage == pytest.approx(-40.0, abs=1e-6)
    assert feedthrough == pytest.approx(20 * math.log10(0.0025), abs=1e-6)
    swapped = spectrum.read_wave(write_wave(tmp_path / "leakage_32.txt",
                                            leakage_wave(32, lo_amplitude=0.0005, rf_amplitude=0.002)))
    leakage, feedthrough = spectrum.leakage_point(swapped, 32)
    assert leakage == pytest.approx(20 * math.log10(0.0025), abs=1e-6)
    assert feedthrough == pytest.approx(-40.0, abs=1e-6)


def test_measure_prints_every_leakage_point(tmp_path):
    for rf in spectrum.PLANS["leakage"].rf_ghz:
        write_wave(tmp_path / f"leakage_{rf}.txt", leakage_wave(rf))
    names = [name for name, _ in spectrum.measure("leakage", tmp_path)]
    assert names.count("lo_leakage_dbc") == 3 and names.count("rf_feedthrough_dbc") == 3


def test_missing_leakage_point_fails(tmp_path):
    for rf in spectrum.PLANS["leakage"].rf_ghz[:2]:
        write_wave(tmp_path / f"leakage_{rf}.txt", leakage_wave(rf))
    with pytest.raises(spectrum.SpectrumError, match="leakage_44.txt"):
        spectrum.measure("leakage", tmp_path)


# Compression bench

def compression_wave(gain_db, power, bumps=None):
    """Pins and inner nodes of one sweep step with the given gain. Every VCE sits at 1 V, the followers'
    with the IF swing on it, and bumps maps a node to the peak of a swing added to it."""
    rf_amplitude = 0.02 * 10 ** ((power + 30) / 20)
    columns = mixer_wave(30, if_amplitude=rf_amplitude * 10 ** (gain_db / 20), rf_amplitude=rf_amplitude,
                         time=COMPRESSION_TIME)
    del columns["i(vvcc)"]
    columns["v(if_p)"] = columns["v(if_p)"] - 0.5
    columns["v(if_n)"] = columns["v(if_n)"] - 0.5
    nodes = {"v(xdut.e1)": 0.2, "v(xdut.e2)": 0.2, "v(xdut.c1)": 1.2, "v(xdut.c2)": 1.2, "v(xdut.k_p)": 2.2,
             "v(xdut.k_n)": 2.2, "v(xdut.ld_p)": 3.2, "v(xdut.ld_n)": 3.2, "v(xdut.nf)": 3.2}
    columns.update({name: np.full_like(COMPRESSION_TIME, value) for name, value in nodes.items()})
    for name, peak in (bumps or {}).items():
        columns[name] = columns[name] + peak * np.cos(2 * np.pi * 3e9 * COMPRESSION_TIME) ** 2
    return columns


def write_sweep(folder, drops, bumps=None, bumped=None):
    """Files for every power from -30 to -5 dBm, with the listed gain drops in dB from -30 dBm on and the
    last of them held after. bumps goes on the power bumped, by default the last listed."""
    bumped = -30 + len(drops) - 1 if bumped is None else bumped
    for power in range(-30, -4):
        drop = drops[min(power + 30, len(drops) - 1)]
        write_wave(folder / f"compression_{power}.txt",
                   compression_wave(10 - drop, power, bumps if power == bumped else None), time=COMPRESSION_TIME)


@pytest.mark.parametrize("drop, step", [(0.2499, 4), (0.25, 2), (0.4999, 2), (0.5, 1), (0.9999, 1)])
def test_stride_just_either_side_of_its_bounds(drop, step):
    assert spectrum.stride(drop) == step


def test_compression_interpolates_between_the_straddling_powers(tmp_path):
    print("a gain 0.8 dB down at -10 dBm and 1.4 dB down at -9 dBm puts the 1 dB point at -9.667 dBm")
    write_sweep(tmp_path, [0] * 20 + [0.8, 1.4])
    powers, _, _, last = spectrum.compression_sweep(tmp_path)
    assert powers == [-30, -26, -22, -18, -14, -10, -9] and last == -9
    point, _ = spectrum.compression(tmp_path)
    assert point == pytest.approx(-10 + 0.2 / 0.6, abs=1e-6)


def test_compression_strides_shrink_with_the_drop(tmp_path):
    print("drops of 0.3 dB at -26 dBm and 0.6 dB at -24 dBm cut the stride to 2 dB, then to 1 dB")
    write_sweep(tmp_path, [0, 0, 0, 0, 0.3, 0.3, 0.6, 0.8, 1.2])
    powers, _, _, last = spectrum.compression_sweep(tmp_path)
    assert powers == [-30, -26, -24, -23, -22] and last == -22


def test_compression_stride_past_the_drop_goes_back(tmp_path):
    print("a 4 dB stride from -18 to -14 dBm that lands 1.5 dB down goes back to 1 dB steps from -17 dBm")
    write_sweep(tmp_path, [0] * 16 + [1.5])
    powers, _, _, last = spectrum.compression_sweep(tmp_path)
    assert powers == [-30, -26, -22, -18, -17, -16, -15, -14] and last == -14
    point, _ = spectrum.compression(tmp_path)
    assert point == pytest.approx(-15 + 1 / 1.5, abs=1e-6)


def test_compression_just_under_one_db_at_the_last_power_prints_none(tmp_path, capsys):
    print("a gain 0.99 dB down at -5 dBm gives no ip1db_dbm, and still gives vce_max_v")
    write_sweep(tmp_path, [0] * 25 + [0.99])
    figures = spectrum.measure("compression", tmp_path)
    assert [name for name, _ in figures] == ["vce_max_v"]
    assert "less than 1 dB" in capsys.readouterr().err


def test_compression_just_past_one_db_at_the_last_power(tmp_path):
    write_sweep(tmp_path, [0] * 25 + [1.01])
    point, _ = spectrum.compression(tmp_path)
    assert point == pytest.approx(-6 + 1 / 1.01, abs=1e-6)


def test_compression_takes_the_first_crossing(tmp_path):
    print("a gain that falls 1.2 dB at -20 dBm, recovers, then falls again gives the first crossing")
    write_sweep(tmp_path, [0] * 9 + [0.6, 1.2, 0.5, 1.5])
    point, _ = spectrum.compression(tmp_path)
    assert point == pytest.approx(-21 + 0.4 / 0.6, abs=1e-6)


def still_nodes(bumps):
    """Nodes that hold every VCE at exactly 1 V, with a swing of the given peak added to some of them."""
    nodes = {"v(xdut.e1)": 0.2, "v(xdut.e2)": 0.2, "v(xdut.c1)": 1.2, "v(xdut.c2)": 1.2, "v(xdut.k_p)": 2.2,
             "v(xdut.k_n)": 2.2, "v(xdut.ld_p)": 3.2, "v(xdut.ld_n)": 3.2, "v(if_p)": 2.2, "v(if_n)": 2.2,
             "v(xdut.nf)": 3.2}
    wave = {"time": COMPRESSION_TIME, **{name: np.full_like(COMPRESSION_TIME, value) for name, value in nodes.items()}}
    for name, peak in bumps.items():
        wave[name] = wave[name] + peak * np.cos(2 * np.pi * 3e9 * COMPRESSION_TIME) ** 2
    return wave


@pytest.mark.parametrize("bumps, expected, devices", [
    ({"v(xdut.e1)": -0.45, "v(xdut.c2)": -0.30}, 1.45, {"Q1"}),
    ({"v(xdut.e1)": -0.30, "v(xdut.c2)": -0.45}, 1.45, {"Q5", "Q6"}),
    ({"v(xdut.e2)": -0.52, "v(xdut.k_p)": 0.51}, 1.52, {"Q2"}),
    ({"v(xdut.e2)": -0.51, "v(xdut.k_p)": 0.52}, 1.52, {"Q3", "Q6"}),
    ({"v(xdut.ld_p)": 0.52, "v(xdut.ld_n)": 0.51}, 1.52, {"Q7"}),
    ({"v(xdut.ld_p)": 0.51, "v(xdut.ld_n)": 0.52}, 1.52, {"Q8"}),
    ({"v(if_p)": -0.52, "v(if_n)": -0.51}, 1.52, {"Q9"}),
    ({"v(if_p)": -0.51, "v(if_n)": -0.52}, 1.52, {"Q10"}),
    ({"v(xdut.ld_p)": 0.52, "v(if_n)": -0.51}, 1.52, {"Q7"}),
    ({"v(xdut.ld_p)": 0.51, "v(if_n)": -0.52}, 1.52, {"Q10"}),
    ({"v(xdut.k_n)": 0.52, "v(xdut.ld_p)": 0.51}, 1.52, {"Q4", "Q5"}),
    ({"v(xdut.k_n)": 0.51, "v(xdut.ld_p)": 0.52}, 1.52, {"Q7"}),
    ({"v(xdut.ld_n)": 0.52, "v(xdut.e1)": -0.51}, 1.52, {"Q8"}),
    ({"v(xdut.ld_n)": 0.51, "v(xdut.e1)": -0.52}, 1.52, {"Q1"}),
    ({"v(xdut.nf)": 0.52, "v(xdut.e2)": -0.51}, 1.52, {"Q9", "Q10"}),
    ({"v(xdut.nf)": 0.51, "v(xdut.e2)": -0.52}, 1.52, {"Q2"}),
])
def test_largest_vce_in_either_order(bumps, expected, devices):
    print(f"swings {bumps} must give {expected} V on one of {sorted(devices)}")
    vce, device = spectrum.largest_vce(still_nodes(bumps))
    assert vce == pytest.approx(expected, abs=1e-9)
    assert device in devices


def test_largest_vce_reads_the_largest_drive_only(tmp_path):
    print("a VCE of 1.9 V on the first step must not count, since only the largest drive's window does")
    write_sweep(tmp_path, [0] * 3 + [1.5])
    write_wave(tmp_path / "compression_-30.txt", compression_wave(10, -30, {"v(xdut.e1)": -0.9}),
               time=COMPRESSION_TIME)
    assert spectrum.compression(tmp_path)[1] < 1.1


def test_largest_vce_skips_the_stride_past_the_drop(tmp_path):
    print("a VCE of 1.9 V at -26 dBm, the stride that went past the drop, must not count, since the "
          "sweep's largest drive is the first 1 dB step, -27 dBm")
    write_sweep(tmp_path, [0] * 3 + [1.5], {"v(xdut.e1)": -0.9}, bumped=-26)
    assert spectrum.compression_sweep(tmp_path)[3] == -27
    assert spectrum.compression(tmp_path)[1] < 1.1


def test_compression_sweep_with_a_gap_fails(tmp_path):
    print("a sweep whose -14 dBm file is missing stops there")
    write_sweep(tmp_path, [0] * 20 + [0.8, 1.4])
    (tmp_path / "compression_-14.txt").unlink()
    with pytest.raises(spectrum.SpectrumError, match="compression_-14.txt"):
        spectrum.compression(tmp_path)


def test_compression_without_files_fails(tmp_path):
    with pytest.raises(spectrum.SpectrumError, match="compression_-30.txt"):
        spectrum.compression(tmp_path)


def test_compression_without_an_emitter_vector_fails(tmp_path):
    write_sweep(tmp_path, [0, 1.5])
    columns = compression_wave(8.5, -29)
    del columns["v(xdut.e2)"]
    write_wave(tmp_path / "compression_-29.txt", columns, time=COMPRESSION_TIME)
    with pytest.raises(spectrum.SpectrumError, match="e2"):
        spectrum.compression(tmp_path)


@pytest.mark.parametrize("vector", ["v(xdut.k_n)", "v(xdut.ld_p)", "v(xdut.nf)"])
def test_compression_without_a_new_node_fails(tmp_path, vector):
    print(f"a last step without {vector} can't give the largest VCE")
    write_sweep(tmp_path, [0, 1.5])
    columns = compression_wave(8.5, -29)
    del columns[vector]
    write_wave(tmp_path / "compression_-29.txt", columns, time=COMPRESSION_TIME)
    with pytest.raises(spectrum.SpectrumError, match=re.escape(vector)):
        spectrum.compression(tmp_path)


def test_garbled_compression_file_fails(tmp_path):
    write_sweep(tmp_path, [0, 0.5, 1.5])
    path = tmp_path / "compression_-29.txt"
    path.write_text(path.read_text().replace("e-", "q-", 1))
    with pytest.raises(spectrum.SpectrumError, match="not a number"):
        spectrum.compression(tmp_path)


# IF bandwidth bench

SWEEP_TIME = np.arange(5001) * spectrum.STEP


def ifbw_wave(group, response):
    """Pins of one multi-tone run: an RF tone one IF below the LO for each point, and each IF tone at the gain
    in dB that response gives it."""
    radio = np.zeros_like(SWEEP_TIME)
    intermediate = np.zeros_like(SWEEP_TIME)
    for number, if_ghz in enumerate(group):
        rf_ghz = spectrum.SWEEP_LO_GHZ - if_ghz
        radio += 0.004 * np.cos(2 * np.pi * rf_ghz * 1e9 * SWEEP_TIME + 0.3 * number)
        intermediate += 0.004 * 10 ** (response(if_ghz) / 20) * np.cos(2 * np.pi * if_ghz * 1e9 * SWEEP_TIME + 1.0)
    return {"v(if_p)": 2.6 + intermediate / 2, "v(if_n)": 2.6 - intermediate / 2,
            "v(rf_p)": radio / 2, "v(rf_n)": -radio / 2}


def write_ifbw(folder, response):
    """Group files whose gain in dB at each IF point is response(IF in GHz)."""
    for number, group in enumerate(spectrum.IF_GROUPS, start=1):
        write_wave(folder / f"ifbw_group{number}.txt", ifbw_wave(group, response), time=SWEEP_TIME)


def pole(corner_ghz):
    return lambda if_ghz: 10 - 10 * math.log10(1 + (if_ghz / corner_ghz) ** 2)


def test_if_bandwidth_of_a_single_pole(tmp_path):
    print("a pole at 9 GHz, measured from the 1 GHz point, must read near 9.1 GHz")
    write_ifbw(tmp_path, pole(9))
    corner, floor = spectrum.if_bandwidth(tmp_path)
    exact = 9 * math.sqrt(2 * (1 + (1 / 9) ** 2) - 1)
    assert not floor
    assert corner == pytest.approx(exact, rel=0.01)


def test_if_bandwidth_without_a_crossing_prints_the_floor(tmp_path, capsys):
    print("a gain only 2.99 dB down at 27 GHz gives the 27 GHz floor and says so")
    write_ifbw(tmp_path, lambda if_ghz: 10 - 2.99 * (if_ghz - 1) / 26)
    assert spectrum.measure("ifbw", tmp_path) == [("if_bw_ghz", 27.0)]
    assert "is a floor" in capsys.readouterr().err


def test_if_bandwidth_just_past_three_db_at_the_last_point(tmp_path):
    write_ifbw(tmp_path, lambda if_ghz: 10 - 3.01 * (if_ghz - 1) / 26)
    corner, floor = spectrum.if_bandwidth(tmp_path)
    drop_at_24 = 3.01 * 23 / 26
    assert not floor
    assert corner == pytest.approx(24 * (27 / 24) ** ((3 - drop_at_24) / (3.01 - drop_at_24)), rel=1e-6)


def test_if_bandwidth_takes_the_first_crossing(tmp_path):
    print("a 3.5 dB notch at 5 GHz comes before a pole at 12 GHz, so the corner lies below 5 GHz")
    write_ifbw(tmp_path, lambda if_ghz: pole(12)(if_ghz) - (3.5 if if_ghz == 5 else 0))
    early, _ = spectrum.if_bandwidth(tmp_path)
    write_ifbw(tmp_path, pole(12))
    late, _ = spectrum.if_bandwidth(tmp_path)
    assert 4 < early < 5 < 11 < late


def test_if_bandwidth_with_a_missing_group_fails(tmp_path):
    write_ifbw(tmp_path, pole(9))
    (tmp_path / "ifbw_group3.txt").unlink()
    with pytest.raises(spectrum.SpectrumError, match="ifbw_group3.txt"):
        spectrum.if_bandwidth(tmp_path)


def test_if_bandwidth_with_a_short_window_fails(tmp_path):
    print("a group file of 2 ns holds no 2 ns window after 0.5 ns of settling")
    write_ifbw(tmp_path, pole(9))
    short = {name: values[:4001] for name, values in ifbw_wave(spectrum.IF_GROUPS[0], pole(9)).items()}
    write_wave(tmp_path / "ifbw_group1.txt", short, time=SWEEP_TIME[:4001])
    with pytest.raises(spectrum.SpectrumError, match="ends at"):
        spectrum.if_bandwidth(tmp_path)


def test_group_gains_read_each_tone_apart():
    print("five IF tones at 10, 7, 4, 1 and -2 dB of gain read back one by one")
    group = spectrum.IF_GROUPS[0]
    levels = dict(zip(group, (10, 7, 4, 1, -2)))
    found = spectrum.group_gains({"time": SWEEP_TIME, **ifbw_wave(group, levels.get)}, group)
    assert found == pytest.approx(levels, abs=1e-9)


# Tone plan of the IF sweep

def test_groups_hold_every_point_once():
    points = [point for group in spectrum.IF_GROUPS for point in group]
    assert sorted(points) == list(spectrum.IF_POINTS) and len(set(points)) == len(points) == 26
    assert 23.5 not in spectrum.IF_POINTS


def test_no_group_has_a_colliding_product():
    for group in spectrum.IF_GROUPS:
        assert spectrum.collisions(group) == [], group


@pytest.mark.parametrize("group, product, lands", [
    ((3, 5, 7), "+2 x 42 -1 x 40 GHz", "the IF 3 GHz through the LO"),
    ((1, 2), "+1 x 46 -1 x 45 GHz", "the IF 1 GHz directly"),
    ((20, 27), "+1 x 27 +1 x 20 GHz", "the LO"),
    ((23.5,), "+2 x 23.5 GHz", "the LO"),
    ((4, 11, 20), "-1 x 43 +1 x 36 +1 x 27 GHz", "the IF 20 GHz directly"),
])
def test_planted_collisions_are_found(group, product, lands):
    print(f"IFs {group} must give {product} on {lands}")
    assert (product, lands) in spectrum.collisions(group)


def test_collisions_near_a_product_are_not_found():
    print("IFs 3, 5 and 7.5 have their third-order product at 44 GHz, 0.5 GHz from the RF tone of 3 GHz")
    assert spectrum.collisions((3, 5, 7.5)) == []
    assert spectrum.collisions((3, 5, 7.5), order=2) == []


# Decks against the measurement

def deck_list(name, variable):
    text = (CASES.parent.parent / "benches" / name).read_text()
    return re.search(rf"^foreach {variable} (.*)$", text, flags=re.M).group(1).split()


def test_decks_write_the_points_that_spectrum_reads():
    assert deck_list("conversion.sp", "rf") == [str(rf) for rf in spectrum.PLANS["conversion"].rf_ghz]
    assert deck_list("leakage.sp", "rf") == [str(rf) for rf in spectrum.PLANS["leakage"].rf_ghz]
    text = (CASES.parent.parent / "benches" / "ifbw.sp").read_text()
    groups = re.findall(r"^compose group(\d+) values (.*)$", text, flags=re.M)
    assert [(int(number), tuple(float(word) for word in words.split())) for number, words in groups] == \
        [(number, tuple(group)) for number, group in enumerate(spectrum.IF_GROUPS, start=1)]
    assert deck_list("ifbw.sp", "group") == [str(number) for number in range(1, len(spectrum.IF_GROUPS) + 1)]


def test_compression_deck_strides_as_spectrum_walks():
    text = (CASES.parent.parent / "benches" / "compression.sp").read_text()
    assert f"let power = {spectrum.FIRST_POWER}" in text and f"while power <= {spectrum.LAST_POWER}" in text
    assert "let stride = 4" in text and spectrum.stride(0) == 4
    for drop, step in ((0.25, 2), (0.5, 1)):
        assert re.search(rf"if drop >= {drop}\n(\s+if stride > {step}\n)?\s+let const.stride = {step}", text)


# The leakage deck writes the 0.5 ps grid that spectrum reads but lets ngspice step up to 1.5 ps, which the
# README's section Step, settling and cost measures
@pytest.mark.parametrize("name, step, length, largest", [
    ("conversion.sp", spectrum.STEP, spectrum.SETTLE + spectrum.WINDOW, spectrum.STEP),
    ("supply.sp", spectrum.STEP, spectrum.SETTLE + spectrum.WINDOW, spectrum.STEP),
    ("leakage.sp", spectrum.STEP, spectrum.LEAKAGE_SETTLE + spectrum.WINDOW, 1.5e-12),
    ("ifbw.sp", spectrum.STEP, spectrum.SETTLE + spectrum.IF_SWEEP_WINDOW, spectrum.STEP),
    ("compression.sp", spectrum.COMPRESSION_STEP, spectrum.SETTLE + spectrum.WINDOW, spectrum.COMPRESSION_STEP),
])
def test_decks_run_at_the_step_and_length_that_spectrum_reads(name, step, length, largest):
    text = (CASES.parent.parent / "benches" / name).read_text()
    lines = [line.strip() for line in re.findall(r"^\s*tran .*$", text, flags=re.M)]
    assert lines == [f"tran {step * 1e12:g}p {length * 1e9:g}n 0 {largest * 1e12:g}p"]


# Drops on a linear and a log axis

def test_first_drop_on_a_linear_axis():
    assert spectrum.first_drop([-12, -11, -10], [5, 4.5, 3.5], 1, logarithmic=False) == pytest.approx(-10.5)


def test_first_drop_never_reached_is_none():
    assert spectrum.first_drop([1, 2, 3], [5, 4.5, 4.01], 1) is None


def test_first_drop_needs_rising_positions():
    with pytest.raises(spectrum.SpectrumError, match="rising"):
        spectrum.first_drop([-10, -11, -12], [5, 4, 3], 1, logarithmic=False)

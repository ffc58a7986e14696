"""Spectrum measurement tests"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import spectrum  # noqa: E402

PERIOD = 50e-9
DELAY = 22e-9
SAMPLES = 32
SKIP = 4


def tone_record(hd2=None, hd3=None, spur=None, amplitude=0.4, bin_=3):
    k = np.arange(SAMPLES)
    phase = 2 * math.pi * bin_ * k / SAMPLES + 0.3
    values = amplitude * np.sin(phase)
    if hd2 is not None:
        values += amplitude * 10 ** (hd2 / 20) * np.sin(2 * phase + 0.7)
    if hd3 is not None:
        values += amplitude * 10 ** (hd3 / 20) * np.sin(3 * phase + 1.1)
    if spur is not None:
        spur_bin, level = spur
        values += amplitude * 10 ** (level / 20) * np.sin(2 * math.pi * spur_bin * k / SAMPLES)
    return values


def write_wave(path, held, other=None, vdd=1.2):
    """Clock high in the first half of each period; the signal holds `held[k]` in the
    second half of period k and `other[k]` in the first half of the next."""
    count = len(held)
    time, clock, signal = [], [], []
    step = 0.5e-9
    for cycle in range(count):
        start = cycle * PERIOD
        for t in np.arange(start, start + PERIOD, step):
            phase = t - start
            high = phase < PERIOD / 2
            time.append(t)
            clock.append(vdd if high else 0.0)
            if high:
                previous = cycle - 1
                signal.append(other[previous] if other is not None and previous >= 0 else 0.0)
            else:
                signal.append(held[cycle])
    lines = ["time v(clk) v(outp,outn)"]
    lines += [f"{t:.6e} {c:.6e} {s:.9e}" for t, c, s in zip(time, clock, signal)]
    path.write_text("\n".join(lines) + "\n")
    return path


def with_warmup(record):
    return np.concatenate([np.full(SKIP, 0.35), record])


def run(path, *extra):
    return spectrum.main(["--wave", str(path), "--delay", "22n", "--skip", str(SKIP),
                          "--samples", str(SAMPLES), *extra])


def test_known_harmonics():
    figures = spectrum.spectrum_figures(tone_record(hd2=-60.0, hd3=-70.0))
    assert figures["fundamental_bin"] == 3
    assert figures["fundamental_amplitude"] == pytest.approx(0.4, rel=1e-3)
    assert figures["sfdr_dbc"] == pytest.approx(60.0, abs=0.01)
    assert figures["hd2_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert figures["hd3_dbc"] == pytest.approx(-70.0, abs=0.01)


def test_worst_spur_in_either_order():
    second = spectrum.spectrum_figures(tone_record(hd2=-61.0, hd3=-67.0))
    third = spectrum.spectrum_figures(tone_record(hd2=-67.0, hd3=-61.0))
    assert second["worst_bin"] == 6 and second["sfdr_dbc"] == pytest.approx(61.0, abs=0.01)
    assert third["worst_bin"] == 9 and third["sfdr_dbc"] == pytest.approx(61.0, abs=0.01)
    assert third["hd2_dbc"] == pytest.approx(-67.0, abs=0.01)


def test_spur_away_from_harmonics():
    figures = spectrum.spectrum_figures(tone_record(hd2=-75.0, hd3=-72.0, spur=(11, -63.0)))
    assert figures["worst_bin"] == 11
    assert figures["sfdr_dbc"] == pytest.approx(63.0, abs=0.01)


def test_harmonic_doubled_moves_six_db():
    base = spectrum.spectrum_figures(tone_record(hd3=-66.0))
    doubled = spectrum.spectrum_figures(tone_record(hd3=-66.0 + 20 * math.log10(2)))
    assert base["sfdr_dbc"] - doubled["sfdr_dbc"] == pytest.approx(6.02, abs=0.01)


def test_aliased_harmonic_bins():
    assert spectrum.folded_bin(2, 3, 32) == 6
    assert spectrum.folded_bin(3, 3, 32) == 9
    assert spectrum.folded_bin(3, 13, 32) == 7


def test_reads_after_falling_edge(tmp_path, capsys):
    held = with_warmup(tone_record(hd3=-64.0))
    junk = with_warmup(tone_record(amplitude=0.3, bin_=5))
    path = write_wave(tmp_path / "wave.txt", held, other=junk)
    assert run(path) == 0
    out = capsys.readouterr().out
    assert "tone in bin 3" in out
    assert "sfdr_dbc = 64.0" in out
    assert "hd3_dbc = -64.0" in out


def test_warmup_is_skipped(tmp_path, capsys):
    record = tone_record(hd2=-66.0)
    warm = np.concatenate([[0.39, -0.39, 0.39, -0.39], record])
    assert run(write_wave(tmp_path / "wave.txt", warm)) == 0
    assert "sfdr_dbc = 66.0" in capsys.readouterr().out


def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "absent.txt") == 1


@pytest.mark.parametrize("row, line", [(40, "1.0e-8 0.0 nan?"), (200, "1.0e-7 0.0 nan")])
def test_garbled_or_not_finite_line_fails(tmp_path, row, line):
    path = write_wave(tmp_path / "wave.txt", with_warmup(tone_record()))
    lines = path.read_text().splitlines()
    lines[row] = line
    path.write_text("\n".join(lines) + "\n")
    assert run(path) == 1


def test_short_record_fails(tmp_path):
    path = write_wave(tmp_path / "wave.txt", with_warmup(tone_record())[:30])
    assert run(path) == 1


def test_command_line_prints_figures(tmp_path):
    path = write_wave(tmp_path / "wave.txt", with_warmup(tone_record(hd2=-70.0, hd3=-68.0)))
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "spectrum.py"), "--wave", str(path)],
                            capture_output=True, text=True, check=True)
    assert "sfdr_dbc = 68.000" in result.stdout


def test_sampled_record_beside_held(tmp_path, capsys):
    held = write_wave(tmp_path / "wave.txt", with_warmup(tone_record(hd3=-64.0)))
    sampled = write_wave(tmp_path / "sampled.txt", with_warmup(tone_record(hd3=-78.0, hd2=-90.0)))
    assert run(held, "--sampled-wave", str(sampled), "--sampled-delay", "1n") == 0
    out = capsys.readouterr().out
    assert "hd3_dbc = -64.0" in out
    assert "sampled_hd3_dbc = -78.0" in out
    assert "sampled_hd2_dbc = -90.0" in out
    assert "sampled_sfdr_dbc = 78.0" in out


def test_sampled_record_read_at_its_own_delay(tmp_path, capsys):
    # a clean tone just after each falling edge, junk in the next track phase
    clean = np.append(with_warmup(tone_record(hd3=-80.0)), 0.0)
    junk = np.append(with_warmup(tone_record(amplitude=0.3, bin_=5)), 0.0)
    held = write_wave(tmp_path / "wave.txt", with_warmup(tone_record(hd3=-64.0)))
    sampled = write_wave(tmp_path / "sampled.txt", clean, other=junk)
    assert run(held, "--sampled-wave", str(sampled), "--sampled-delay", "1n") == 0
    assert "sampled_hd3_dbc = -80.0" in capsys.readouterr().out
    assert run(held, "--sampled-wave", str(sampled), "--sampled-delay", "26n") == 0
    assert "tone in bin 5" in capsys.readouterr().out


@pytest.mark.parametrize("damage", ["missing", "garbled", "short"])
def test_bad_sampled_record_fails(tmp_path, capsys, damage):
    held = write_wave(tmp_path / "wave.txt", with_warmup(tone_record()))
    sampled = write_wave(tmp_path / "sampled.txt", with_warmup(tone_record()))
    if damage == "missing":
        sampled.unlink()
    elif damage == "garbled":
        lines = sampled.read_text().splitlines()
        lines[120] = "1.0e-8 0.0 x"
        sampled.write_text("\n".join(lines) + "\n")
    else:
        sampled = write_wave(sampled, with_warmup(tone_record())[:20])
    assert run(held, "--sampled-wave", str(sampled)) == 1
    assert "sfdr_dbc" not in capsys.readouterr().out


def test_sampled_record_paired_with_clock_edges(tmp_path, capsys):
    # the sampling phase misses its first falling edge, as it does when the phases start in hold
    held = write_wave(tmp_path / "wave.txt", with_warmup(tone_record(hd3=-64.0)))
    sampled = write_wave(tmp_path / "sampled.txt", with_warmup(tone_record(hd3=-80.0)))
    lines = sampled.read_text().splitlines()
    for row in range(1, len(lines)):
        fields = lines[row].split()
        if float(fields[0]) < PERIOD:
            lines[row] = f"{fields[0]} 0.0 {fields[2]}"
    sampled.write_text("\n".join(lines) + "\n")
    assert run(held, "--sampled-wave", str(sampled), "--sampled-delay", "1n") == 0
    assert "sampled_hd3_dbc = -80.0" in capsys.readouterr().out


def test_sampled_record_without_phase_edges_fails(tmp_path, capsys):
    held = write_wave(tmp_path / "wave.txt", with_warmup(tone_record()))
    sampled = write_wave(tmp_path / "sampled.txt", with_warmup(tone_record()))
    lines = sampled.read_text().splitlines()
    lines[1:] = [f"{line.split()[0]} 1.2 {line.split()[2]}" for line in lines[1:]]
    lines[1] = lines[1].replace(" 1.2 ", " 0.0 ")
    sampled.write_text("\n".join(lines) + "\n")
    assert run(held, "--sampled-wave", str(sampled)) == 1
    assert "sfdr_dbc" not in capsys.readouterr().out


@pytest.mark.parametrize("order", ["a worse", "b worse"])
def test_two_channels_and_the_worse(tmp_path, capsys, order):
    weak, strong = tone_record(hd3=-64.0, hd2=-80.0), tone_record(hd3=-70.0, hd2=-75.0)
    first, second = (weak, strong) if order == "a worse" else (strong, weak)
    wave_a = write_wave(tmp_path / "a.txt", with_warmup(first))
    wave_b = write_wave(tmp_path / "b.txt", with_warmup(second))
    assert spectrum.main(["--wave", str(wave_a), str(wave_b), "--names", "a", "b"]) == 0
    out = capsys.readouterr().out
    assert ("a_sfdr_dbc = 64.0" in out) == (order == "a worse")
    assert ("b_sfdr_dbc = 64.0" in out) == (order == "b worse")
    assert "\nsfdr_dbc = 64.0" in out
    assert "\nhd2_dbc = -75.0" in out
    assert "\nhd3_dbc = -64.0" in out


@pytest.mark.parametrize("names", [[], ["a"], ["a", "a"]])
def test_two_channels_need_their_own_names(tmp_path, capsys, names):
    wave = write_wave(tmp_path / "a.txt", with_warmup(tone_record()))
    argv = ["--wave", str(wave), str(wave)] + (["--names", *names] if names else [])
    assert spectrum.main(argv) == 1
    assert "sfdr_dbc" not in capsys.readouterr().out


def rest_record(level_db, junk=True):
    """A channel at rest: an offset, a tone at level_db against 0.4 V in bin 3, and a larger spur in bin 5."""
    k = np.arange(SAMPLES)
    values = 0.002 + 0.4 * 10 ** (level_db / 20) * np.sin(2 * math.pi * 3 * k / SAMPLES + 1.3)
    if junk:
        values += 1e-3 * np.sin(2 * math.pi * 5 * k / SAMPLES)
    return values


def test_crosstalk_known_level_and_doubled(tmp_path, capsys):
    source = write_wave(tmp_path / "a.txt", with_warmup(tone_record()))
    victim = write_wave(tmp_path / "b.txt", with_warmup(rest_record(-95.0)))
    assert run(source, "--crosstalk-wave", str(victim)) == 0
    assert "crosstalk_dbc = -95.000" in capsys.readouterr().out
    doubled = write_wave(tmp_path / "b2.txt", with_warmup(rest_record(-95.0 + 20 * math.log10(2))))
    assert run(source, "--crosstalk-wave", str(doubled)) == 0
    assert "crosstalk_dbc = -88.979" in capsys.readouterr().out


def test_crosstalk_follows_the_source_bin(tmp_path, capsys):
    # the source tone in bin 5 reads the victim's 1 mV spur there, not its bin-3 tone
    source = write_wave(tmp_path / "a.txt", with_warmup(tone_record(bin_=5)))
    victim = write_wave(tmp_path / "b.txt", with_warmup(rest_record(-95.0)))
    assert run(source, "--crosstalk-wave", str(victim)) == 0
    assert f"crosstalk_dbc = {20 * math.log10(1e-3 / 0.4):.3f}" in capsys.readouterr().out


@pytest.mark.parametrize("damage", ["missing", "garbled", "short"])
def test_bad_crosstalk_record_fails(tmp_path, capsys, damage):
    source = write_wave(tmp_path / "a.txt", with_warmup(tone_record()))
    victim = write_wave(tmp_path / "b.txt", with_warmup(rest_record(-95.0)))
    if damage == "missing":
        victim.unlink()
    elif damage == "garbled":
        lines = victim.read_text().splitlines()
        lines[150] = "1.0e-8 0.0 1e-3x"
        victim.write_text("\n".join(lines) + "\n")
    else:
        victim = write_wave(victim, with_warmup(rest_record(-95.0))[:20])
    assert run(source, "--crosstalk-wave", str(victim)) == 1
    out = capsys.readouterr().out
    assert "crosstalk_dbc" not in out and "sfdr_dbc" not in out

"""Track-and-hold model tests in Icarus"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402
import spectrum  # noqa: E402

TONE = 141.875e6
FIT_TONES = (61.875e6, 101.875e6, 141.875e6)
BASE = {
    "vocm": 0.6, "input_cm": 0.6, "source_ohm": 50.0, "sample_farad": 0.6e-12,
    "switch_p0": 50.0, "switch_p1": 0.0, "switch_p2": 0.0, "switch_p3": 0.0, "switch_p4": 0.0,
    "switch_n0": 50.0, "switch_n1": 0.0, "switch_n2": 0.0, "switch_n3": 0.0, "switch_n4": 0.0,
    "aperture_s": 70e-12,
    **{f"sampling_tone_{index}": tone for index, tone in enumerate(FIT_TONES, 1)},
    **{f"sampling_{side}_{name}_{index}": 0.0 for side in "pn" for name in ("a2", "a3", "d1", "d2") for index in (1, 2, 3)},
    "hold_delay_s": 0.8e-9, "loop_gain": 1e9,
    "hold_k2": 0.0, "hold_k3": 0.0, "hold_k4": 0.0, "hold_k5": 0.0, "offset_v": 0.0, "feedthrough": 0.0,
    "hold_tau_s": 1.2e-9, "slew_v_per_s": 1e8, "noise_sampled_v": 0.0, "noise_hold_v": 0.0, "seed": 1,
}


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    print("compiling the model and its testbench with iverilog")
    return model_bench.build_model(folder)


def sampling(value, sides="pn", name="a3", tones=(1, 2, 3)):
    """One sampling term on the given sides, the same at the given fitted tones."""
    return {f"sampling_{side}_{name}_{index}": value for side in sides for index in tones}


def run(binary, tmp_path, changes=(), samples=32, tone=TONE, options=()):
    table = dict(BASE, **dict(changes))
    params = tmp_path / "params.txt"
    model_bench.write_parameters(params, table)
    return model_bench.run_model(binary, params, samples, tone, tmp_path / "wave.txt", table, options)


def test_clean_model_has_no_spur(binary, tmp_path):
    figures = run(binary, tmp_path)
    assert figures["fundamental_bin"] == 3
    # one pole of 100 ohm on 0.6 pF
    assert figures["fundamental_amplitude"] == pytest.approx(0.4 / math.hypot(1, 2 * math.pi * TONE * 60e-12), rel=1e-4)
    assert figures["sfdr_dbc"] > 140


@pytest.mark.parametrize("k3", [-0.01, 0.01, -0.02])
def test_hold_cubic_sets_hd3(binary, tmp_path, k3):
    # a cubic term k3 h^3 on a 0.4 V tone gives HD3 = |k3| 0.4^2 / 4
    figures = run(binary, tmp_path, {"hold_k3": k3})
    assert figures["hd3_dbc"] == pytest.approx(20 * math.log10(abs(k3) * 0.16 / 4), abs=0.05)


def test_switch_curvature_sets_hd3(binary, tmp_path):
    # r2 on each side changes tau by C r2 u^2 with u = v/2, which gives HD3 = omega C r2 A^2 / 16
    r2 = 200.0
    figures = run(binary, tmp_path, {"switch_p2": r2, "switch_n2": r2})
    expected = 2 * math.pi * TONE * 0.6e-12 * r2 * 0.4 ** 2 / 16
    assert figures["hd3_dbc"] == pytest.approx(20 * math.log10(expected), abs=0.5)


def test_unequal_switch_slopes_give_hd2_in_either_order(binary, tmp_path):
    # equal slopes cancel between the sides, unequal ones leave HD2 of either sign
    equal = run(binary, tmp_path, {"switch_p1": 20.0, "switch_n1": 20.0})
    first = run(binary, tmp_path, {"switch_p1": 25.0, "switch_n1": 15.0})
    second = run(binary, tmp_path, {"switch_p1": 15.0, "switch_n1": 25.0})
    assert equal["hd2_dbc"] < -130
    assert first["hd2_dbc"] == pytest.approx(second["hd2_dbc"], abs=0.1)
    assert first["hd2_dbc"] > -100


@pytest.mark.parametrize("a3", [0.01, -0.02])
def test_sampling_cubic_sets_hd3(binary, tmp_path, a3):
    # a3 u^3 on each side, u = v/2, is a3 v^3 / 4 across, which gives HD3 = |a3| A^2 / 16
    figures = run(binary, tmp_path, sampling(a3))
    assert figures["hd3_dbc"] == pytest.approx(20 * math.log10(abs(a3) * 0.16 / 16), abs=0.2)


def test_sampling_instant_curvature_sets_hd3(binary, tmp_path):
    # d2 u^2 u' on each side is d2 v^2 v' / 4 across, which gives HD3 = omega d2 A^2 / 16
    d2 = 2e-11
    figures = run(binary, tmp_path, sampling(d2, name="d2"))
    expected = 2 * math.pi * TONE * d2 * 0.16 / 16
    assert figures["hd3_dbc"] == pytest.approx(20 * math.log10(expected), abs=0.3)


def test_sampling_square_on_one_side_gives_hd2_in_either_order(binary, tmp_path):
    # a2 u^2 on one side only, u = v/2, gives HD2 = |a2| A / 8; equal terms cancel across
    equal = run(binary, tmp_path, sampling(4e-3, name="a2"))
    first = run(binary, tmp_path, sampling(4e-3, sides="p", name="a2"))
    second = run(binary, tmp_path, sampling(4e-3, sides="n", name="a2"))
    assert equal["hd2_dbc"] < -130
    assert first["hd2_dbc"] == pytest.approx(20 * math.log10(4e-3 * 0.4 / 8), abs=0.2)
    assert second["hd2_dbc"] == pytest.approx(first["hd2_dbc"], abs=0.1)


@pytest.mark.parametrize("tone, weight", [(101.875e6, 1.0), (81.875e6, 0.5), (131.875e6, 0.25), (61.875e6, 0.0), (50.625e6, 0.0)])
def test_sampling_terms_are_interpolated_in_the_input_frequency(binary, tmp_path, tone, weight):
    # a3 at the middle tone alone: full at that tone, linear towards the tones either side,
    # nothing at the lowest tone and below it; HD3 = weight |a3| A^2 / 16
    a3 = 0.02
    figures = run(binary, tmp_path, sampling(a3, tones=(2,)), tone=tone)
    if weight:
        assert figures["hd3_dbc"] == pytest.approx(20 * math.log10(weight * a3 * 0.16 / 16), abs=0.2)
    else:
        assert figures["hd3_dbc"] < -130


def test_sampling_terms_take_the_highest_tone_above_it(binary, tmp_path):
    figures = run(binary, tmp_path, sampling(0.02, tones=(3,)), tone=149.375e6)
    assert figures["hd3_dbc"] == pytest.approx(20 * math.log10(0.02 * 0.16 / 16), abs=0.2)


def test_sampling_tones_must_rise(binary, tmp_path):
    params = tmp_path / "params.txt"
    table = dict(BASE, sampling_tone_2=150e6)
    model_bench.write_parameters(params, table)
    with pytest.raises(model_bench.BenchError):
        model_bench.run_model(binary, params, 32, TONE, tmp_path / "wave.txt", table)


def test_one_fitted_tone_serves_every_frequency(binary, tmp_path):
    # one tone at 61.875 MHz: its a3 in full at 141.875 MHz, and the unused slots ignored
    table = dict(sampling(0.02, tones=(1,)), sampling_tones=1, sampling_tone_2=0.0, sampling_tone_3=0.0,
                 **sampling(0.08, tones=(2, 3)))
    figures = run(binary, tmp_path, table, tone=TONE)
    assert figures["hd3_dbc"] == pytest.approx(20 * math.log10(0.02 * 0.16 / 16), abs=0.2)


@pytest.mark.parametrize("count", [0, 4])
def test_fitted_tone_count_out_of_range_fails(binary, tmp_path, count):
    params = tmp_path / "params.txt"
    table = dict(BASE, sampling_tones=count)
    model_bench.write_parameters(params, table)
    with pytest.raises(model_bench.BenchError):
        model_bench.run_model(binary, params, 32, TONE, tmp_path / "wave.txt", table)


def test_sample_taken_at_the_falling_edge(binary, tmp_path):
    # a 1 ps input step, so that the held input lags by 0.5 ps and a 50 ps error shows as 18 mV
    run(binary, tmp_path, {"aperture_s": 70e-12}, options=["+fine_step=1e-12"])
    time, clock, signal = spectrum.read_waveform(str(tmp_path / "wave.txt"))
    edges = spectrum.falling_edges(time, clock)[4:36]
    held = spectrum.held_samples(time, clock, signal, 22e-9, 4, 32)
    tau = 100.0 * 0.6e-12
    omega = 2 * math.pi * TONE
    expected = 0.4 * np.sin(omega * (edges + 70e-12) - math.atan(omega * tau)) / math.hypot(1, omega * tau)
    assert np.max(np.abs(held - expected)) < 2e-3
    rising = 0.4 * np.sin(omega * (edges - 25e-9 + 70e-12) - math.atan(omega * tau)) / math.hypot(1, omega * tau)
    assert np.max(np.abs(held - rising)) > 0.1


def test_finite_loop_gain_lowers_the_gain(binary, tmp_path):
    figures = run(binary, tmp_path, {"loop_gain": 99.0})
    reference = run(binary, tmp_path)
    assert figures["fundamental_amplitude"] / reference["fundamental_amplitude"] == pytest.approx(0.99, rel=1e-4)


def test_noise_lowers_the_sfdr(binary, tmp_path):
    figures = run(binary, tmp_path, {"noise_sampled_v": 140e-6, "noise_hold_v": 100e-6})
    assert 55 < figures["sfdr_dbc"] < 85


def test_unknown_parameter_fails(binary, tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("vocm 0.6\nbogus 1\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.run_model(binary, params, 32, TONE, tmp_path / "wave.txt", {"vocm": 0.6, "input_cm": 0.6})


def test_garbled_parameter_line_fails(binary, tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("vocm 0.6\ninput_cm\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.run_model(binary, params, 32, TONE, tmp_path / "wave.txt", {"vocm": 0.6, "input_cm": 0.6})


def test_parameter_count_must_match(binary, tmp_path):
    params = tmp_path / "params.txt"
    model_bench.write_parameters(params, BASE)
    with pytest.raises(model_bench.BenchError):
        model_bench.run_model(binary, params, 32, TONE, tmp_path / "wave.txt", dict(BASE, extra=1.0))


def test_outputs_at_vocm_and_at_zero_when_disabled(binary, tmp_path):
    bench = tmp_path / "enable_tb.sv"
    bench.write_text("""
`timescale 1ps / 1fs
module enable_tb;
  real inp = 0.6, inn = 0.6, outp, outn;
  logic clk = 1'b0, en = 1'b1;
  snotrack_th dut (.inp(inp), .inn(inn), .outp(outp), .outn(outn), .clk(clk), .en(en));
  initial begin
    #1000 $display("enabled %.4f %.4f", outp, outn);
    clk = 1'b1;
    #25000 clk = 1'b0;
    #10000 $display("held %.4f %.4f", outp, outn);
    en = 1'b0;
    #1000 $display("disabled %.4f %.4f", outp, outn);
    $finish;
  end
endmodule
""")
    binary = tmp_path / "enable.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "snotrack_th.sv"), str(bench)], check=True)
    lines = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True).stdout.splitlines()
    readings = {line.split()[0]: [float(value) for value in line.split()[1:]] for line in lines if line.split()[:1] and line.split()[0] in ("enabled", "held", "disabled")}
    assert readings["enabled"] == [pytest.approx(0.6), pytest.approx(0.6)]
    assert readings["held"] == [pytest.approx(0.6, abs=1e-3), pytest.approx(0.6, abs=1e-3)]
    assert readings["disabled"] == [0.0, 0.0]


def test_tones_are_coherent_in_odd_bins():
    tones = model_bench.tone_bins(4096)
    assert len(tones) == 11
    assert tones[0] >= 49.9e6 and tones[-1] <= 150.1e6
    for tone in tones:
        cycles = tone / 20e6 * 4096
        assert cycles == pytest.approx(round(cycles), abs=1e-6)
        assert round(cycles) % 2 == 1


def test_transistor_deck_is_composed_like_signoff(tmp_path, monkeypatch):
    for name, value in (("SIGNOFF_CORNER", "typ"), ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_TEMP", "27"), ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    for name in ("header", "netlist"):
        (tmp_path / f"{name}.spice").write_text("* placeholder\n")
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(tmp_path / f"{name}.spice"))
    lines = model_bench.transistor_deck(model_bench.Corner())
    includes = [line for line in lines if line.lower().startswith(".include")]
    assert includes[0].endswith('header.spice"') and includes[1].endswith('netlist.spice"')
    assert any(line.endswith('circuits/snotrack.spice"') for line in includes)
    assert any(line.endswith('benches/fixture.inc"') for line in includes)
    assert "tran $&limit 1800n 0 $&limit" in lines
    assert lines[-2:] == [".param vdd=1.2", ".param tone=141875000"]
    assert not any(line.strip().lower() == ".end" for line in lines)


def test_missing_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(model_bench.BenchError):
        model_bench.Corner()


def test_model_decks_carry_the_wire_loads_of_the_top_netlist():
    for deck in ("model_track.sp", "model_sample.sp"):
        model_bench.check_wire_loads(deck)


def test_model_deck_with_a_wrong_wire_load_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "snotrack.spice").write_text((ROOT / "circuits" / "snotrack.spice").read_text())
    deck = (ROOT / "benches" / "model_track.sp").read_text().replace("xwire_xp xp 0 cparasitic c=3f", "xwire_xp xp 0 cparasitic c=30f")
    (tmp_path / "benches" / "model_track.sp").write_text(deck)
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    with pytest.raises(model_bench.BenchError):
        model_bench.check_wire_loads("model_track.sp")

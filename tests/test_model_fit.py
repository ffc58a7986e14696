"""Model characterisation tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import model_fit  # noqa: E402
from model_fit import MeasurementError  # noqa: E402

TONE = 141.875e6


def test_values_read_last_of_each_name():
    text = "beta = 0.81\nnoise\nbeta = 0.83\nfeedthrough = 2.0e-05 at=1\n"
    assert model_fit.read_values(text, ["beta", "feedthrough"]) == {"beta": 0.83, "feedthrough": 2e-5}


@pytest.mark.parametrize("text", ["other = 1\n", "beta = failed\n", "beta = nan\n"])
def test_missing_or_garbled_value_fails(text):
    with pytest.raises(MeasurementError):
        model_fit.read_values(text, ["beta"])


def test_columns_read(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("v-sweep differential\n-1e-3 -0.16\n0 0\n1e-3 0.16\n")
    assert model_fit.read_columns(path, 2)[:, 1].tolist() == [-0.16, 0.0, 0.16]


@pytest.mark.parametrize("body", ["v-sweep differential\n0 0\n1e-3 x\n", "v-sweep differential\n0 0 0\n1 1\n", "v-sweep differential\n0 0\n"])
def test_garbled_or_short_columns_fail(tmp_path, body):
    path = tmp_path / "sweep.txt"
    path.write_text(body)
    with pytest.raises(MeasurementError):
        model_fit.read_columns(path, 2)


def test_missing_columns_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model_fit.read_columns(tmp_path / "absent.txt", 2)


def first_order_record(tau, period=1 / 141.875e6, step=0.05e-12, every=200):
    """A tone through tau(u) dy/dt = u - y, integrated finely and kept on a coarser grid."""
    time = np.arange(0, 3 * period, step)
    level = 0.2 * np.sin(2 * math.pi * time / period)
    response = np.zeros_like(time)
    for index in range(1, len(time)):
        middle = 0.5 * (level[index] + level[index - 1])
        response[index] = middle + (response[index - 1] - middle) * math.exp(-step / tau(middle))
    keep = slice(int(2 * period / step), None, every)
    return time[keep], level[keep], response[keep]


@pytest.mark.parametrize("slope, curvature", [(2e-12, 3e-12), (-2e-12, -3e-12), (0.0, 6e-12)])
def test_delay_polynomial_recovers_each_term_with_its_sign(slope, curvature):
    time, level, response = first_order_record(lambda u: 110e-12 + slope * u + curvature * u ** 2)
    tau = model_fit.delay_polynomial(time, level, response + 0.36, 2)
    assert tau[0] == pytest.approx(110e-12, rel=1e-4)
    assert tau[1] == pytest.approx(slope, rel=1e-3, abs=1e-15)
    assert tau[2] == pytest.approx(curvature, rel=1e-3, abs=1e-15)


def test_delay_polynomial_ignores_a_gain_error():
    # a response 0.1% low is a linear error, and must not read as curvature
    time, level, response = first_order_record(lambda u: 110e-12)
    tau = model_fit.delay_polynomial(time, level, 0.999 * response, 2)
    assert abs(tau[2]) < 1e-14


def test_delay_polynomial_refuses_a_short_or_backward_record():
    time, level, response = first_order_record(lambda u: 110e-12)
    with pytest.raises(MeasurementError):
        model_fit.delay_polynomial(time[:20], level[:20], response[:20], 2)
    with pytest.raises(MeasurementError):
        model_fit.delay_polynomial(time[::-1], level[::-1], response[::-1], 2)


def test_delay_polynomial_fits_a_weak_switch():
    # a 2 ns pole, as the switch with its bootstrap capacitor on vss gives
    time, level, response = first_order_record(lambda u: 2e-9 + 0.5e-9 * u)
    tau = model_fit.delay_polynomial(time, level, response, 2)
    assert tau[0] == pytest.approx(2e-9, rel=1e-3)
    assert tau[1] == pytest.approx(0.5e-9, rel=1e-2)


def test_delay_polynomial_refuses_a_pole_slower_than_track():
    time, level, response = first_order_record(lambda u: 8e-9)
    with pytest.raises(MeasurementError):
        model_fit.delay_polynomial(time, level, response, 2)


def test_delay_polynomial_refuses_a_lead():
    time, level, response = first_order_record(lambda u: 110e-12)
    with pytest.raises(MeasurementError):
        model_fit.delay_polynomial(time, response, level, 2)


def amplifier_sweep(gain=150.0, span=8e-3):
    drive = np.linspace(-span, span, 321)
    return drive, 0.8 * np.tanh(gain * drive / 0.8)


def test_closed_loop_of_a_linear_amplifier():
    drive = np.linspace(1e-4, 5e-3, 50)
    held, output = model_fit.closed_loop(drive, 160 * drive, 0.8)
    assert np.allclose(output / held, 1 / (1 + 1 / (0.8 * 160)))


def test_hold_polynomial_of_a_compressing_amplifier():
    drive, output = amplifier_sweep()
    held, out = model_fit.closed_loop(drive, output, 0.8)
    offset, gain, higher = model_fit.hold_polynomial(held, out, 0.45)
    assert offset == pytest.approx(0, abs=1e-9)
    assert 1 / (1 + 1 / (0.8 * 150)) == pytest.approx(gain, rel=2e-3)
    # tanh compresses, so the cubic term is negative and the even terms vanish
    assert higher[1] < 0
    assert abs(higher[0]) < 1e-9 and abs(higher[2]) < 1e-9


def test_hold_polynomial_doubles_with_half_the_gain():
    # the static error of a flip-around stage goes as 1/(beta A): half the gain, twice the cubic term
    results = []
    for gain in (150.0, 75.0):
        drive, output = amplifier_sweep(gain=gain, span=16e-3)
        held, out = model_fit.closed_loop(drive, output, 0.8)
        results.append(model_fit.hold_polynomial(held, out, 0.45)[2][1])
    assert results[1] / results[0] == pytest.approx(2.0, rel=0.05)


def test_hold_polynomial_needs_the_whole_span():
    drive, output = amplifier_sweep(span=1e-3)
    held, out = model_fit.closed_loop(drive, output, 0.8)
    with pytest.raises(MeasurementError):
        model_fit.hold_polynomial(held, out, 0.45)


def test_closed_loop_refuses_a_point_from_another_state():
    # one point of the falling half read 1.2 mV at -3 mV of drive, as a sweep at slow_cold once did;
    # its held level still sorts between its neighbours, so only the drive order shows it
    drive, output = amplifier_sweep()
    output = output.copy()
    point = int(np.argmin(np.abs(drive + 3e-3)))
    output[point] = -1.2e-3
    with pytest.raises(MeasurementError):
        model_fit.closed_loop(drive, output, 0.8)
    with pytest.raises(MeasurementError):
        model_fit.closed_loop(drive[::-1], output[::-1], 0.8)


def test_hold_polynomial_refuses_a_fold():
    drive, output = amplifier_sweep()
    output = output.copy()
    output[150] = output[170]
    # the held levels as closed_loop forms them, without its own check of the drive order
    held = output + drive / 0.8
    with pytest.raises(MeasurementError):
        model_fit.hold_polynomial(held, output, 0.45)
    with pytest.raises(MeasurementError):
        model_fit.closed_loop(drive, output, 0.8)


def test_closed_loop_refuses_a_bad_feedback_factor():
    with pytest.raises(MeasurementError):
        model_fit.closed_loop([0, 1e-3], [0, 0.1], 1.2)


def test_three_db_of_a_single_pole():
    frequencies = np.logspace(6, 10, 81)
    response = 1 / np.abs(1 + 1j * frequencies / 125e6)
    assert model_fit.three_db_frequency(frequencies, response) == pytest.approx(125e6, rel=0.02)


def test_three_db_outside_the_sweep_fails():
    frequencies = np.logspace(6, 7, 11)
    with pytest.raises(MeasurementError):
        model_fit.three_db_frequency(frequencies, np.ones(11))


def test_sampled_noise_of_the_sampling_capacitors():
    # 2kT/(beta C) at 27 C, 0.6 pF and beta 0.83
    expected = math.sqrt(2 * 1.380649e-23 * 300.15 / (0.83 * 0.6e-12))
    assert model_fit.sampled_noise(27, 0.6e-12, 0.83) == pytest.approx(expected, rel=1e-12)
    assert model_fit.sampled_noise(27, 0.3e-12, 0.83) == pytest.approx(expected * math.sqrt(2), rel=1e-12)


@pytest.mark.parametrize("capacitance, beta", [(0, 0.8), (0.6e-12, 0), (0.6e-12, 1.5)])
def test_sampled_noise_refuses_bad_inputs(capacitance, beta):
    with pytest.raises(MeasurementError):
        model_fit.sampled_noise(27, capacitance, beta)


def test_polynomial_needs_more_points_than_terms():
    assert model_fit.fit_polynomial([0, 1, 2], [1, 3, 5], 1) == pytest.approx([1, 2])
    with pytest.raises(MeasurementError):
        model_fit.fit_polynomial([0, 1], [1, 3], 2)


# Sampling terms: the charge frozen at the sampling instant beyond the track response

SIDE = 0.2
OMEGA = 2 * np.pi * 141.875e6
PHASES = 2 * np.pi * 0.09375 * np.arange(16) + 0.3


def track_wave(delay=0.05):
    grid = np.linspace(0, 2 * np.pi, 720, endpoint=False)
    return model_fit.periodic_wave(grid, 0.99 * SIDE * np.sin(grid - delay) + 2e-5 * np.sin(3 * grid))


def frozen_charge(wave, terms, amplitude=SIDE, gain=-0.8, phases=PHASES):
    u, slope = amplitude * np.sin(phases), amplitude * OMEGA * np.cos(phases)
    error = terms["a2"] * u ** 2 + terms["a3"] * u ** 3 + slope * u * (terms["d1"] + terms["d2"] * u)
    track = np.interp(np.mod(phases, 2 * np.pi), wave[0], wave[1], period=2 * np.pi)
    return 0.6 + gain * (track + error)


KNOWN = {"a2": 1e-3, "a3": -2e-3, "d1": 3e-12, "d2": -5e-12}


def test_sampling_terms_of_a_known_charge():
    wave = track_wave()
    found = model_fit.sampling_terms(PHASES, frozen_charge(wave, KNOWN), wave, SIDE, OMEGA)
    for name, value in KNOWN.items():
        assert found[name] == pytest.approx(value, rel=1e-6)


def test_sampling_terms_follow_the_sign_of_the_side():
    # the n side sees the tone inverted: the same charge against -u gives odd terms of the other sign
    grid, value, _ = track_wave()
    inverted = model_fit.periodic_wave(grid, -value)
    frozen = frozen_charge(inverted, KNOWN, amplitude=-SIDE)
    found = model_fit.sampling_terms(PHASES, frozen, inverted, -SIDE, OMEGA)
    for name, value in KNOWN.items():
        assert found[name] == pytest.approx(value, rel=1e-6)


def test_sampling_terms_do_not_take_the_track_response():
    # a charge that is the track response alone, 11 ps later, has no sampling terms beyond the
    # shift of the response's own third harmonic: each term under -100 dBc of the tone
    wave = track_wave()
    frozen = frozen_charge(track_wave(delay=0.06), dict.fromkeys(KNOWN, 0.0))
    found = model_fit.sampling_terms(PHASES, frozen, wave, SIDE, OMEGA)
    assert abs(found["a2"]) < 1e-4 and abs(found["a3"]) < 1e-4
    assert abs(found["d1"]) < 1e-12 and abs(found["d2"]) < 1e-12


def test_sampling_terms_need_enough_finite_samples():
    wave = track_wave()
    frozen = frozen_charge(wave, KNOWN)
    with pytest.raises(MeasurementError):
        model_fit.sampling_terms(PHASES[:8], frozen[:8], wave, SIDE, OMEGA)
    broken = frozen.copy()
    broken[3] = np.nan
    with pytest.raises(MeasurementError):
        model_fit.sampling_terms(PHASES, broken, wave, SIDE, OMEGA)
    with pytest.raises(MeasurementError):
        model_fit.sampling_terms(np.full(16, 0.3), frozen, wave, SIDE, OMEGA)


def test_track_response_of_a_fixed_pole():
    # a fixed delay tau gives the tone A / sqrt(1 + (omega tau)^2), lagging by atan(omega tau)
    tau = 150e-12
    grid, value, _ = model_fit.track_response([tau], SIDE, OMEGA)
    expected = SIDE / math.hypot(1, OMEGA * tau) * np.sin(grid - math.atan(OMEGA * tau))
    assert np.max(np.abs(value - expected)) < 3e-6


@pytest.mark.parametrize("curvature", [4e-12, -4e-12])
def test_track_response_third_harmonic_follows_the_curvature(curvature):
    # tau2 u^2 u' gives a third harmonic of omega tau2 A^3 / 4, in cos 3 phase with the sign of
    # tau2, which the pole itself lowers by |1 + 3j omega tau0|
    tau = 150e-12
    grid, value, _ = model_fit.track_response([tau, 0.0, curvature], SIDE, OMEGA)
    third = 2 * complex(np.mean(value * np.cos(3 * grid)), np.mean(value * np.sin(3 * grid)))
    assert abs(third) == pytest.approx(OMEGA * abs(curvature) * SIDE ** 3 / 4 / abs(1 + 3j * OMEGA * tau), rel=0.03)
    assert np.sign(third.real) == np.sign(curvature)


def test_track_response_refuses_a_delay_that_turns_negative():
    with pytest.raises(MeasurementError):
        model_fit.track_response([50e-12, 0.0, -5e-9], SIDE, OMEGA)
    with pytest.raises(MeasurementError):
        model_fit.track_response([150e-12], 0.0, OMEGA)


def test_periodic_wave_refuses_a_gap_or_a_garbled_record():
    grid = np.linspace(0, 2 * np.pi, 100, endpoint=False)
    with pytest.raises(MeasurementError):
        model_fit.periodic_wave(grid[:60], np.sin(grid[:60]))
    with pytest.raises(MeasurementError):
        model_fit.periodic_wave(grid[:10], np.sin(grid[:10]))
    values = np.sin(grid)
    values[5] = np.inf
    with pytest.raises(MeasurementError):
        model_fit.periodic_wave(grid, values)
    folded, value, slope = model_fit.periodic_wave(grid + 2 * np.pi, np.sin(grid))
    assert np.allclose(value, np.sin(folded)) and np.allclose(slope[5:-5], np.cos(folded[5:-5]), atol=1e-2)

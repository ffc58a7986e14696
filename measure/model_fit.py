"""Model parameters from characterisation runs"""

import math
import re

import numpy as np

import spectrum

BOLTZMANN = 1.380649e-23


# one error for every measurement, so that a caller catches a bad file from either reader
MeasurementError = spectrum.MeasurementError


VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def read_values(text, names):
    """The last 'name = number' of each name in an ngspice log. A missing or unreadable name fails."""
    found = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            found[match[1].lower()] = match[2]
    values = {}
    for name in names:
        if name.lower() not in found:
            raise MeasurementError(f"no value for {name}")
        try:
            number = float(found[name.lower()])
        except ValueError:
            raise MeasurementError(f"{name} = {found[name.lower()]} is not a number") from None
        if not math.isfinite(number):
            raise MeasurementError(f"{name} is not finite")
        values[name] = number
    return values


def read_columns(path, count):
    """A wrdata file with a header row and count columns of numbers."""
    return spectrum.read_table(str(path), count, named=True)


def fit_polynomial(levels, values, degree):
    """Coefficients c0, c1, ... of values against levels, lowest order first."""
    levels = np.asarray(levels, dtype=float)
    if len(levels) <= degree or len(set(levels.round(12))) <= degree:
        raise MeasurementError(f"{len(levels)} points cannot fix a polynomial of degree {degree}")
    return list(np.polynomial.polynomial.polyfit(levels, np.asarray(values, dtype=float), degree))


def delay_polynomial(time, level, response, degree):
    """Coefficients of tau(level) in tau dy/dt = level - y, lowest order first, fitted by least
    squares to the integral of the equation between consecutive points. An offset and a gain
    term (level - y = c + g y + tau dy/dt) take up what one pole does not describe of the linear
    response, so that its error at the tone does not leak into the higher terms. Both are
    fitted and dropped."""
    time, level, response = (np.asarray(array, dtype=float) for array in (time, level, response))
    if len(time) < 10 * (degree + 3):
        raise MeasurementError(f"{len(time)} points are too few to fit a delay of degree {degree}")
    step = np.diff(time)
    if np.any(step <= 0):
        raise MeasurementError("time must rise")
    error = 0.5 * step * ((level - response)[1:] + (level - response)[:-1])
    change = np.diff(response)
    columns = [step, 0.5 * step * (response[1:] + response[:-1])]
    columns += [0.5 * (level[1:] ** power + level[:-1] ** power) * change for power in range(degree + 1)]
    solution, _, rank, _ = np.linalg.lstsq(np.column_stack(columns), error, rcond=None)
    if rank < degree + 3:
        raise MeasurementError("the record does not fix the delay polynomial")
    tau = list(solution[2:])
    # A weak switch (a bootstrap that has lost its capacitor) is still a pole to fit, but one
    # slower than a fifth of the 25 ns track phase would not settle in track.
    if not 0 < tau[0] < 5e-9:
        raise MeasurementError(f"a time constant of {tau[0] * 1e12:.1f} ps is no track pole")
    return tau


def closed_loop(drive, output, beta):
    """Flip-around hold transfer from an open-loop sweep of the amplifier: with the x nodes at
    -drive (differential) and beta the feedback factor, the held level is output + drive/beta."""
    if not 0 < beta <= 1:
        raise MeasurementError(f"feedback factor {beta} is outside (0, 1]")
    drive, output = np.asarray(drive, dtype=float), np.asarray(output, dtype=float)
    # A sweep point that converged to another state shows as an output that does not rise with
    # the drive, even where its held level still sorts into place among its neighbours.
    order = np.argsort(drive, kind="stable")
    steps = np.diff(drive[order]) > 0
    if np.any(np.diff(output[order])[steps] <= 0):
        raise MeasurementError("the amplifier output does not rise with the drive at every point of the sweep")
    return output + drive / beta, output


def hold_polynomial(held, output, span, degree=5):
    """Output against the held level over +-span, as offset, gain and the higher terms of the
    held-level polynomial (output = offset + h + k2 h^2 + ..., h = gain * held level)."""
    held, unique = np.unique(np.asarray(held, dtype=float), return_index=True)
    output = np.asarray(output, dtype=float)[unique]
    inside = np.abs(held) <= span
    if np.count_nonzero(inside) <= degree + 2:
        raise MeasurementError(f"the sweep covers too little of +-{span} V of held level")
    if held[inside].min() > -0.9 * span or held[inside].max() < 0.9 * span:
        raise MeasurementError(f"the sweep reaches only {held[inside].min():.3f} to {held[inside].max():.3f} V")
    if np.any(np.diff(output[inside]) <= 0):
        raise MeasurementError("the hold transfer does not rise monotonically")
    coefficients = np.polynomial.polynomial.polyfit(held[inside], output[inside], degree)
    offset, gain = coefficients[0], coefficients[1]
    if gain <= 0:
        raise MeasurementError("the hold transfer has no positive gain")
    higher = [coefficients[power] / gain ** power for power in range(2, degree + 1)]
    return offset, gain, higher


def three_db_frequency(frequencies, magnitudes):
    """First fall of the magnitude 3 dB below its first point, interpolated in log frequency."""
    frequencies, magnitudes = np.asarray(frequencies, dtype=float), np.asarray(magnitudes, dtype=float)
    relative = 20 * np.log10(magnitudes / magnitudes[0])
    for index in range(1, len(relative)):
        if relative[index] < -3.0103:
            low, high = math.log10(frequencies[index - 1]), math.log10(frequencies[index])
            fraction = (-3.0103 - relative[index - 1]) / (relative[index] - relative[index - 1])
            return 10 ** (low + (high - low) * fraction)
    raise MeasurementError("the response stays within 3 dB over the sweep")


def sampled_noise(temperature_c, capacitance, beta):
    """Differential kT/C noise frozen on both sampling capacitors, referred to the input."""
    if capacitance <= 0 or not 0 < beta <= 1:
        raise MeasurementError("the sampled noise needs a positive capacitance and a feedback factor in (0, 1]")
    return math.sqrt(2 * BOLTZMANN * (temperature_c + 273.15) / (beta * capacitance))


def periodic_wave(phase, value):
    """A record over one period of a tone as a function of its phase: the phases folded into
    [0, 2 pi), sorted, and the derivative against the phase. Fewer than 16 points, or phases
    that do not span most of a period, fail."""
    phase, value = np.asarray(phase, dtype=float), np.asarray(value, dtype=float)
    if len(phase) < 16 or len(phase) != len(value) or not np.all(np.isfinite(value)):
        raise MeasurementError("a periodic record needs at least 16 finite points")
    folded = np.mod(phase, 2 * np.pi)
    order = np.argsort(folded)
    folded, value = folded[order], value[order]
    if np.max(np.diff(np.concatenate([folded, [folded[0] + 2 * np.pi]]))) > 0.2:
        raise MeasurementError("the record leaves a gap of more than 0.2 rad in the period")
    slope = np.gradient(value, folded)
    return folded, value, slope


def track_response(tau, amplitude, omega, points=2000, periods=4):
    """The model's own track response to a tone, tau(u) dy/dt = u - y with u = amplitude sin(phase)
    and tau the delay polynomial (lowest order first), over its last period as a periodic_wave.
    Each step is exact for the input held at its midpoint."""
    if amplitude == 0 or omega <= 0:
        raise MeasurementError("no tone to follow")
    step = 2 * np.pi / points
    phase = step * (np.arange(points * periods) + 0.5)
    level = amplitude * np.sin(phase)
    delay = np.polynomial.polynomial.polyval(level, tau)
    if np.any(delay <= 0):
        raise MeasurementError("the delay polynomial is not positive over the tone")
    decay = np.exp(-step / omega / delay)
    response = np.empty_like(level)
    value = 0.0
    for index in range(len(level)):
        value = level[index] + (value - level[index]) * decay[index]
        response[index] = value
    last = slice(points * (periods - 1), None)
    return periodic_wave(phase[last] + 0.5 * step, response[last])


def sampling_terms(phases, frozen, wave, amplitude, omega):
    """The charge that one side freezes, beyond what its track response gives at that instant.

    phases: tone phase at each sampling instant; frozen: the side's frozen charge at each, in any
    linear scale; wave: periodic_wave of the side's track response to the same tone (the model's
    own, from track_response, so that the terms are what the model's track path leaves out);
    amplitude: the side's signed tone amplitude; omega: the tone's angular frequency.
    Fits frozen = c + g T + h T' + g (a2 u^2 + a3 u^3 + u' (d1 u + d2 u^2)) with u = amplitude
    sin(phase), u' its slope, T the track response at the phase and T' its phase derivative
    (which takes up any difference in delay), and returns a2, a3, d1 and d2: a charge error that
    goes with the level, and a sampling instant that moves with it. At one tone, u'^2 is a
    constant less omega^2 u^2, so a slope-squared term is not told apart from the level terms."""
    phases, frozen = np.asarray(phases, dtype=float), np.asarray(frozen, dtype=float)
    if len(phases) != len(frozen) or len(phases) < 12 or not np.all(np.isfinite(frozen)):
        raise MeasurementError(f"{len(frozen)} frozen samples are too few, or not all finite")
    if amplitude == 0 or omega <= 0:
        raise MeasurementError("no tone to fit against")
    grid, value, slope = wave
    folded = np.mod(phases, 2 * np.pi)
    track = np.interp(folded, grid, value, period=2 * np.pi)
    track_slope = np.interp(folded, grid, slope, period=2 * np.pi)
    s, c = np.sin(phases), np.cos(phases)
    columns = np.column_stack([np.ones_like(s), track, track_slope, s ** 2, s ** 3, s * c, s ** 2 * c])
    scale = np.max(np.abs(columns), axis=0)
    solution, _, rank, _ = np.linalg.lstsq(columns / scale, frozen, rcond=None)
    if rank < columns.shape[1]:
        raise MeasurementError("the sampling phases do not fix the sampling terms")
    solution = solution / scale
    gain = solution[1]
    if gain == 0:
        raise MeasurementError("the frozen charge does not follow the track response")
    k2, k3, m1, m2 = solution[3:] / gain
    return {"a2": k2 / amplitude ** 2, "a3": k3 / amplitude ** 3,
            "d1": m1 / (amplitude ** 2 * omega), "d2": m2 / (amplitude ** 3 * omega)}

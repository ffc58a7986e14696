#!/usr/bin/env python3
"""Coherent spectrum of the held samples"""

import argparse
import math
import os
import sys

import numpy as np


class MeasurementError(Exception):
    pass


def read_table(path, count, named):
    """Read a wrdata file of count columns of numbers, at least two rows and every value finite.
    named: the first line always names the columns (True), or only when it starts with 'time',
    as wrdata writes it with wr_vecnames (False)."""
    if not os.path.isfile(path):
        raise MeasurementError(f"no data file {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise MeasurementError(f"{path} is empty")
    start = 1 if named or (lines[0].split() and lines[0].split()[0].lower() == "time") else 0
    rows = []
    for number, line in enumerate(lines[start:], start + 1):
        fields = line.split()
        if len(fields) != count:
            raise MeasurementError(f"{path}:{number}: expected {count} columns, got {line!r}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line!r}") from None
    data = np.array(rows)
    if len(data) < 2 or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: fewer than two rows, or a value that is not finite")
    return data


def read_waveform(path):
    """Read a wrdata file with one time column, the clock and the signal."""
    data = read_table(path, 3, named=False)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: time must rise")
    return data[:, 0], data[:, 1], data[:, 2]


def falling_edges(time, clock):
    """Times at which the clock falls through the middle of its swing."""
    threshold = 0.5 * (clock.min() + clock.max())
    above = clock > threshold
    edges = []
    for index in np.nonzero(above[:-1] & ~above[1:])[0]:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = clock[index], clock[index + 1]
        edges.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
    return np.array(edges)


def held_samples(time, clock, signal, delay, skip, count):
    edges = falling_edges(time, clock)
    if len(edges) < skip + count:
        raise MeasurementError(f"{len(edges)} falling clock edges, {skip + count} needed")
    instants = edges[skip:skip + count] + delay
    if instants[-1] > time[-1]:
        raise MeasurementError(f"last sample at {instants[-1]:.4g} s is after the end of the record")
    return np.interp(instants, time, signal)


def frozen_samples(time, phase, signal, clock_edges, delay, limit):
    """Read the signal after the first falling edge of the sampling phase that follows each clock edge."""
    phase_edges = falling_edges(time, phase)
    instants = []
    for edge in clock_edges:
        later = phase_edges[phase_edges >= edge]
        if len(later) == 0 or later[0] > edge + limit:
            raise MeasurementError(f"no falling edge of the sampling phase within {limit:.3g} s of the clock edge at {edge:.4g} s")
        instants.append(later[0] + delay)
    if instants[-1] > time[-1]:
        raise MeasurementError(f"last sample at {instants[-1]:.4g} s is after the end of the record")
    return np.interp(instants, time, signal)


def folded_bin(harmonic, fundamental, length):
    index = (harmonic * fundamental) % length
    return min(index, length - index)


def spectrum_figures(samples):
    """SFDR, HD2 and HD3 in dBc of a coherent record, without a window."""
    length = len(samples)
    if length < 8:
        raise MeasurementError(f"{length} samples are too few for a spectrum")
    power = np.abs(np.fft.rfft(samples - np.mean(samples))) ** 2
    power[0] = 0.0
    fundamental = int(np.argmax(power))
    if fundamental == 0 or power[fundamental] == 0.0:
        raise MeasurementError("the record holds no tone")

    spurs = power.copy()
    spurs[fundamental] = 0.0
    worst = int(np.argmax(spurs))
    floor = power[fundamental] * 1e-30

    def dbc(index):
        return 10.0 * math.log10(max(power[index], floor) / power[fundamental])

    return {
        "fundamental_bin": fundamental,
        "fundamental_amplitude": 2.0 * math.sqrt(power[fundamental]) / length,
        "worst_bin": worst,
        "sfdr_dbc": -dbc(worst),
        "hd2_dbc": dbc(folded_bin(2, fundamental, length)),
        "hd3_dbc": dbc(folded_bin(3, fundamental, length)),
    }


def parse_time(text):
    suffixes = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    if text and text[-1] in suffixes:
        return float(text[:-1]) * suffixes[text[-1]]
    return float(text)


def crosstalk_dbc(victim, source):
    """Amplitude of the victim record at the tone bin of the source record, in dB against the source tone."""
    if len(victim) != len(source):
        raise MeasurementError(f"{len(victim)} victim samples against {len(source)} source samples")
    figures = spectrum_figures(source)
    tone = figures["fundamental_bin"]
    amplitude = 2.0 * abs(np.fft.rfft(victim - np.mean(victim))[tone]) / len(victim)
    floor = figures["fundamental_amplitude"] * 1e-15
    return 20.0 * math.log10(max(amplitude, floor) / figures["fundamental_amplitude"]), tone, amplitude


def worst_of(channels):
    """The worse channel's figures: the lowest SFDR and the highest harmonics."""
    return {
        "sfdr_dbc": min(figures["sfdr_dbc"] for figures in channels.values()),
        "hd2_dbc": max(figures["hd2_dbc"] for figures in channels.values()),
        "hd3_dbc": max(figures["hd3_dbc"] for figures in channels.values()),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="SFDR of held samples read after each falling clock edge")
    parser.add_argument("--wave", required=True, nargs="+", help="wrdata file: time, clock, differential output; one per channel")
    parser.add_argument("--names", nargs="+", help="channel names, one per wave, prefixed to each channel's figures")
    parser.add_argument("--delay", default="22n", help="sampling delay after the falling clock edge")
    parser.add_argument("--skip", type=int, default=4, help="falling edges of warm-up to skip")
    parser.add_argument("--samples", type=int, default=32, help="samples in the coherent record")
    parser.add_argument("--sampled-wave", help="wrdata file: time, sampling phase, charge frozen on the sampling capacitors")
    parser.add_argument("--sampled-delay", default="0.1n", help="read delay after the falling edge of the sampling phase that follows each clock edge")
    parser.add_argument("--crosstalk-wave", help="wrdata file: time, clock, differential output of a channel at rest, read at the tone bin of the first wave")
    args = parser.parse_args(argv)

    def located(path):
        if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
            return os.path.join(os.environ["SIGNOFF_DIR"], path)
        return path

    def held(path):
        time, clock, signal = read_waveform(located(path))
        return time, clock, held_samples(time, clock, signal, delay, args.skip, args.samples)

    # measure every record before printing, so a bad second file prints no figure
    results = []
    lines = []
    try:
        if len(args.wave) > 1 and (not args.names or len(args.names) != len(args.wave)):
            raise MeasurementError(f"{len(args.wave)} waves need as many names")
        if args.names and len(args.names) != len(args.wave):
            raise MeasurementError(f"{len(args.names)} names for {len(args.wave)} waves")
        if args.names and len(set(args.names)) != len(args.names):
            raise MeasurementError("channel names must differ")
        if args.sampled_wave and len(args.wave) > 1:
            raise MeasurementError("a sampled wave goes with a single channel")
        delay = parse_time(args.delay)
        names = args.names or [""]
        channels = {}
        first = None
        for name, path in zip(names, args.wave):
            time, clock, samples = held(path)
            if first is None:
                first = (time, clock, samples)
            channels[name] = spectrum_figures(samples)
            label = f"channel {name}" if name else "held output"
            results.append((f"{name}_" if name else "", label, channels[name]))
        if len(channels) > 1:
            results.append(("", "worse channel", worst_of(channels)))
        if args.sampled_wave:
            time, clock, _ = first
            edges = falling_edges(time, clock)[args.skip:args.skip + args.samples]
            phase_time, phase, charge = read_waveform(located(args.sampled_wave))
            frozen = frozen_samples(phase_time, phase, charge, edges, parse_time(args.sampled_delay), delay)
            results.append(("sampled_", "sampled charge", spectrum_figures(frozen)))
        if args.crosstalk_wave:
            _, _, victim = held(args.crosstalk_wave)
            level, tone, amplitude = crosstalk_dbc(victim, first[2])
            lines.append(f"spectrum: channel at rest, {amplitude:.3e} V in bin {tone}")
            lines.append(f"crosstalk_dbc = {level:.3f}")
    except (MeasurementError, ValueError) as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    for prefix, label, figures in results:
        if "fundamental_bin" in figures:
            print(f"spectrum: {label}, {args.samples} samples, tone in bin {figures['fundamental_bin']} "
                  f"at {figures['fundamental_amplitude']:.4f} V, worst spur in bin {figures['worst_bin']}")
        else:
            print(f"spectrum: {label}")
        for name in ("sfdr_dbc", "hd2_dbc", "hd3_dbc"):
            print(f"{prefix}{name} = {figures[name]:.3f}")
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())

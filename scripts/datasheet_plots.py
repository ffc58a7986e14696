#!/usr/bin/env python3
"""Datasheet plots from a sign-off run"""

import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "measure"))
import model_fit  # noqa: E402
import spectrum  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["typ", "slow", "slow_cold", "fast"]
TONE_LINE = re.compile(r"^\s*([0-9.eE+-]+) MHz: ([0-9.eE+-]+) dB\s*$")


class PlotError(Exception):
    pass


def finish(figure, axes, out, legend=True):
    """Grid, legend and layout, then write the PNG."""
    if legend:
        axes.legend()
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)
    print(f"datasheet_plots: wrote {out}")


def run_folder(top, bench, corner):
    folder = os.path.join(top, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise PlotError(f"no run folder {folder}")
    return folder


def output_spectrum(top, out):
    """Plot the spectrum of the 32 held samples of sfdr at typ."""
    time, clock, signal = spectrum.read_waveform(os.path.join(run_folder(top, "sfdr", "typ"), "sfdr_wave.txt"))
    samples = spectrum.held_samples(time, clock, signal, 22e-9, 4, 32)
    power = np.abs(np.fft.rfft(samples - np.mean(samples))) ** 2
    power[0] = 0.0
    fundamental = int(np.argmax(power))
    level = 10 * np.log10(np.maximum(power, power[fundamental] * 1e-14) / power[fundamental])
    bins = np.arange(len(power))

    # draw the held-output bins in dBc
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.vlines(bins * 20 / 32, -140, level, color="tab:blue")
    axes.plot(bins * 20 / 32, level, "o", color="tab:blue", markersize=3)
    axes.set_xlabel("frequency after subsampling (MHz)")
    axes.set_ylabel("dBc")
    axes.set_ylim(-140, 5)
    axes.set_title("Held output, 141.875 MHz, 0.8 Vpp, typ")
    finish(figure, axes, out, legend=False)


def track_gain(top, out):
    """Plot the track-mode gain of track_bw at each corner."""
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        points = []
        with open(os.path.join(run_folder(top, "track_bw", corner), "run.log")) as handle:
            for line in handle:
                match = TONE_LINE.match(line)
                if match:
                    points.append((float(match[1]), float(match[2])))
        if len(points) < 5:
            raise PlotError(f"track_bw at {corner}: {len(points)} tone lines in its log")
        # add the lowest tone, the reference of the others, at half the first printed one
        frequency, gain = zip(*([(points[0][0] / 2, 0.0)] + points))
        axes.semilogx(frequency, gain, "o-", markersize=3, label=corner)
    axes.axhline(-3, color="gray", linestyle=":")
    axes.set_xlabel("input frequency (MHz)")
    axes.set_ylabel("gain against the lowest tone (dB)")
    axes.set_title("Track-mode gain, source to Cs")
    finish(figure, axes, out)


def hold_settling(top, out):
    """Plot the settling error of the full-scale step of settle at each corner."""
    edge = 275.05e-9
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        data = model_fit.read_columns(os.path.join(run_folder(top, "settle", corner), "settle_wave.txt"), 2)
        time, output = data[:, 0], data[:, 1]
        final = np.interp(edge + 300e-9, time, output)
        window = (time >= edge) & (time <= edge + 40e-9)
        error = np.maximum(np.abs(output[window] - final), 1e-6)
        axes.semilogy((time[window] - edge) * 1e9, error * 1e3, label=corner)
    axes.axhline(0.8, color="gray", linestyle=":")
    axes.axvline(22, color="gray", linestyle="--")
    axes.set_xlabel("time after the falling clock edge (ns)")
    axes.set_ylabel("|error| (mV)")
    axes.set_title("Hold settling of a full-scale step")
    finish(figure, axes, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="sign-off run folder, such as build/signoff/snotrack")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    try:
        output_spectrum(arguments.run, os.path.join(arguments.out, "datasheet_spectrum.png"))
        track_gain(arguments.run, os.path.join(arguments.out, "datasheet_track_gain.png"))
        hold_settling(arguments.run, os.path.join(arguments.out, "datasheet_settling.png"))
    except (PlotError, spectrum.MeasurementError, model_fit.MeasurementError, OSError, ValueError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

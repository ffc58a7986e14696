#!/usr/bin/env python3
"""Model bench"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import model_fit  # noqa: E402
import spectrum  # noqa: E402
from model_fit import MeasurementError  # noqa: E402

PERIOD = 50e-9
TONE_HZ = 141.875e6
FIT_TONES = (61.875e6, 101.875e6, 141.875e6)
AMPLITUDE = 0.4
HOLD_SPAN = 0.45
SAMPLE_SKIP = 4
SAMPLE_COUNT = 24
FROZEN_READ = 10e-9
SPICE_ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                         r"no such vector|unable to open|undefined parameter|could not find", re.I)
MODEL_SOURCES = ["model/snotrack_th.sv", "model/snotrack_th_tb.sv"]


class BenchError(Exception):
    pass


def say(text):
    print(f"model: {text}", flush=True)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# Corner and files from signoff

class Corner:
    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.tone = float(os.environ.get("SIGNOFF_TONE_MHZ", TONE_HZ / 1e6)) * 1e6
        except (KeyError, ValueError) as error:
            raise BenchError(f"run this through signoff: {error} is missing or unreadable") from None
        if not 50e6 <= self.tone <= 150e6:
            raise BenchError(f"a tone of {self.tone / 1e6:g} MHz is outside the band of 50 to 150 MHz")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"no file {path}")


def compose(corner, deck, params=()):
    """A deck of benches/ as signoff composes one: the corner's header and netlist first, includes
    made absolute, and the corner's supply and the given parameters after the deck's own."""
    path = ROOT / "benches" / deck
    if not path.is_file():
        raise BenchError(f"no deck {path}")
    text = path.read_text().splitlines()
    lines = [f"{text[0]} at {corner.name}", f'.include "{corner.header}"', f'.include "{corner.netlist}"']
    for line in text[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match:
            line = f'.include "{(path.parent / match[1].strip(chr(34))).resolve()}"'
        if line.strip().lower() != ".end":
            lines.append(line)
    lines.append(f".param vdd={corner.vdd}")
    lines += [f".param {name}={value}" for name, value in params]
    return lines


def check_wire_loads(deck):
    """Each wire capacitor of a model deck must carry the value of the top netlist on its net."""
    pattern = re.compile(r"^(xwire_\w+)\s+(\w+)\s+(?:vss|0)\s+cparasitic\s+c=(\S+)", re.I)
    top = {match[2]: match[3] for line in (ROOT / "circuits" / "snotrack.spice").read_text().splitlines()
           if (match := pattern.match(line))}
    found = [match for line in (ROOT / "benches" / deck).read_text().splitlines() if (match := pattern.match(line))]
    if not found:
        raise BenchError(f"benches/{deck} has no wire loads")
    for match in found:
        if top.get(match[2]) != match[3]:
            raise BenchError(f"benches/{deck}: {match[1]} is {match[3]}, and circuits/snotrack.spice has {top.get(match[2])} on {match[2]}")


def run_spice(corner, name, lines, budget):
    """Run one deck in the run folder, and return its log. Any error or a non-zero exit fails."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines + [".end", ""]))
    start, wall = children_cpu(), time.monotonic()
    with open(folder / f"{name}.log", "w") as log:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  timeout=budget)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name} did not finish in {budget} s") from None
    text = (folder / f"{name}.log").read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if SPICE_ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise BenchError(f"{name} failed (exit {done.returncode}): {errors[0] if errors else 'no message'}; see {folder / name}.log")
    cpu = children_cpu() - start
    say(f"{name} ran in {cpu:.1f} CPU-s ({time.monotonic() - wall:.1f} s wall)")
    return text, cpu


# Track path: pole against level, aperture

def track_start(phase):
    return 25e-9 + phase * PERIOD


def track_figures(corner, text, tones):
    """The delay of each side against its level, fitted over the last period of the tone before the
    falling edge, and the model's own track response of each side at every fitted tone."""
    values = model_fit.read_values(text, ["aperture", "hold_start"])
    data = model_fit.read_columns(corner.folder / "track" / "track_tone.txt", 7)
    start = track_start(1) + 24.3e-9 - 1 / TONE_HZ
    window = (data[:, 0] >= start) & (data[:, 0] <= start + 1 / TONE_HZ + 0.1e-9)
    time_, source_p, source_n, a_p, a_n, x_p, x_n = data[window].T
    delays = {"p": model_fit.delay_polynomial(time_, source_p - corner.vdd / 2, a_p - x_p, 2),
              "n": model_fit.delay_polynomial(time_, source_n - corner.vdd / 2, a_n - x_n, 2)}
    waves = {tone: {"p": model_fit.track_response(delays["p"], AMPLITUDE / 2, 2 * math.pi * tone),
                    "n": model_fit.track_response(delays["n"], -AMPLITUDE / 2, 2 * math.pi * tone)}
             for tone in tones}
    return values, delays, waves


# Sampling instant: the charge frozen on x against the tone

def sample_params(tone):
    return [("tone", f"{tone:.10g}"), ("skip", SAMPLE_SKIP), ("count", SAMPLE_COUNT)]


def sample_figures(corner, aperture, waves, tones):
    """Each side's sampling terms at each fitted tone, from SAMPLE_COUNT samples of that tone's run."""
    terms = {"tones": len(tones)}
    for index, tone in enumerate(tones, 1):
        data = model_fit.read_columns(corner.folder / f"sample_{index}" / "sample_frozen.txt", 5)
        time_, clock, phase_signal, out_p, out_n = data.T
        edges = spectrum.falling_edges(time_, clock)
        if len(edges) < SAMPLE_SKIP + SAMPLE_COUNT:
            raise BenchError(f"the sampling deck at {tone / 1e6:g} MHz has {len(edges)} falling clock edges, "
                             f"not {SAMPLE_SKIP + SAMPLE_COUNT}")
        instants = edges[SAMPLE_SKIP:SAMPLE_SKIP + SAMPLE_COUNT]
        omega = 2 * math.pi * tone
        terms[f"tone_{index}"] = tone
        for side, signal, amplitude in (("p", out_p, AMPLITUDE / 2), ("n", out_n, -AMPLITUDE / 2)):
            frozen = spectrum.frozen_samples(time_, phase_signal, signal, instants, FROZEN_READ, 22e-9)
            fitted = model_fit.sampling_terms(omega * (instants + aperture), frozen, waves[tone][side], amplitude, omega)
            terms.update({f"{side}_{name}_{index}": value for name, value in fitted.items()})
    return terms


# Hold stage: static transfer, loop, feedthrough, slew and noise

def sampling_capacitor():
    """Width and length of the p-side sampling capacitor in the sampler schematic."""
    text = (ROOT / "circuits" / "snotrack_sampler.spice").read_text()
    match = re.search(r"(?im)^xcsp\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)", text)
    if not match:
        raise BenchError("no sampling capacitor xcsp in circuits/snotrack_sampler.spice")
    return [("cs_w", match[1]), ("cs_l", match[2])]


def hold_figures(corner, text):
    values = model_fit.read_values(text, ["cm_offset", "vocm_level", "vcmi_level", "beta", "sample_farad", "feedthrough", "out_farad",
                                          "hold_noise", "current"])
    sweep = np.vstack([model_fit.read_columns(corner.folder / "hold" / f"hold_sweep_{way}.txt", 2) for way in ("up", "down")])
    loop = model_fit.read_columns(corner.folder / "hold" / "hold_loop.txt", 2)
    held, output = model_fit.closed_loop(sweep[:, 0], sweep[:, 1], values["beta"])
    offset, gain, higher = model_fit.hold_polynomial(held, output, HOLD_SPAN)
    closed_loop_hz = model_fit.three_db_frequency(loop[:, 0], loop[:, 1])
    return values, offset, gain, higher, closed_loop_hz, abs(values["current"])


# Model parameters

def parameters(corner, track, hold, sampling):
    values, delays, _ = track
    hold_values, offset, gain, higher, closed_loop_hz, current = hold
    farad = hold_values["sample_farad"]
    beta = hold_values["beta"]
    if not 0.3e-12 < farad < 1.5e-12:
        raise BenchError(f"a sampling capacitor of {farad * 1e15:.0f} fF is not the drawn one")
    if not 0 < gain < 1:
        raise BenchError(f"a hold gain of {gain:.6f} leaves no finite loop gain")

    # switch resistance of each side: the track pole on Cs against the input level, less the source
    switch = {}
    for side in "pn":
        switch[side] = [delay / farad for delay in delays[side]] + [0.0] * (5 - len(delays[side]))
        switch[side][0] -= 50.0
        if switch[side][0] <= 0:
            raise BenchError(f"a track pole of {delays[side][0] * 1e12:.1f} ps leaves no switch resistance on the {side} side")
    return {
        "vocm": hold_values["vocm_level"],
        "input_cm": corner.vdd / 2,
        "source_ohm": 50.0,
        "sample_farad": farad,
        **{f"switch_p{power}": value for power, value in enumerate(switch["p"])},
        **{f"switch_n{power}": value for power, value in enumerate(switch["n"])},
        "aperture_s": values["aperture"],
        **{f"sampling_{name}": value for name, value in sampling.items()},
        "hold_delay_s": max(values["hold_start"] - values["aperture"], 0.0),
        "loop_gain": gain / (1 - gain),
        **{f"hold_k{power}": value for power, value in enumerate(higher, 2)},
        "offset_v": offset,
        "feedthrough": hold_values["feedthrough"],
        "hold_tau_s": 1 / (2 * math.pi * closed_loop_hz),
        "slew_v_per_s": 2 * current / hold_values["out_farad"],
        "noise_sampled_v": model_fit.sampled_noise(corner.temp, farad, beta),
        "noise_hold_v": hold_values["hold_noise"],
        "seed": 1,
    }


def write_parameters(path, table, noiseless=False):
    lines = []
    for name, value in table.items():
        if noiseless and name.startswith("noise_"):
            value = 0.0
        lines.append(f"{name} {value:.10g}")
    path.write_text("\n".join(lines) + "\n")


# Model runs

def build_model(folder):
    binary = folder / "snotrack_th.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *(str(ROOT / source) for source in MODEL_SOURCES)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not binary.is_file():
        raise BenchError(f"iverilog failed: {(done.stderr or done.stdout).strip()[:300]}")
    return binary


def run_model(binary, params, count, tone_hz, wave, expected, options=()):
    command = ["vvp", "-n", str(binary), f"+params={params}", f"+tone_hz={tone_hz!r}", f"+amplitude={AMPLITUDE}",
               f"+input_cm={expected['input_cm']!r}", f"+samples={count}", "+skip=4", f"+out={wave}", *options]
    done = subprocess.run(command, capture_output=True, text=True, timeout=600)
    read = re.search(r"snotrack_th: (\d+) parameters read", done.stdout)
    if done.returncode != 0 or "FATAL" in done.stdout.upper() or not read:
        raise BenchError(f"the model run failed: {(done.stdout + done.stderr).strip()[-300:]}")
    if int(read[1]) != len(expected):
        raise BenchError(f"the model read {read[1]} of the {len(expected)} parameters")
    time, clock, signal = spectrum.read_waveform(str(wave))
    return spectrum.spectrum_figures(spectrum.held_samples(time, clock, signal, 22e-9, 4, count))


# Transistor SFDR, composed as signoff composes a deck

def transistor_deck(corner):
    return compose(corner, "sfdr.sp", [("tone", f"{corner.tone:.10g}")])


def transistor_sfdr(corner):
    text, cpu = run_spice(corner, "transistor", transistor_deck(corner), 3600)
    folder = corner.folder / "transistor"
    time_, clock, signal = spectrum.read_waveform(str(folder / "sfdr_wave.txt"))
    figures = spectrum.spectrum_figures(spectrum.held_samples(time_, clock, signal, 22e-9, 4, 32))
    edges = spectrum.falling_edges(time_, clock)[4:36]
    phase_time, phase, charge = spectrum.read_waveform(str(folder / "sampled_wave.txt"))
    sampled = spectrum.spectrum_figures(spectrum.frozen_samples(phase_time, phase, charge, edges, 0.1e-9, 22e-9))
    return figures, sampled, cpu


# Bench

def characterise(corner, tones):
    for deck in ("model_track.sp", "model_sample.sp"):
        check_wire_loads(deck)
    track_text, track_cpu = run_spice(corner, "track", compose(corner, "model_track.sp", [("tone", f"{TONE_HZ:.10g}")]), 900)
    track = track_figures(corner, track_text, tones)
    sample_cpu = 0.0
    for index, tone in enumerate(tones, 1):
        _, cpu = run_spice(corner, f"sample_{index}", compose(corner, "model_sample.sp", sample_params(tone)), 1800)
        sample_cpu += cpu
    sampling = sample_figures(corner, track[0]["aperture"], track[2], tones)
    hold_text, hold_cpu = run_spice(corner, "hold", compose(corner, "model_hold.sp", sampling_capacitor()), 900)
    hold = hold_figures(corner, hold_text)
    return parameters(corner, track, hold, sampling), track_cpu + sample_cpu + hold_cpu


def tone_bins(count, low=50e6, high=150e6, tones=11):
    """Coherent tones across the band, each in an odd number of bins of a count-point record."""
    result = []
    for target in np.linspace(low, high, tones):
        cycles = int(round(target / 20e6 * count))
        cycles += 1 - cycles % 2
        result.append(cycles * 20e6 / count)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the circuit at one corner and run the real-number model")
    parser.add_argument("--transistor", action="store_true", help="also run the transistor SFDR deck and compare")
    parser.add_argument("--spectra", type=int, metavar="POINTS", help="record this many samples at tones across 50 to 150 MHz")
    args = parser.parse_args(argv)

    try:
        # characterise the circuit and write the parameters
        # A comparison at one tone fits the sampling terms at that tone alone, which gives the model
        # the same terms there as the three-tone fit that the spectra need, at a third of the cost.
        corner = Corner()
        say(f"corner {corner.name}, {corner.vdd} V, {corner.temp} C, tone {corner.tone / 1e6:g} MHz, run folder {corner.folder}")
        tones = FIT_TONES if args.spectra else (corner.tone,)
        say(f"sampling terms fitted at {', '.join(f'{tone / 1e6:g}' for tone in tones)} MHz")
        table, characterisation_cpu = characterise(corner, tones)
        params = corner.folder / "model_params.txt"
        quiet = corner.folder / "model_params_noiseless.txt"
        write_parameters(params, table)
        write_parameters(quiet, table, noiseless=True)
        for name, value in table.items():
            say(f"parameter {name} {value:.6g}")
        say(f"characterisation took {characterisation_cpu:.1f} CPU-s")

        # run the model on the tone, without and with its noise
        binary = build_model(corner.folder)
        start = children_cpu()
        model = run_model(binary, quiet, 32, corner.tone, corner.folder / "model_wave.txt", table)
        say(f"model run took {children_cpu() - start:.1f} CPU-s, tone in bin {model['fundamental_bin']}, worst spur in bin {model['worst_bin']}")
        noisy = run_model(binary, params, 32, corner.tone, corner.folder / "model_noisy_wave.txt", table)

        # record the spectra across the band
        if args.spectra:
            rows = ["tone_hz,sfdr_dbc,hd2_dbc,hd3_dbc"]
            for tone in tone_bins(args.spectra):
                figures = run_model(binary, quiet, args.spectra, tone, corner.folder / "spectrum_wave.txt", table)
                say(f"{tone / 1e6:.4f} MHz: SFDR {figures['sfdr_dbc']:.2f} dBc, HD2 {figures['hd2_dbc']:.2f}, HD3 {figures['hd3_dbc']:.2f}")
                rows.append(f"{tone:.6f},{figures['sfdr_dbc']:.3f},{figures['hd2_dbc']:.3f},{figures['hd3_dbc']:.3f}")
            (corner.folder / "spectra.csv").write_text("\n".join(rows) + "\n")

        results = {"sfdr_dbc": model["sfdr_dbc"], "hd2_dbc": model["hd2_dbc"], "hd3_dbc": model["hd3_dbc"],
                   "noisy_sfdr_dbc": noisy["sfdr_dbc"], "characterisation_cpu_s": characterisation_cpu}
        # compare with the transistor SFDR deck at this corner and tone
        if args.transistor:
            figures, sampled, cpu = transistor_sfdr(corner)
            say(f"transistor held output: HD2 {figures['hd2_dbc']:.2f}, HD3 {figures['hd3_dbc']:.2f} dBc; "
                f"sampled charge: SFDR {sampled['sfdr_dbc']:.2f}, HD3 {sampled['hd3_dbc']:.2f} dBc")
            results = {"model_sfdr_dbc": model["sfdr_dbc"], "model_hd2_dbc": model["hd2_dbc"], "model_hd3_dbc": model["hd3_dbc"],
                       "transistor_sfdr_dbc": figures["sfdr_dbc"], "transistor_hd2_dbc": figures["hd2_dbc"],
                       "transistor_hd3_dbc": figures["hd3_dbc"], "sfdr_error_db": abs(model["sfdr_dbc"] - figures["sfdr_dbc"]),
                       "characterisation_cpu_s": characterisation_cpu, "transistor_cpu_s": cpu}
    except (BenchError, MeasurementError, spectrum.MeasurementError, subprocess.TimeoutExpired, OSError) as error:
        print(f"model: failed: {error}", file=sys.stderr, flush=True)
        return 1

    # print the figures only once every one is a number
    if broken := [name for name, value in results.items() if not math.isfinite(value)]:
        print(f"model: failed: {', '.join(broken)} not finite", file=sys.stderr, flush=True)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.3f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

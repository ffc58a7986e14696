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
AMPLITUDE = 0.4
HOLD_SPAN = 0.45
DRIVE_SPAN = 8e-3
SAMPLE_SKIP = 4
SAMPLE_COUNT = 16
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
        except (KeyError, ValueError) as error:
            raise BenchError(f"run this through signoff: {error} is missing or unreadable") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"no file {path}")


def deck_start(corner, title):
    return [f"* {title}", f'.include "{corner.header}"', f'.include "{corner.netlist}"',
            f'.include "{ROOT / "circuits" / "snotrack.spice"}"']


def wire_loads(mapping):
    """The wire capacitors of the top netlist on the nets that a deck has, named as in the deck."""
    lines = []
    pattern = re.compile(r"^(xwire_\w+)\s+(\w+)\s+vss\s+cparasitic\s+c=(\S+)", re.I)
    for line in (ROOT / "circuits" / "snotrack.spice").read_text().splitlines():
        match = pattern.match(line)
        if match and match[2] in mapping:
            lines.append(f"{match[1]} {mapping[match[2]]} 0 cparasitic c={match[3]}")
    if len(lines) != len(mapping):
        raise BenchError(f"found {len(lines)} of the {len(mapping)} wire loads in circuits/snotrack.spice")
    return lines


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


# The outputs in place of the amplifier: held at vdd/2, or in hold a transconductor that holds each
# x node at vcmi as the amplifier's virtual ground does, with a 1 pF load and 100 kohm to vdd/2.
# Without it x swings by about 0.17 V in hold, and the junction capacitance on x bent the reading
# by 0.2% per volt squared on each side.
FIXED_OUTPUTS = ["voutp outp 0 {vdd/2}", "voutn outn 0 {vdd/2}"]
VIRTUAL_GROUND = ["vhalf half 0 {vdd/2}"] + [
    line for side in "pn" for line in (
        f"bground_{side} 0 out{side} i = 1e-3*tanh(10*(v(vcmi) - v(x{side})))*0.5*(1 + tanh(20*(v(phi2) - {{vdd/2}})))",
        f"cground_{side} out{side} 0 1p",
        f"rground_{side} out{side} half 100k")]


def sampler_lines(clock, tone_start, outputs):
    """The sampler, its switches and the clock generator on a 50 ohm tone source, with the
    outputs as given in place of the amplifier."""
    lines = [
        "vsupply vdd 0 {vdd}",
        "venable en 0 {vdd}",
        f"vclock clocksource 0 {clock}",
        "rclock clocksource clk 50",
        "xclkgen clk en phi1 phi1b phi1e phi2 phi2b vdd 0 snotrack_clkgen",
        f"vtone_p sourcep 0 sin({{vdd/2}} {AMPLITUDE / 2} {TONE_HZ:.8g} {tone_start:.6g} 0 0)",
        f"vtone_n sourcen 0 sin({{vdd/2}} {-AMPLITUDE / 2} {TONE_HZ:.8g} {tone_start:.6g} 0 0)",
        "rsource_p sourcep inp 50",
        "rsource_n sourcen inn 50",
        "xsampler inp inn ap an xp xn phi1 phi1b vdd 0 snotrack_sampler",
        "xswitches ap an xp xn outp outn vcmi phi1 phi1b phi1e phi2 phi2b vdd 0 snotrack_switches",
        "* vcmi at 2/10 of vdd as the bias divider sets it",
        "vcmi vcmi 0 {vdd/5}",
        *outputs,
        ".csparam half={vdd/2}",
    ]
    lines += wire_loads({net: net for net in ("xp", "xn", "ap", "an", "phi1", "phi1b", "phi1e", "phi2", "phi2b", "vcmi", "inp", "inn")})
    return lines


def track_deck(corner):
    """Track phase 0 settles the phases, and phase 1 tracks a full-scale tone. It is read in the last
    period before the falling clock edge, because at slow_cold S1 turns on only about 15 ns into track."""
    stop = track_start(1) + 25.5e-9
    lines = deck_start(corner, f"Track path at {corner.name}")
    lines += [".option method=gear reltol=1e-5 vntol=1e-8 trtol=1",
              "* clock low first, so that the operating point is the hold state"]
    lines += sampler_lines("pulse(0 {vdd} 25n 100p 100p 24.9n 50n)", track_start(1), FIXED_OUTPUTS)
    lines += [
        ".control",
        "save v(sourcep) v(sourcen) v(ap) v(an) v(xp) v(xn) v(clk) v(phi1e) v(phi2)",
        f"tran 10p {stop:.6g} 0 20p",
        "meas tran aperture trig v(clk) val=$&half fall=1 targ v(phi1e) val=$&half fall=1",
        "meas tran hold_start trig v(clk) val=$&half fall=1 targ v(phi2) val=$&half rise=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata track_tone.txt v(sourcep) v(sourcen) v(ap) v(an) v(xp) v(xn)",
        ".endc",
    ]
    return lines


def track_figures(corner, text):
    values = model_fit.read_values(text, ["aperture", "hold_start"])
    data = model_fit.read_columns(corner.folder / "track" / "track_tone.txt", 7)
    start = track_start(1) + 24.3e-9 - 1 / TONE_HZ
    window = (data[:, 0] >= start) & (data[:, 0] <= start + 1 / TONE_HZ + 0.1e-9)
    time_, source_p, source_n, a_p, a_n, x_p, x_n = data[window].T
    delays = {"p": model_fit.delay_polynomial(time_, source_p - corner.vdd / 2, a_p - x_p, 2),
              "n": model_fit.delay_polynomial(time_, source_n - corner.vdd / 2, a_n - x_n, 2)}
    # the last period alone, as a function of the tone's phase, for the sampling deck
    last = time_ < start + 1 / TONE_HZ
    phase = 2 * math.pi * TONE_HZ * (time_[last] - track_start(1))
    waves = {"p": model_fit.periodic_wave(phase, (a_p - x_p)[last]),
             "n": model_fit.periodic_wave(phase, (a_n - x_n)[last])}
    return values, delays, waves


# Sampling instant: the charge frozen on x against the tone

def sample_deck(corner):
    """The tone runs through SAMPLE_SKIP + SAMPLE_COUNT falling clock edges, and the charge that
    each side freezes is read FROZEN_READ after phi1e falls on the output that holds its x node
    at vcmi. The step limit and tolerance are those of the transistor SFDR bench; 40 ps with a
    tolerance of 1e-5, or 32 samples, moved the model's SFDR by at most 0.2 dB at typ and
    slow_cold (design notes, Model)."""
    stop = 25e-9 + (SAMPLE_SKIP + SAMPLE_COUNT - 1) * PERIOD + FROZEN_READ + 1e-9
    lines = deck_start(corner, f"Sampling at {corner.name}")
    lines += [".option method=gear reltol=3e-4 trtol=1",
              "* clock high first, as in the transistor SFDR bench"]
    lines += sampler_lines("pulse({vdd} 0 25n 100p 100p 24.9n 50n)", 0.0, VIRTUAL_GROUND)
    lines += [
        ".control",
        "save v(clk) v(phi1e) v(outp) v(outn)",
        f"tran 80p {stop:.6g} 0 80p",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata sample_frozen.txt v(clk) v(phi1e) v(outp) v(outn)",
        ".endc",
    ]
    return lines


def sample_figures(corner, aperture, waves):
    data = model_fit.read_columns(corner.folder / "sample" / "sample_frozen.txt", 5)
    time_, clock, phase_signal, out_p, out_n = data.T
    edges = spectrum.falling_edges(time_, clock)
    if len(edges) < SAMPLE_SKIP + SAMPLE_COUNT:
        raise BenchError(f"the sampling deck has {len(edges)} falling clock edges, not {SAMPLE_SKIP + SAMPLE_COUNT}")
    edges = edges[SAMPLE_SKIP:SAMPLE_SKIP + SAMPLE_COUNT]
    phases = 2 * math.pi * TONE_HZ * (edges + aperture)
    omega = 2 * math.pi * TONE_HZ
    terms = {}
    for side, signal, amplitude in (("p", out_p, AMPLITUDE / 2), ("n", out_n, -AMPLITUDE / 2)):
        frozen = spectrum.frozen_samples(time_, phase_signal, signal, edges, FROZEN_READ, 22e-9)
        terms[side] = model_fit.sampling_terms(phases, frozen, waves[side], amplitude, omega)
    return terms


# Hold stage: static transfer, loop, feedthrough, slew and noise

def sampling_capacitor():
    """The geometry of the p-side sampling capacitor in the sampler schematic."""
    text = (ROOT / "circuits" / "snotrack_sampler.spice").read_text()
    match = re.search(r"(?im)^xcsp\s+\S+\s+\S+\s+(cap_cmim\s+.*)$", text)
    if not match:
        raise BenchError("no sampling capacitor xcsp in circuits/snotrack_sampler.spice")
    return match[1].strip()


def hold_deck(corner):
    fixture = (ROOT / "benches" / "fixture.inc").read_text()
    lines = deck_start(corner, f"Hold stage at {corner.name}") + fixture.splitlines()
    lines += [
        ".option method=gear reltol=1e-4",
        ".param drive=0 probe_a=0 probe_x=0 probe_in=0 probe_out=0 force_r=1e12 servo=3",
        "vsupply vdd 0 {vdd}",
        "venable en 0 {vdd}",
        "* clock low: phases in hold, enable latch open",
        "vclock clocksource 0 0",
        "vinput_p sourcep 0 dc {vdd/2} ac {probe_in}",
        "vinput_n sourcen 0 dc {vdd/2} ac {probe_in} 180",
        "* The x nodes take their level from a drive through 1 MH, which is a short at DC and",
        "* leaves them to the capacitors above 1 Hz, so the AC analyses see the flip-around loop.",
        "vdrive drive 0 dc {drive}",
        "bdrive_p drive_p 0 v = v(xdut.xcore.vcmi) - v(drive)/2",
        "bdrive_n drive_n 0 v = v(xdut.xcore.vcmi) + v(drive)/2",
        "lx_p xdut.xcore.xp drive_p 1e6",
        "lx_n xdut.xcore.xn drive_n 1e6",
        "* output common mode held at vocm in place of the switched-capacitor feedback",
        "bservo xdut.xcore.cmc 0 v = v(xdut.xcore.vbcm) + {servo}*((v(outp) + v(outn))/2 - v(xdut.xcore.vocm))",
        "iprobe_p 0 xdut.xcore.ap dc 0 ac {probe_a}",
        "iprobe_n 0 xdut.xcore.an dc 0 ac {probe_a} 180",
        "iprobe_xp 0 xdut.xcore.xp dc 0 ac {probe_x}",
        "iprobe_xn 0 xdut.xcore.xn dc 0 ac {probe_x} 180",
        "iprobe_outp 0 outp dc 0 ac {probe_out}",
        "iprobe_outn 0 outn dc 0 ac {probe_out} 180",
        "bforce force 0 v = v(xdut.xcore.vocm)",
        "rforce_p outp force {force_r}",
        "rforce_n outn force {force_r}",
        "* a lone copy of the sampling capacitor, for its value at this corner",
        "vcs_probe cs_probe 0 dc 0 ac 1",
        f"xcs_probe cs_probe 0 {sampling_capacitor()}",
        "vnoise_input noise_input 0 dc 0 ac 1",
        "rnoise_input noise_input 0 1k noisy=0",
        ".control",
        "op",
        "let cm_offset = (v(outp) + v(outn))/2 - v(xdut.xcore.vocm)",
        "print cm_offset",
        "let vocm_level = v(xdut.xcore.vocm)",
        "let vcmi_level = v(xdut.xcore.vcmi)",
        "print vocm_level vcmi_level",
        "",
        "* open-loop sweep of the amplifier, from the operating point outwards and at a tight tolerance;",
        "* a point, and the first point of a sweep, can need more than the 50 and 100 Newton iterations",
        "* that ngspice allows by default, and its fallback, a transient, leaves the 1 MH drive open",
        "option reltol=1e-5 vntol=1e-8 itl1=400 itl2=400",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vdrive 0 {DRIVE_SPAN:.6g} {DRIVE_SPAN / 80:.6g}",
        "let differential = v(outp) - v(outn)",
        "wrdata hold_sweep_up.txt differential",
        f"dc vdrive 0 {-DRIVE_SPAN:.6g} {-DRIVE_SPAN / 80:.6g}",
        "let differential = v(outp) - v(outn)",
        "wrdata hold_sweep_down.txt differential",
        "option reltol=1e-4 vntol=1e-6 abstol=1e-12",
        "",
        "* feedback factor from a current into the a nodes",
        "alterparam probe_a=0.5u",
        "reset",
        "ac lin 1 10meg 10meg",
        "let beta = mag((v(xdut.xcore.xp) - v(xdut.xcore.xn))/(v(xdut.xcore.ap) - v(xdut.xcore.an)))",
        "print beta",
        "let sample_farad = mag(i(vcs_probe))/(2*pi*10e6)",
        "print sample_farad",
        "",
        "* closed-loop response to a current into the x nodes",
        "alterparam probe_a=0",
        "alterparam probe_x=0.5u",
        "reset",
        "ac dec 20 1meg 10g",
        "let response = mag(v(outp) - v(outn))*real(frequency)",
        "wrdata hold_loop.txt response",
        "",
        "* feedthrough of the input in hold",
        "alterparam probe_x=0",
        "alterparam probe_in=0.5",
        "reset",
        "ac lin 1 140meg 140meg",
        "let feedthrough = mag((v(outp) - v(outn))/(v(sourcep) - v(sourcen)))",
        "print feedthrough",
        "",
        "* output capacitance of one side",
        "alterparam probe_in=0",
        "alterparam probe_out=0.5u",
        "reset",
        "ac lin 1 1g 1g",
        "let out_farad = imag(0.5e-6/v(outp))/(2*pi*1e9)",
        "print out_farad",
        "",
        "* output noise of the hold stage",
        "alterparam probe_out=0",
        "reset",
        "noise v(outp,outn) vnoise_input dec 20 100k 100g",
        "let hold_noise = onoise_total",
        "print hold_noise",
        "",
        "* largest output current into vocm, one way as the amplifier is symmetric",
        "alterparam force_r=1",
        "alterparam drive=0.2",
        "reset",
        "op",
        "let current = (v(outp) - v(outn))/2",
        "print current",
        ".endc",
    ]
    return lines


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
        **{f"sampling_{side}_{name}": value for side in "pn" for name, value in sampling[side].items()},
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
    lines = [f"* SFDR at {corner.name}", f'.include "{corner.header}"', f'.include "{corner.netlist}"']
    for line in (ROOT / "benches" / "sfdr.sp").read_text().splitlines()[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match:
            line = f'.include "{(ROOT / "benches" / match[1]).resolve()}"'
        if line.strip().lower() != ".end":
            lines.append(line)
    lines.append(f".param vdd={corner.vdd}")
    return lines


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

def characterise(corner):
    track_text, track_cpu = run_spice(corner, "track", track_deck(corner), 900)
    track = track_figures(corner, track_text)
    _, sample_cpu = run_spice(corner, "sample", sample_deck(corner), 900)
    sampling = sample_figures(corner, track[0]["aperture"], track[2])
    hold_text, hold_cpu = run_spice(corner, "hold", hold_deck(corner), 900)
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
        corner = Corner()
        say(f"corner {corner.name}, {corner.vdd} V, {corner.temp} C, run folder {corner.folder}")
        table, characterisation_cpu = characterise(corner)
        params = corner.folder / "model_params.txt"
        quiet = corner.folder / "model_params_noiseless.txt"
        write_parameters(params, table)
        write_parameters(quiet, table, noiseless=True)
        for name, value in table.items():
            say(f"parameter {name} {value:.6g}")
        say(f"characterisation took {characterisation_cpu:.1f} CPU-s")

        # run the model on the SFDR tone, without and with its noise
        binary = build_model(corner.folder)
        start = children_cpu()
        model = run_model(binary, quiet, 32, TONE_HZ, corner.folder / "model_wave.txt", table)
        say(f"model run took {children_cpu() - start:.1f} CPU-s, tone in bin {model['fundamental_bin']}, worst spur in bin {model['worst_bin']}")
        noisy = run_model(binary, params, 32, TONE_HZ, corner.folder / "model_noisy_wave.txt", table)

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
        # compare with the transistor SFDR deck at this corner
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
